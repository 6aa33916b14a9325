* cancel_high: 220 pF on the high range in cancel mode, without and with a 50 pF guard
.include $ROOT/tb/macro.spice
.include $ROOT/tb/pins.spice

vvdd vdd 0 {vdd}

* START, RANGE AND CANCEL
* CANCEL is high from the reset on; the high range's precharge covers the first mode change
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0
+ 216.06u 0 216.062u {vdd} 217.06u {vdd} 217.062u 0)
vrange range_source 0 {vdd}
vcancel cancel_source 0 {vdd}

* GUARD LOAD
cload shield 0 33p

* SENSOR AND GUARD
* the guard is switched in between the two conversions
csensor sense 0 220p
cguard50 guard50 shield 50p
sguard50 sense guard50 select50 0 sensor_switch
vselect50 select50 0 pwl(0 0 215u 0 215.01u 1)
.model sensor_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)
.ic v(sense)=0.9

.control
set num_threads=1
save v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(shield) v(vcm) v(vth) v(vdd)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 10n 430u
let count = (v(count0) gt 0.9) + 2*(v(count1) gt 0.9) + 4*(v(count2) gt 0.9) + 8*(v(count3) gt 0.9) + 16*(v(count4) gt 0.9) + 32*(v(count5) gt 0.9) + 64*(v(count6) gt 0.9) + 128*(v(count7) gt 0.9) + 256*(v(count8) gt 0.9) + 512*(v(count9) gt 0.9) + 1024*(v(count10) gt 0.9) + 2048*(v(count11) gt 0.9)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) count v(shield)
.endc
.end
