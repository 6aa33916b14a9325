A ripple source without breakpoints is stepped over
===================================================

Each 1 ns edge of the 13 MHz ripple costs about 12 time points, because a breakpoint at the edge's
end cuts the step to a tenth of a tiny one and the step then doubles back to 20 ns. We tried the
same trapezoid as a B source of time, which gives ngspice no breakpoints. The run took 6,069 points
against 22,013, but the steps passed over the edges, and the post read the ripple's phase at the
charge start as 50.9 degrees where the deck set 90. The ripple stays a PULSE source.
