* cancel_high: high range in cancel mode, empty pin, 100 pF and 220 pF with a 50 pF guard, and 220 pF without it
.include $ROOT/tb/macro_sequenced.spice
.include $ROOT/tb/analog_pins.spice
.include $ROOT/build/sequences/cancel_high.spice

vvdd vdd 0 {vdd}

* START, RANGE AND CANCEL
* The logic's RTL runs on these pins to make the controls in build/sequences/cancel_high.spice.
* CANCEL is high from the reset on; the high range's precharge covers the first mode change. The
* empty pin gets 6 us of charge, three times what SHIELD's slew gives it at ss_cold, and the other
* STARTs leave room for the residual that the 5% limit allows with 5% and 2.5 us to spare.
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0
+ 188.06u 0 188.062u {vdd} 189.06u {vdd} 189.062u 0
+ 386.06u 0 386.062u {vdd} 387.06u {vdd} 387.062u 0
+ 602.06u 0 602.062u {vdd} 603.06u {vdd} 603.062u 0)
vrange range_source 0 {vdd}
vcancel cancel_source 0 {vdd}

* GUARD LOAD
cload shield 0 33p

* SENSORS AND GUARD
* switched in between conversions: empty Cg50, 100 Cg50, 220 Cg50, 220
csensor100 sensor100 0 100p
csensor220 sensor220 0 220p
cguard50 guard50 shield 50p
ssel100 sense sensor100 select100 0 sensor_switch
ssel220 sense sensor220 select220 0 sensor_switch
sguard50 sense guard50 select50 0 sensor_switch
vselect100 select100 0 pwl(0 0 187.8u 0 187.81u 1 385.5u 1 385.51u 0)
vselect220 select220 0 pwl(0 0 385.7u 0 385.71u 1)
vselect50 select50 0 pwl(0 1 601.8u 1 601.81u 0)
.model sensor_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)
.ic v(sensor100)=0.9 v(sensor220)=0.9

.control
set num_threads=1
save v(fb) v(chg) v(trip) v(done) v(sense) v(shield) v(vcm) v(vth) v(vdd)
tran 20n 818u
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(fb) v(chg) v(trip) v(done) v(sense) v(vcm) v(vth) v(shield) v(vdd)
.endc
.end
