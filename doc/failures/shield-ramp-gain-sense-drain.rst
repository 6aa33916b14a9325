Guard buffer gain short of 0.99 over the ramp
=============================================

The first antalon_shield was a plain follower: an lvt pair of 120/1 a side and an lvt pfet mirror.
Over the ramp its gain was 0.988 at tt in a scratch plain-ngspice deck (not kept), against 0.99.
The fbk-side device has its gate on its own drain, so its drain-source voltage does not move, but
the sense-side drain sits at the mirror diode while its source follows SENSE. Its output
conductance, and the mirror's, then read as a gain error of about 1.2%.

A cascode on the sense side with its gate on fbk was tried first. Both devices are lvt at about
the same current density, so the pair's drain sat only 0.05 V above its source. The pair device
was in triode (gds 33 uS against gm 112 uS), the gain stayed at 0.988, and the cascode's gate on
the feedback input took about a fifth off the loop's transconductance.

Fix: the cascode's gate now hangs one diode drop above the tail, on an lvt 0.42/4 diode fed by a
second copy of the current source's core (0.25 uA, which the tail sinks). The pair's drain follows
its source about 0.11 V above it. The mirror went from L = 2 to L = 3 for its own output
conductance. The gain over the ramp is now 0.9950 to 0.9957 over the three corners and at least
0.9949 over 30 samples at each corner (shield bench, schematic).
