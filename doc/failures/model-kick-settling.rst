Fixed charge read before the current settled
============================================

The first version of the model's charge deck held SENSE at VCM for 3 us after the charge start and
read the fixed charge as the current's integral less its average over the last 0.5 us. On the
schematic at tt both ranges passed the deck's flatness check. On the extracted core the high range
failed it: the current still fell by 0.1% between 3 us and 3.5 us, and by 4 us it stood at
2.023 uA against the 2.008 uA of the isrc bench's DC sweep.

The cause is the units' shared gate line. When the eight units leave the dump, their common nodes
fall from about 1.1 V to SENSE, and the cascodes' gate-drain capacitance kicks the gate line, which
only the 1 uA of IREF restores. The current overshoots by about 1% and settles with a time
constant of about 3 us.

The hold now lasts 20 us, the current must be flat to 1e-4 over its last microsecond, and the
fixed charge includes the whole tail. On the high range at tt (extracted core) it reads 141 fC,
where the same deck's waveform gives 42 fC over the first 3 us against the current at 3.5 us to
4 us. A
22 pF low-range ramp lasts 32 us, so the tail is spent long before the trip. A high-range
empty-pin conversion lasts under 1 us and sees only about 45 fC of the tail, so the model, which
gives it the whole tail, reads the empty pin about 50 ns (0.2 of a count) short. After the 3.3 nF
trim that moves the 1.5 nF and 2.2 nF readings by about 0.01%.
