* conversion: one 22 pF conversion on the low range, the macro with its logic
.include $ROOT/tb/macro.spice
.include $ROOT/tb/pins.spice

* GUARD LOAD
cguard shield 0 10p

vvdd vdd 0 {vdd}

* START, RANGE AND CANCEL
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
save v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) v(xafe.otaout)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 10n 58u
let count = (v(count0) gt 0.9) + 2*(v(count1) gt 0.9) + 4*(v(count2) gt 0.9) + 8*(v(count3) gt 0.9) + 16*(v(count4) gt 0.9) + 32*(v(count5) gt 0.9) + 64*(v(count6) gt 0.9) + 128*(v(count7) gt 0.9) + 256*(v(count8) gt 0.9) + 512*(v(count9) gt 0.9) + 1024*(v(count10) gt 0.9) + 2048*(v(count11) gt 0.9)
set wr_singlescale
set wr_vecnames
let otaout = v(xafe.otaout)
wrdata conversion.txt v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) otaout count
.endc
.end
