* conv_slow: comparator delay at slow ramps, 22 pF, 150 pF and 255 pF on the low range, 1 nF and 4 nF on the high range
.include $ROOT/tb/macro.spice
.include $ROOT/tb/pins.spice

* GUARD LOAD
cguard shield 0 10p

vvdd vdd 0 {vdd}

* START, RANGE AND CANCEL
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0
+ 60.06u 0 60.062u {vdd} 61.06u {vdd} 61.062u 0
+ 270.06u 0 270.062u {vdd} 271.06u {vdd} 271.062u 0
+ 608.06u 0 608.062u {vdd} 609.06u {vdd} 609.062u 0
+ 940.06u 0 940.062u {vdd} 941.06u {vdd} 941.062u 0)
vrange range_source 0 pwl(0 0 606u 0 606.002u {vdd})
vcancel cancel_source 0 0

* SENSOR
* the pin's 5 pF stays on, and each sensor is switched in between conversions, precharged to VCM
cpin sense 0 5p
csensor22 sensor22 0 22p
csensor150 sensor150 0 150p
csensor255 sensor255 0 255p
csensor1000 sensor1000 0 1n
csensor4000 sensor4000 0 4n
ssel22 sense sensor22 select22 0 sensor_switch
ssel150 sense sensor150 select150 0 sensor_switch
ssel255 sense sensor255 select255 0 sensor_switch
ssel1000 sense sensor1000 select1000 0 sensor_switch
ssel4000 sense sensor4000 select4000 0 sensor_switch
vselect22 select22 0 pwl(0 0 1u 0 1.01u 1 58u 1 58.01u 0)
vselect150 select150 0 pwl(0 0 58.5u 0 58.51u 1 268.5u 1 268.51u 0)
vselect255 select255 0 pwl(0 0 268.7u 0 268.71u 1 606.5u 1 606.51u 0)
vselect1000 select1000 0 pwl(0 0 606.7u 0 606.71u 1 938.5u 1 938.51u 0)
vselect4000 select4000 0 pwl(0 0 938.7u 0 938.71u 1)
.model sensor_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)
.ic v(sensor22)=0.9 v(sensor150)=0.9 v(sensor255)=0.9 v(sensor1000)=0.9 v(sensor4000)=0.9

.control
set num_threads=1
save v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) v(vdd)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 10n 1725u
let count = (v(count0) gt 0.9) + 2*(v(count1) gt 0.9) + 4*(v(count2) gt 0.9) + 8*(v(count3) gt 0.9) + 16*(v(count4) gt 0.9) + 32*(v(count5) gt 0.9) + 64*(v(count6) gt 0.9) + 128*(v(count7) gt 0.9) + 256*(v(count8) gt 0.9) + 512*(v(count9) gt 0.9) + 1024*(v(count10) gt 0.9) + 2048*(v(count11) gt 0.9)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) count
.endc
.end
