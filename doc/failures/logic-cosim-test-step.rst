Cosimulation test slowed by the control drivers
===============================================

Once the nine analog controls passed the kit's buf_2 at transistor level, the cosimulation test
took 94 s instead of 17 s. Its ``tran 1n`` also limits ngspice's largest step to 1 ns, which was
cheap with bridges alone and costly with transistors over some 350 us. The test now gives a
largest step of 10 ns and keeps the 1 ns print step. The XSPICE events still place a time point
on every edge. CHG was found 2.5 ns to 2.8 ns after the falling clock edge (2.3 ns to 3.2 ns
with the 1 ns step), and the test took 22 s.
