Guard buffer leaking tens of nA when off
========================================

With ``on`` low the buffer must draw under 10 nA. The shield bench read 45 nA at ff_hot (schematic
of antalon_shield), against 0.32 nA at tt. Device currents read by name in a scratch copy of the
run's deck showed two causes:

- The lvt pfet mirror. With no current in its diode the mirror's gate rises until VSG is near
  zero, and at ff_hot an lvt pfet still conducts there. The output side passed 2.7 nA into the
  SHIELD pull-down.
- The second ``on`` inverter, a 0.84/0.15 pfet with 1.89 V across it, passed 32 nA with its gate at
  vdd. A 1/0.5 lvt pfet of the kind first tried for the core switches passes 66 nA in the same
  state, and a 1/0.5 standard-Vt pfet 3 pA (scratch operating point at ff_hot, not kept).

Fix: the core switches are standard-Vt pfets, the inverters and pull-downs use L = 0.5, and a
standard-Vt 8/0.5 pfet header cuts the mirror's supply when off. The bench now reads 0.013 nA to
0.054 nA over 30 samples at each corner.
