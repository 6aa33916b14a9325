Current-source sweep slow under sign-off
========================================

The isrc bench swept SENSE from 0.9 V to 1.25 V in 25 mV steps on each range, 30 points in all. A
plain ngspice run of one mismatch sample took 2.6 s, but the same deck with the sign-off's
.spiceinit took 13 s. Without its ``ngbehavior=hsa`` line the time fell back to 2.7 s, and in that
mode each sweep point cost about 0.35 s, because every point is solved as a fresh operating point
(the same cause as the slow trip-point sweep of the offset bench). With 90 runs in a sign-off the
bench held about 1,160 CPU-seconds.

The sweep now takes 50 mV steps, which keep a point on 1.2 V, the end of the mean. Against 5 mV
steps the ratio moved by about 1e-6 of its value at tt and at ff_hot. One sample now takes 4.3 s at
tt and 4.9 s at ss_cold under ``signoff sim``, against 9.9 s and 14.3 s before.
