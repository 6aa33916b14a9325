* cancel_low: low range in cancel mode, guard on SHIELD, each change of CANCEL followed by the same conversion held
.include $ROOT/tb/macro_sequenced.spice
.include $ROOT/tb/analog_pins.spice
.include $ROOT/build/sequences/cancel_low.spice

vvdd vdd 0 {vdd}

* START, RANGE AND CANCEL
* The logic's RTL runs on these pins to make the controls in build/sequences/cancel_low.spice.
* CANCEL is high from the reset on, so the first conversion follows a mode change. It falls before the
* third conversion and rises again before the fifth, and it falls and rises again between the sixth
* and the seventh, which starts in cancel mode as the sixth did. Each of those takes the long precharge.
* Each START leaves room for the residual that the 5% limit allows (5% of the guard, and about 14% at the
* empty pin, where the lag goes as one over the ramp's capacitance) with 5% and 2.5 us to spare, so that
* a buffer that conforms still gives every figure.
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0
+ 86.06u 0 86.062u {vdd} 87.06u {vdd} 87.062u 0
+ 126.06u 0 126.062u {vdd} 127.06u {vdd} 127.062u 0
+ 286.06u 0 286.062u {vdd} 287.06u {vdd} 287.062u 0
+ 402.06u 0 402.062u {vdd} 403.06u {vdd} 403.062u 0
+ 508.06u 0 508.062u {vdd} 509.06u {vdd} 509.062u 0
+ 570.06u 0 570.062u {vdd} 571.06u {vdd} 571.062u 0
+ 661.06u 0 661.062u {vdd} 662.06u {vdd} 662.062u 0
+ 708.06u 0 708.062u {vdd} 709.06u {vdd} 709.062u 0
+ 751.06u 0 751.062u {vdd} 752.06u {vdd} 752.062u 0
+ 810.06u 0 810.062u {vdd} 811.06u {vdd} 811.062u 0
+ 842.06u 0 842.062u {vdd} 843.06u {vdd} 843.062u 0
+ 886.06u 0 886.062u {vdd} 887.06u {vdd} 887.062u 0)
vrange range_source 0 0
vcancel cancel_source 0 pwl(0 {vdd} 125.5u {vdd} 125.502u 0 401.7u 0 401.702u {vdd}
+ 567u {vdd} 567.002u 0 569u 0 569.002u {vdd})

* GUARD LOAD
cload shield 0 33p

* SENSORS AND GUARDS
* The pin's parasitic is all on the guard here. Sensors and guards are switched in between
* conversions, sensors precharged to VCM and the guards' far plates on SHIELD.
* empty Cg50 twice, 22 Cg50 on the pulled-down SHIELD twice, 22 Cg50 twice, 10 Cg50 twice, 10, 22,
* empty Cg5, 10 Cg5, 22 Cg5
csensor10 sensor10 0 10p
csensor22 sensor22 0 22p
cguard50 guard50 shield 50p
cguard5 guard5 shield 5p
ssel10 sense sensor10 select10 0 sensor_switch
ssel22 sense sensor22 select22 0 sensor_switch
sguard50 sense guard50 select50 0 sensor_switch
sguard5 sense guard5 select5 0 sensor_switch
vselect10 select10 0 pwl(0 0 569.5u 0 569.51u 1 750.3u 1 750.31u 0 841.5u 0 841.51u 1 885.4u 1 885.41u 0)
vselect22 select22 0 pwl(0 0 125.5u 0 125.51u 1 569.3u 1 569.31u 0 750.5u 0 750.51u 1 809.3u 1 809.31u 0
+ 885.6u 0 885.61u 1)
vselect50 select50 0 pwl(0 1 707.5u 1 707.51u 0)
vselect5 select5 0 pwl(0 0 809.5u 0 809.51u 1)
.model sensor_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)
.ic v(sensor10)=0.9 v(sensor22)=0.9

.control
set num_threads=1
save v(fb) v(chg) v(trip) v(done) v(sense) v(shield) v(vcm) v(vth) v(vdd)
tran 20n 945u
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(fb) v(chg) v(trip) v(done) v(sense) v(vcm) v(vth) v(shield) v(vdd)
.endc
.end
