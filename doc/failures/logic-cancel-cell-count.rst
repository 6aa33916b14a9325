Cell count of the cancel mode near its budget
=============================================

The first cut of the CANCEL logic (two synchroniser flops, SHIELD_ON and ``mode_moved``)
synthesised to 148 cells against the budget of 150, up from 127, although it adds only four
flops and a few gates. Equivalent ways of writing the same ``mode_moved`` update gave 139 to 150
cells, so most of the growth was ABC restructuring the counter's preset logic rather than the new
logic itself. We kept the form that writes the flag's set and clear as an ``if`` and ``else if``
(139 cells). The set flops of the START fix and the falling-edge TRIP flop left the count at 139.
The margin to 150 is small enough that a later change can cross it for no logical reason, so
``tests/test_logic.py`` checks the count on every run.
