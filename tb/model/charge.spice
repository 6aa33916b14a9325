* charge: fixed charges at the charge start and the macro's own capacitance on SENSE
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice
.include $ROOT/spice/antalon_sw.spice
.include $ROOT/spice/antalon_shield.spice
.include $ROOT/spice/antalon_afe.spice

.param high_range=0
* cancel = 1 switches the floor on and drives SHIELD into the 33 pF guard load
.param cancel=0
.csparam cancel={cancel}

vvdd vdd 0 {vdd}
vvss vss 0 0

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

* FRONT END
xisrc iref sense chg chgh ibias vdd vss antalon_isrc
xota otainp sense otaout ibias cmp vrep vdd vss antalon_ota
xout otaout cmp arm trip vrep vdd vss antalon_comp_out
xsw sense vcm vth otaout otainp pre fb fbl ref vdd vss antalon_sw
xshield sense shield shield shield_on iref vdd vss antalon_shield
xwires sense otaout otainp ibias shield vss antalon_afe_wires

* CONTROLS
* The release gap after auto-zero, then the charge start at 1 us: reference, clamp and charge
* together with 2 ns edges, the latch armed one period later. high_range = 1 adds chgh.
vpre pre 0 0
vfb fb 0 0
vfbl fbl 0 0
vref ref 0 pwl(0 0 0.999u 0 1.001u {vdd})
vcmp cmp 0 pwl(0 0 0.999u 0 1.001u {vdd})
vchg chg 0 pwl(0 0 0.999u 0 1.001u {vdd})
vchgh chgh 0 pwl(0 0 0.999u 0 1.001u {high_range * vdd})
varm arm 0 pwl(0 0 1.249u 0 1.251u {vdd})
vshield_on shield_on 0 {cancel * vdd}
cload shield 0 33p
vrange range_flag 0 {high_range}

* SENSE
* Held at VCM through the charge start, so that the current into this source less its settled
* value is the fixed charge. The hold lasts 20 us because the steering kicks the units' shared
* gate line, and the current settles with a time constant of microseconds. Then a triangle from
* 0.88 V to 1.22 V and back at 85 mV/us gives the capacitance: the current into this source is
* I(V) - C dV/dt rising and I(V) + C dV/dt falling. Half the slope moves the charge that the
* macro takes over the ramp by 0.3% on the low range and 1.1% on the high range (schematic, tt).
vsense sense 0 pwl(0 0.9 21u 0.9 21.235u 0.88 25.235u 1.22 29.235u 0.88)

.control
set num_threads=1
save v(vdd) v(sense) v(chg) v(chgh) v(ref) v(cmp) v(arm) v(range_flag) i(vsense)
set wr_singlescale
set wr_vecnames
setplot new
set state = $curplot
let kick_low = 0
let kick_high = 0
let flat_low = 1
let flat_high = 1
let controls_ok = 1
foreach range 0 1
  alterparam high_range = $range
  reset
  * Steps of at most 20 ns move the fixed charge by under 1 fC against 1 ns steps, in a tenth
  * of the time.
  tran 1n 29.235u 0 20n
  let into_sense = i(vsense)
  meas tran settled avg into_sense from=20.5u to=21u
  meas tran drift avg into_sense from=20u to=20.5u
  meas tran total integ into_sense from=1u to=21u
  let kick = total - settled * 20e-6
  let flat = abs(drift - settled) / settled
  let final = length(v(chg)) - 1
  let supply = v(vdd)[final]
  let levels = (v(ref)[final] gt 0.9 * supply) and (v(cmp)[final] gt 0.9 * supply) and (v(chg)[final] gt 0.9 * supply) and (v(arm)[final] gt 0.9 * supply)
  let range_ok = abs(v(chgh)[final] / supply - v(range_flag)[0]) lt 0.1
  * each mode its own files, so that the model bench can run both side by side
  if $range = 0
    if cancel = 0
      wrdata charge_low.txt v(sense) i(vsense)
    else
      wrdata charge_cancel_low.txt v(sense) i(vsense)
    end
  else
    if cancel = 0
      wrdata charge_high.txt v(sense) i(vsense)
    else
      wrdata charge_cancel_high.txt v(sense) i(vsense)
    end
  end
  set result = $curplot
  setplot $state
  if $range = 0
    let kick_low = {$result}.kick
    let flat_low = {$result}.flat
  else
    let kick_high = {$result}.kick
    let flat_high = {$result}.flat
  end
  let controls_ok = controls_ok and {$result}.levels and {$result}.range_ok
end

* FIGURES
* The current must be flat to 1e-4 over the last microsecond of the hold, or the start has not
* settled and the fixed charge is not read.
let kick_low_fc = 1e15 * kick_low
let kick_high_fc = 1e15 * kick_high
if controls_ok & (flat_low lt 1e-4) & (flat_high lt 1e-4)
  print kick_low_fc
  print kick_high_fc
else
  echo "charge: the controls were not in their charge state, or the current had not settled by 20.5 us, no figures"
end
.endc
.end
