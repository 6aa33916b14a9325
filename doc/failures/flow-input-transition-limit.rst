Input edges above the fast library's limit
==========================================

The first run of the flow constrained every input with a 2 ns transition, the edge of the
cosimulation bridges. The final report then listed five slew violations, at the clock root buffer
and at the four input buffers, because the fast library (``ff_n40C_1v95``) limits a pin's
transition to 1.5 ns. The rows of the flow bench do not count slew, so the bench would have passed
with them. The SDC now gives every input, CLK included, a ``buf_2`` as driving cell, and the
final report has no slew, capacitance or fanout violation.
