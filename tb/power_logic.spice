* power_logic: the synthesised logic at transistor level, held in one phase of a high-range conversion
.include $ROOT/build/antalon_logic_cells.spice

vvdd vdd 0 {vdd}
.param cancel=0

* With the default tolerances the steps across a clock edge are long enough for a counter flop to
* capture twice and for DONE to miss the stop, so the step control is tightened.
.option trtol=1 reltol=1e-4

* LOGIC UNDER TEST
* outputs carry the gate of the local inverter they drive, COUNT and the flags a pin wire each
.subckt logic_copy clk rst_n start range cancel trip supply
+ pre fb fbl chg arm shield_on count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 done ovf
xlogic clk rst_n start range cancel trip pre fb fbl ref chg chgh cmp arm shield_on
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 done ovf
+ supply 0 antalon_logic_cells
cpre pre 0 5f
cfb fb 0 5f
cfbl fbl 0 5f
cref ref 0 5f
cchg chg 0 5f
cchgh chgh 0 5f
ccmp cmp 0 5f
carm arm 0 5f
cshield_on shield_on 0 5f
ccount0 count0 0 10f
ccount1 count1 0 10f
ccount2 count2 0 10f
ccount3 count3 0 10f
ccount4 count4 0 10f
ccount5 count5 0 10f
ccount6 count6 0 10f
ccount7 count7 0 10f
ccount8 count8 0 10f
ccount9 count9 0 10f
ccount10 count10 0 10f
ccount11 count11 0 10f
cdone done 0 10f
covf ovf 0 10f
.ends logic_copy

* LOGIC IN ONE PHASE
* power.py puts every flop in the state of one phase window by .ic lines after the title
vsupply supply 0 {vdd}
xcopy clk rst_n start range cancel trip supply
+ pre fb fbl chg arm shield_on c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 done ovf logic_copy

* INPUTS
* the clock is low at the operating point and first rises at 250 ns
vclk clk_source 0 pulse(0 {vdd} 250n 2n 2n 123n 250n)
rclk clk_source clk 100
vrst rst_source 0 {vdd}
rrst rst_source rst_n 100
vstart start_source 0 0
rstart start_source start 100
vrange range_source 0 {vdd}
rrange range_source range 100
vcancel cancel_source 0 {cancel*vdd}
rcancel cancel_source cancel 100
* the latch sets after the window, so a copy in the charge phase also shows its count stopping
vtrip trip_source 0 pwl(0 0 2.56u 0 2.562u {vdd})
rtrip trip_source trip 100

.control
set num_threads=1
save i(vsupply) v(clk) v(vdd) pre fb fbl chg arm shield_on c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 done ovf
tran 50n 3.6u

* WINDOW CURRENT
* eight clock periods, starting two periods after the operating point
meas tran supply_current avg i(vsupply) from=0.5u to=2.5u
let logic_current_ua = -1e6 * supply_current
print logic_current_ua

* STATE READ-BACK
* COUNT at both ends of the window and once more after the trip, with the flags, so that a copy
* that lost its state shows
let bits = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11)) / v(vdd)
let flags = (v(pre) + 2*v(fb) + 4*v(fbl) + 8*v(chg) + 16*v(arm) + 32*v(done) + 64*v(ovf) + 128*v(shield_on)) / v(vdd)
meas tran count_start find bits at=0.6u
meas tran count_end find bits at=2.6u
meas tran flags_end find flags at=2.6u
meas tran count_after_trip find bits at=3.4u
meas tran flags_after_trip find flags at=3.4u
.endc
.end
