Port buffers and hold buffers of the first flow run
===================================================

The first run finished with 42 repair buffers, 40 of them delay cells. The flow's ``buffer_ports``
had put a ``clkdlybuf4s15_1`` delay cell on each of the 26 ports, because it takes the smallest
buffer of the library. Hold repair had added 14 more, because the single clock uncertainty of
0.25 ns applied to hold as well as setup. Before that repair, 20 endpoints missed hold (with its
0.1 ns margin) by up to 0.14 ns, the worst a removal check at a counter flop. The flow now gives ``buffer_ports`` the cell ``buf_2``
(``BUFFER_PORTS_ARGS``), and the SDC sets a hold uncertainty of 0.05 ns beside the 0.25 ns for
setup. The next run needed one hold buffer, and the worst hold slack was 0.16 ns at the fast
corner.
