* cancel_conversion: one 22 pF conversion on the low range in cancel mode, 50 pF guard, the front end run from the logic's RTL
.include $ROOT/tb/macro_sequenced.spice
.include $ROOT/tb/analog_pins.spice
.include $ROOT/build/sequences/model/cancel_conversion.spice

vvdd vdd 0 {vdd}

* START, RANGE AND CANCEL
* The logic's RTL runs on these pins to make the controls in build/sequences/model/cancel_conversion.spice.
* CANCEL is high from the reset on, so this conversion takes the long precharge of a mode change
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0)
vrange range_source 0 0
vcancel cancel_source 0 {vdd}

* SENSOR, GUARD AND LOAD
* SENSE starts at VTH, where a previous conversion leaves it, and SHIELD at VSS
csensor sense 0 22p
cguard sense shield 50p
cload shield 0 33p
.ic v(sense)=1.2 v(shield)=0

.control
set num_threads=1
save v(fb) v(chg) v(trip) v(done) v(sense) v(shield) v(vcm) v(vth)
tran 20n 104u
set wr_singlescale
set wr_vecnames
wrdata cancel_conversion.txt v(fb) v(chg) v(trip) v(done) v(sense) v(vcm) v(vth) v(shield)
.endc
.end
