Reset test cleared by the clock
===============================

The first reset test ran the clock for one period with RST_N unknown before asserting it. Icarus
takes the else branch of ``if (!rst_n)`` when RST_N is X, so the first rising edge already loaded
the counter with 4095 and set the first reset synchroniser flop. The outputs were known before the
reset came, and a counter with its reset removed gave 0 unknown outputs. RST_N now falls before
the first rising clock edge, and the test prints how many output bits are unknown just before the
assertion. The command fails unless all 22 are, so the test always starts from unknown flops. The
same counter without its reset then gave 21 unknown samples.
