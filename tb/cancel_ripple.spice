* cancel_ripple: 22 pF conversions in cancel mode with a 50 pF guard, a quiet one and four with a 13 MHz square ripple on VDD
.include $ROOT/tb/macro_sequenced.spice
.include $ROOT/tb/analog_pins.spice
.include $ROOT/build/sequences/cancel_ripple.spice

* SUPPLY AND RIPPLE
* 100 mV peak to peak about vdd from 107.8 us on, after the quiet conversion, which takes the long
* precharge of the mode change, and just before the first rippled conversion's precharge. That
* conversion's charge starts at charge_start, as the sequencer times it from START below, and the
* ripple's rising edge falls ripple_phase degrees before it.
.param ripple_phase=0
.param ripple_lead={ripple_phase}
.param ripple_period={1/13e6}
.param charge_start=129.126u
.param ripple_delay={charge_start - ripple_lead/360*ripple_period - floor((charge_start - 107.8u)/ripple_period)*ripple_period - 0.5n}
vvdd vdd_source 0 {vdd}
vcentre vdd_centre vdd_source pwl(0 0 107.2u 0 107.7u -50m)
vripple vdd vdd_centre pulse(0 100m {ripple_delay} 1n 1n {ripple_period/2 - 1n} {ripple_period})

* START, RANGE AND CANCEL
* The logic's RTL runs on these pins to make the controls in build/sequences/cancel_ripple.spice.
* The rippled STARTs are 61.25 us apart, 245 clock periods or 796.25 ripple periods, so each charge
* starts 90 degrees later in the ripple than the one before. Each leaves room for a residual of 5% of
* the guard with 5% and 2.5 us to spare.
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0
+ 108.06u 0 108.062u {vdd} 109.06u {vdd} 109.062u 0
+ 169.31u 0 169.312u {vdd} 170.31u {vdd} 170.312u 0
+ 230.56u 0 230.562u {vdd} 231.56u {vdd} 231.562u 0
+ 291.81u 0 291.812u {vdd} 292.81u {vdd} 292.812u 0)
vrange range_source 0 0
vcancel cancel_source 0 {vdd}

* SENSOR, GUARD AND LOAD
* the sign-off's guard is 50 pF; the recorded sweep repeats the deck at 5 pF
.param guard=50p
csensor sense 0 22p
cguard sense shield {guard}
cload shield 0 33p

.control
set num_threads=1
save v(fb) v(chg) v(trip) v(done) v(sense) v(shield) v(vcm) v(vth) v(vdd)
tran 20n 348.5u
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(fb) v(chg) v(trip) v(done) v(sense) v(vcm) v(vth) v(shield) v(vdd)
.endc
.end
