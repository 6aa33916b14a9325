* conv_high: empty pin and 22 pF on the low range, then empty pin, 100 pF and 220 pF on the high range
.include $ROOT/tb/macro.spice
.include $ROOT/tb/pins.spice

* GUARD LOAD
cguard shield 0 10p

vvdd vdd 0 {vdd}

* START, RANGE AND CANCEL
* the two low-range conversions give the gain trim that the high-range readings carry
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0
+ 32.06u 0 32.062u {vdd} 33.06u {vdd} 33.062u 0
+ 90.06u 0 90.062u {vdd} 91.06u {vdd} 91.062u 0
+ 272.06u 0 272.062u {vdd} 273.06u {vdd} 273.062u 0
+ 468.06u 0 468.062u {vdd} 469.06u {vdd} 469.062u 0)
vrange range_source 0 pwl(0 0 88u 0 88.002u {vdd})
vcancel cancel_source 0 0

* SENSOR
* the pin's 5 pF stays on, and each sensor is switched in between conversions, precharged to VCM
cpin sense 0 5p
csensor22 sensor22 0 22p
csensor100 sensor100 0 100p
csensor220 sensor220 0 220p
ssel22 sense sensor22 select22 0 sensor_switch
ssel100 sense sensor100 select100 0 sensor_switch
ssel220 sense sensor220 select220 0 sensor_switch
vselect22 select22 0 pwl(0 0 30.5u 0 30.51u 1 88u 1 88.01u 0)
vselect100 select100 0 pwl(0 0 270u 0 270.01u 1 467u 1 467.01u 0)
vselect220 select220 0 pwl(0 0 467.5u 0 467.51u 1)
.model sensor_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)
.ic v(sensor22)=0.9 v(sensor100)=0.9 v(sensor220)=0.9

.control
set num_threads=1
save v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) v(vdd)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 20n 685u
let count = (v(count0) gt 0.9) + 2*(v(count1) gt 0.9) + 4*(v(count2) gt 0.9) + 8*(v(count3) gt 0.9) + 16*(v(count4) gt 0.9) + 32*(v(count5) gt 0.9) + 64*(v(count6) gt 0.9) + 128*(v(count7) gt 0.9) + 256*(v(count8) gt 0.9) + 512*(v(count9) gt 0.9) + 1024*(v(count10) gt 0.9) + 2048*(v(count11) gt 0.9)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) count
.endc
.end
