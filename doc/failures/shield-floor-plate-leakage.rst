The floor plate leaks into SENSE after CANCEL falls
===================================================

The shield bench read the input leakage of the buffer that is off at an operating point, where the
floor's MIM blocks DC, so it read zero whatever the switch did. When SHIELD is pulled down after
CANCEL falls, the floating bottom plate is left at 0.4 V to 0.65 V, and the floor switch's junction
and channel discharge it. The MIM carries that discharge into SENSE as a current.

The bench now starts the off copy's plate at 0.65 V and averages the current into SENSE from 1 us
to 3 us of a transient with the front end off. It reads 0.86 pA at tt, 0.65 pA at ss_cold and
11.9 pA at ff_hot (nominal runs), and 10.4 pA to 13.0 pA over the 30 samples at ff_hot, so the 10 pA input-leakage budget of the guard buffer is missed at ff_hot. Against the
0.25 uA charge current the 11.9 pA is 0.005% of gain, which the ratio rows do not see.

The fix is left open, in ``signoff/pending``: holding the plate at SENSE's level while the floor is
off (a second switch from the plate to SHIELD's follower, or to SENSE through a device that is on
when the floor is off) would leave no voltage across the MIM to discharge, at the cost of that
device's own capacitance on SENSE. It changes antalon_shield, whose drawing comes next.
