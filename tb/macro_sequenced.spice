* macro_sequenced: the front end as on the chip, its controls from a run of the logic's RTL
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice
.include $ROOT/spice/antalon_sw.spice
.include $ROOT/spice/antalon_shield.spice
.include $ROOT/spice/antalon_afe.spice
.include $ROOT/build/antalon_logic_drivers.spice

xafe vdd 0 iref vcm vth sense shield pre fb fbl ref chg chgh cmp arm shield_on trip antalon_afe
xsequence pre fb fbl ref chg chgh cmp arm shield_on done vdd 0 antalon_sequence

* the cosim wrapper's load on the latch output
ctrip trip 0 5f
