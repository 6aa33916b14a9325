Guard buffer bench too slow for 90 runs
=======================================

The first shield bench held the slew and ripple transient beside the broken loop, on a copy of the
buffer in the same deck as the whole front end. One run at tt took 3.9 minutes under ``signoff sim``,
of which the 28 us transient took about 420 s, and the shield_pm row runs the bench 90 times.
Without the transient the DC sweeps of the copy still took about 1 s a point, because the sign-off's
HSPICE mode solves every point afresh (the cause of the slow isrc sweep).

Fix: the transient is the record deck ``tb/runs/shield_transient.spice`` with the buffer and a
current source alone. In the bench, copies of the buffer sit at the levels the figures need
(0.85 V, 0.9 V, 1.2 V and 1.3 V, and one off), so one operating point and one AC run give every
figure. A run now takes about 8 s.

The first version of that layout took the gain over the ramp as the difference of two copies'
outputs. Over 30 samples at ff_hot it read 0.989 to 1.006, because each copy has its own offset.
The gain is now each copy's own small-signal gain at 10 Hz.
