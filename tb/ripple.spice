* ripple: two 22 pF conversions on the low range, the second with a 13 MHz square ripple on VDD
.include $ROOT/tb/macro.spice
.include $ROOT/tb/pins.spice

* GUARD LOAD
cguard shield 0 10p

* SUPPLY AND RIPPLE
* 100 mV peak to peak about vdd from 57 us on; the first conversion has ended by then
* The ripple's rising edge falls ripple_phase degrees before the second charge starts. The charge starts
* on a falling clock edge at charge_start, fixed by the sequencer's phase table and START below.
.param ripple_phase=0
.param ripple_lead={ripple_phase}
.param ripple_period={1/13e6}
.param charge_start=81.126u
.param ripple_delay={charge_start - ripple_lead/360*ripple_period - floor((charge_start - 58u)/ripple_period)*ripple_period - 0.5n}
vvdd vdd_source 0 {vdd}
vcentre vdd_centre vdd_source pwl(0 0 57u 0 57.5u -50m)
vripple vdd vdd_centre pulse(0 100m {ripple_delay} 1n 1n {ripple_period/2 - 1n} {ripple_period})


* START, RANGE AND CANCEL
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0
+ 60.06u 0 60.062u {vdd} 61.06u {vdd} 61.062u 0)
vrange range_source 0 0
vcancel cancel_source 0 0

* SENSOR
cpin sense 0 5p
csensor sense 0 22p

.control
set num_threads=1
save v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) v(vdd)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 10n 118u
let count = (v(count0) gt 0.9) + 2*(v(count1) gt 0.9) + 4*(v(count2) gt 0.9) + 8*(v(count3) gt 0.9) + 16*(v(count4) gt 0.9) + 32*(v(count5) gt 0.9) + 64*(v(count6) gt 0.9) + 128*(v(count7) gt 0.9) + 256*(v(count8) gt 0.9) + 512*(v(count9) gt 0.9) + 1024*(v(count10) gt 0.9) + 2048*(v(count11) gt 0.9)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(fb) v(chg) v(trip) v(done) v(ovf) v(sense) v(vcm) v(vth) count v(vdd)
.endc
.end
