* conv_low: low range, empty pin, 10 pF and 22 pF
.include $ROOT/tb/macro.spice
.include $ROOT/tb/pins.spice

* GUARD LOAD
cguard shield 0 10p

vvdd vdd 0 {vdd}

* START, RANGE AND CANCEL
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0
+ 35.06u 0 35.062u {vdd} 36.06u {vdd} 36.062u 0
+ 80.06u 0 80.062u {vdd} 81.06u {vdd} 81.062u 0)
vrange range_source 0 0
vcancel cancel_source 0 0

* SENSOR
* the pin's 5 pF stays on, and each sensor is switched in between conversions, precharged to VCM
cpin sense 0 5p
csensor10 sensor10 0 10p
csensor22 sensor22 0 22p
ssel10 sense sensor10 select10 0 sensor_switch
ssel22 sense sensor22 select22 0 sensor_switch
vselect10 select10 0 pwl(0 0 32u 0 32.01u 1 77u 1 77.01u 0)
vselect22 select22 0 pwl(0 0 77.5u 0 77.51u 1)
.model sensor_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)
.ic v(sensor10)=0.9 v(sensor22)=0.9

.control
set num_threads=1
save v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) v(vdd)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 10n 142u
let count = (v(count0) gt 0.9) + 2*(v(count1) gt 0.9) + 4*(v(count2) gt 0.9) + 8*(v(count3) gt 0.9) + 16*(v(count4) gt 0.9) + 32*(v(count5) gt 0.9) + 64*(v(count6) gt 0.9) + 128*(v(count7) gt 0.9) + 256*(v(count8) gt 0.9) + 512*(v(count9) gt 0.9) + 1024*(v(count10) gt 0.9) + 2048*(v(count11) gt 0.9)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) count
.endc
.end
