* ripple: two 22 pF conversions on the low range, the second with a 13 MHz square ripple on VDD
.include $ROOT/tb/macro_sequenced.spice
.include $ROOT/tb/analog_pins.spice
.include $ROOT/build/sequences/ripple.spice

* GUARD LOAD
cguard shield 0 10p

* SUPPLY AND RIPPLE
* 100 mV peak to peak about vdd from 60.5 us on, just before the second precharge; the first
* conversion's charge has ended by then. The ripple's rising edge falls ripple_phase degrees before
* the second charge starts, at charge_start as the sequencer times it from START below.
.param ripple_phase=0
.param ripple_lead={ripple_phase}
.param ripple_period={1/13e6}
.param charge_start=81.126u
.param ripple_delay={charge_start - ripple_lead/360*ripple_period - floor((charge_start - 60.5u)/ripple_period)*ripple_period - 0.5n}
vvdd vdd_source 0 {vdd}
vcentre vdd_centre vdd_source pwl(0 0 59.5u 0 60u -50m)
vripple vdd vdd_centre pulse(0 100m {ripple_delay} 1n 1n {ripple_period/2 - 1n} {ripple_period})

* START, RANGE AND CANCEL
* The logic's RTL runs on these pins to make the controls in build/sequences/ripple.spice.
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0
+ 60.06u 0 60.062u {vdd} 61.06u {vdd} 61.062u 0)
vrange range_source 0 0
vcancel cancel_source 0 0

* SENSOR
cpin sense 0 5p
csensor sense 0 22p

.control
set num_threads=1
save v(fb) v(chg) v(trip) v(done) v(sense) v(vcm) v(vth) v(vdd)
tran 20n 115.2u
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(fb) v(chg) v(trip) v(done) v(sense) v(vcm) v(vth) v(vdd)
.endc
.end
