* cancel_low: low range in cancel mode, guard on SHIELD, each mode change followed by the same conversion held
.include $ROOT/tb/macro.spice
.include $ROOT/tb/pins.spice

vvdd vdd 0 {vdd}

* START, RANGE AND CANCEL
* CANCEL is high from the reset on, so the first conversion follows a mode change. It falls and rises
* again before the third, which must then take the long precharge too.
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0
+ 78.06u 0 78.062u {vdd} 79.06u {vdd} 79.062u 0
+ 114.06u 0 114.062u {vdd} 115.06u {vdd} 115.062u 0
+ 216.06u 0 216.062u {vdd} 217.06u {vdd} 217.062u 0
+ 275.06u 0 275.062u {vdd} 276.06u {vdd} 276.062u 0
+ 319.06u 0 319.062u {vdd} 320.06u {vdd} 320.062u 0
+ 364.06u 0 364.062u {vdd} 365.06u {vdd} 365.062u 0
+ 423.06u 0 423.062u {vdd} 424.06u {vdd} 424.062u 0
+ 455.06u 0 455.062u {vdd} 456.06u {vdd} 456.062u 0
+ 500.06u 0 500.062u {vdd} 501.06u {vdd} 501.062u 0)
vrange range_source 0 0
vcancel cancel_source 0 pwl(0 {vdd} 110u {vdd} 110.002u 0 112u 0 112.002u {vdd})

* GUARD LOAD
cload shield 0 33p

* SENSORS AND GUARDS
* The pin's parasitic is all on the guard here. Sensors and guards are switched in between
* conversions, sensors precharged to VCM and the guards' far plates on SHIELD.
* empty Cg50, empty Cg50, 22 Cg50, 22 Cg50, 10 Cg50, 10, 22, empty Cg5, 10 Cg5, 22 Cg5
csensor10 sensor10 0 10p
csensor22 sensor22 0 22p
cguard50 guard50 shield 50p
cguard5 guard5 shield 5p
ssel10 sense sensor10 select10 0 sensor_switch
ssel22 sense sensor22 select22 0 sensor_switch
sguard50 sense guard50 select50 0 sensor_switch
sguard5 sense guard5 select5 0 sensor_switch
vselect10 select10 0 pwl(0 0 273.5u 0 273.51u 1 361.5u 1 361.51u 0 453.5u 0 453.51u 1 497.5u 1 497.51u 0)
vselect22 select22 0 pwl(0 0 109u 0 109.01u 1 273u 1 273.01u 0 362u 0 362.01u 1 421u 1 421.01u 0
+ 498u 0 498.01u 1)
vselect50 select50 0 pwl(0 1 317.5u 1 317.51u 0)
vselect5 select5 0 pwl(0 0 421.5u 0 421.51u 1)
.model sensor_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)
.ic v(sensor10)=0.9 v(sensor22)=0.9

.control
set num_threads=1
save v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(shield) v(vcm) v(vth) v(vdd)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 10n 558u
let count = (v(count0) gt 0.9) + 2*(v(count1) gt 0.9) + 4*(v(count2) gt 0.9) + 8*(v(count3) gt 0.9) + 16*(v(count4) gt 0.9) + 32*(v(count5) gt 0.9) + 64*(v(count6) gt 0.9) + 128*(v(count7) gt 0.9) + 256*(v(count8) gt 0.9) + 512*(v(count9) gt 0.9) + 1024*(v(count10) gt 0.9) + 2048*(v(count11) gt 0.9)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) count v(shield)
.endc
.end
