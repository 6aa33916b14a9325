High-range empty pin misses the kick's tail
===========================================

At the charge start the eight units leave the dump and their common nodes step from about 1 V to
SENSE, which kicks the shared gate line. On the high range the kick delivers 140 fC to 150 fC into
SENSE (`make kick-tail`, extracted core, SENSE held at VCM), but it settles over several
microseconds, while the empty pin trips 0.83 us after the charge start. By then the empty pin has
taken 38 fC (ff_hot) to 56 fC (ss_cold), and by 5 us 105 fC to 122 fC.

A 100 pF or 220 pF conversion takes the whole kick, so the empty-pin subtraction leaves 92 fC to
102 fC in the reading: 100 pF reads 0.31% to 0.33% low and 220 pF 0.14% to 0.16% low, which moves
the 220 pF over 100 pF ratio by 0.17% to 0.18%. The error is over the 0.1% that the error budget
gives to everything besides the comparator's delay and settling. ratio_error_high read 0.065% at
worst in the last CI run, so terms of the other sign make up most of it there.

Not fixed. Parking the dump nearer VCM, or decoupling the gate line, would shrink the kick, and
both change the drawn antalon_isrc. The datasheet states the error.
