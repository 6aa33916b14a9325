* kick_tail: high-range kick at the charge start, the part that the empty pin misses
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice
.include $ROOT/spice/antalon_sw.spice
.include $ROOT/spice/antalon_afe.spice

vvdd vdd 0 {vdd}

* PIN SOURCES
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 2p
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 1k
cvcm vcm 0 10p
vvth vth_source 0 1.2
rvth vth_source vth 1k
cvth vth 0 10p

xafe vdd 0 iref vcm vth sense pre fb fbl ref chg chgh cmp arm trip antalon_afe

* CONTROLS
* A high-range charge starting at 1 us, with the controls switched as in tb/model/charge.spice
vpre pre 0 0
vfb fb 0 0
vfbl fbl 0 0
vref ref 0 pwl(0 0 0.999u 0 1.001u {vdd})
vcmp cmp 0 pwl(0 0 0.999u 0 1.001u {vdd})
vchg chg 0 pwl(0 0 0.999u 0 1.001u {vdd})
vchgh chgh 0 pwl(0 0 0.999u 0 1.001u {vdd})
varm arm 0 pwl(0 0 1.249u 0 1.251u {vdd})

* SENSE
* Held at VCM, so that the current into this source less its settled value is the kick's current.
* The hold lasts 40 us, past the 220 pF charge.
vsense sense 0 0.9

.control
set num_threads=1

* CAPACITANCE ON SENSE
* The pin and 0.54 pF of the macro's own capacitance on the high range, as the model's charge deck
* read it before antalon_shield joined antalon_afe
let c_empty = 5.54e-12
save v(vdd) v(chg) v(chgh) v(ref) v(cmp) v(arm) i(vsense)

* Steps of at most 20 ns, as in the model's charge deck
tran 1n 41u 0 20n
let into_sense = i(vsense)
meas tran settled avg into_sense from=40u to=41u
meas tran drift avg into_sense from=39u to=40u

* CHARGE TIMES
* Each charge time is its capacitance times 0.3 V over the settled current, from the charge start
let t_empty = 1e-6 + c_empty * 0.3 / settled
let t_100 = 1e-6 + (c_empty + 100e-12) * 0.3 / settled
let t_220 = 1e-6 + (c_empty + 220e-12) * 0.3 / settled
meas tran total_empty integ into_sense from=1u to=$&t_empty
meas tran total_5us integ into_sense from=1u to=6u
meas tran total_100 integ into_sense from=1u to=$&t_100
meas tran total_220 integ into_sense from=1u to=$&t_220
meas tran total_40us integ into_sense from=1u to=40u

* KICK
* The charge delivered beyond the settled current by each charge time. A kick that is still
* arriving when the empty pin trips is left in the readings after the empty pin is subtracted.
let kick_empty_fc = 1e15 * (total_empty - settled * (t_empty - 1e-6))
let kick_5us_fc = 1e15 * (total_5us - settled * 5e-6)
let kick_100_fc = 1e15 * (total_100 - settled * (t_100 - 1e-6))
let kick_220_fc = 1e15 * (total_220 - settled * (t_220 - 1e-6))
let kick_total_fc = 1e15 * (total_40us - settled * 39e-6)
let empty_charge_us = 1e6 * (t_empty - 1e-6)
let error_100pf_pct = -100 * (kick_100_fc - kick_empty_fc) * 1e-15 / (100e-12 * 0.3)
let error_220pf_pct = -100 * (kick_220_fc - kick_empty_fc) * 1e-15 / (220e-12 * 0.3)
let ratio_shift_pct = 100 * ((1 + error_220pf_pct / 100) / (1 + error_100pf_pct / 100) - 1)

* FIGURES
* The current must be flat to 1e-4 over the last two microseconds of the hold.
let final = length(v(chg)) - 1
let supply = v(vdd)[final]
let levels = (v(ref)[final] gt 0.9 * supply) and (v(cmp)[final] gt 0.9 * supply) and (v(chg)[final] gt 0.9 * supply) and (v(chgh)[final] gt 0.9 * supply) and (v(arm)[final] gt 0.9 * supply)
let flat = abs(drift - settled) / settled
if levels & (flat lt 1e-4)
  print empty_charge_us
  print kick_empty_fc
  print kick_5us_fc
  print kick_100_fc
  print kick_220_fc
  print kick_total_fc
  print error_100pf_pct
  print error_220pf_pct
  print ratio_shift_pct
else
  echo "kick_tail: the controls were not in their high-range charge state, or the current had not settled by 39 us, no figures"
end
.endc
.end
