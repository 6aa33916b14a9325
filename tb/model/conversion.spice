* conversion: one 22 pF conversion on the low range, the front end run from the logic's RTL
.include $ROOT/tb/macro_sequenced.spice
.include $ROOT/tb/analog_pins.spice
.include $ROOT/build/sequences/model/conversion.spice

* GUARD LOAD
cguard shield 0 10p

vvdd vdd 0 {vdd}

* START, RANGE AND CANCEL
* The logic's RTL runs on these pins to make the controls in build/sequences/model/conversion.spice.
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0)
vrange range_source 0 0
vcancel cancel_source 0 0

* SENSOR
* SENSE starts at VTH, where a previous conversion leaves it
cpin sense 0 5p
csensor sense 0 22p
.ic v(sense)=1.2

.control
set num_threads=1
save v(fb) v(chg) v(trip) v(done) v(sense) v(vcm) v(vth) v(xafe.otaout)
tran 20n 58u
set wr_singlescale
set wr_vecnames
let otaout = v(xafe.otaout)
wrdata conversion.txt v(fb) v(chg) v(trip) v(done) v(sense) v(vcm) v(vth) otaout
.endc
.end
