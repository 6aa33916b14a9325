* shield_transient: guard buffer slew from VSS to VCM into 83 pF, then SHIELD under 13 MHz supply ripple
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_shield.spice

.param cl=10p

* SUPPLY
* 100 mV peak to peak at 13 MHz with 1 ns edges from 24 us, on the buffer and its current source
vvdd vdd_source 0 {vdd}
vripple vdd vdd_source pulse(0 0.1 24u 1n 1n 37.46n 76.92n)

* CURRENT SOURCE
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 2p
xisrc iref out 0 0 ibias vdd 0 antalon_isrc
vout out 0 1.05
vibias ibias 0 0.6

* BUFFER
* SENSE held at VCM through 1 kOhm and the floor; on rises at 2 us with a 2 ns edge
vsense sense_source 0 0.9
rsense sense_source sense 1k
xshield sense shield shield on iref vdd 0 antalon_shield
von on_source 0 pwl(0 0 2u 0 2.002u {vdd})
ron on_source on 100

* GUARD LOAD
* C_L plus Cg (83 pF) for the slew; at 20 us the bench switch leaves cl alone for the ripple
cload shield 0 {cl}
cslew shield slew_load {83p - cl}
sslew slew_load 0 slew_select 0 load_switch
vslew_select slew_select 0 pwl(0 1 20u 1 20.01u 0)
.model load_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)

.control
set num_threads=1
save v(shield) v(sense) v(on) v(vdd)
tran 2n 28u

* SLEW
* from the on edge to SHIELD within 1 mV of its level at 19.9 us
meas tran shield_settled find v(shield) at=19.9u
meas tran sense_settled find v(sense) at=19.9u
let slew_error = abs(v(shield) - shield_settled)
meas tran slew_done when slew_error=1m cross=LAST
let slew_time_us = (slew_done - 2u) * 1e6
let follow_error_mv = 1e3 * (shield_settled - sense_settled)

* RIPPLE
* peak to peak on SHIELD over the last 2 us of ripple, into cl alone
meas tran ripple_max max v(shield) from=26u to=28u
meas tran ripple_min min v(shield) from=26u to=28u
meas tran supply_max max v(vdd) from=26u to=28u
meas tran supply_min min v(vdd) from=26u to=28u
let ripple_mv = 1e3 * (ripple_max - ripple_min)
let supply_ripple_mv = 1e3 * (supply_max - supply_min)
print slew_time_us
print follow_error_mv
print ripple_mv
print supply_ripple_mv
.endc
.end
