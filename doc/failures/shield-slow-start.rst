Guard buffer too slow to start
==============================

The slew from vss to VCM into 83 pF must take at most 15 us. With tail units of 1/16 the record
deck ``tb/runs/shield_transient.spice`` read 15.4 us at tt. SHIELD sat at 19 mV for 4 us after
``on`` rose, then slewed at about 0.11 V/us. The tail's gate line, 39 units of 16 um2 (about 5 pF
of oxide), is charged only by the 0.25 uA of one core after the power-down pull-down lets go.

The 1/16 units had replaced 1/8 units, whose spread put the supply current at up to 10.04 uA over
30 samples at ff_hot.

Fix: the units are 0.5/16, the same 8 um2 as the 1/8 units but at four times the current density,
so a unit's current spreads less for the same gate area. The slew now takes 12.9 us to 13.1 us
over the three corners, and the supply current stays at or under 9.96 uA over 30 samples at each
corner.
