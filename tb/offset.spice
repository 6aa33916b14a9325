* offset: offset stored by auto-zero at 5 pF against the comparator's static trip point
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice
.include $ROOT/spice/antalon_sw.spice
.include $ROOT/spice/antalon_shield.spice
.include $ROOT/spice/antalon_afe.spice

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

* EMPTY PIN
cpin sense 0 5p

* CONTROLS
* Low range at the sequencer's timing: 16 cycles of precharge, a gap, 64 cycles of auto-zero.
* The follower opens at 20.5 us and SENSE is read 200 ns later, inside the following gap.
* The charge then starts at 20.75 us, one period after the follower opens where the sequencer
* waits half a period, so that the offset reading stays clear of its kick. A start at 20.625 us
* gave a step at the charge start 7 uV larger (tt, 2 ns steps).
vpre pre 0 pwl(0 0 0.25u 0 0.252u {vdd} 4.25u {vdd} 4.252u 0)
vfb fb 0 pwl(0 0 4.5u 0 4.502u {vdd} 20.5u {vdd} 20.502u 0)
vfbl fbl 0 0
vref ref 0 pwl(0 0 20.75u 0 20.752u {vdd})
vchg chg 0 pwl(0 0 20.75u 0 20.752u {vdd})
vchgh chgh 0 0
vcmp cmp 0 pwl(0 0 20.75u 0 20.752u {vdd})
varm arm 0 pwl(0 0 21u 0 21.002u {vdd})
vshield_on shield_on 0 0

* SENSE FORCING
* SENSE starts where the last conversion left it. The resistor is 1 TOhm in the transient and
* 1 kOhm in the trip-point search.
vforce force 0 1.2
rforce force sense 1e12

* OUTPUT HOLD
* Holds the OTA output at vrep in the trip-point search (1 Ohm), and is open in the transient. Its
* current is the OTA's output current at the trip level, so the clamp is read at this source.
vhold hold 0 0.7
rhold hold otaout 1e12

.control
set num_threads=1
save v(vdd) v(sense) v(vcm) v(vth) v(otaout) v(vrep) v(otainp) v(fb) v(ref) v(chg) v(chgh) v(cmp) v(arm) i(vhold)

* AUTO-ZERO AND CHARGE START
* Steps of up to 20 ns take a third of the time of 2 ns steps. Against 1 ns steps the stored offset
* moved by under 2 uV in 27 of 28 samples and by 21 uV in one, where 2 ns steps had moved three
* samples by 25 uV to 38 uV, so the opening of sw_fb carries that much numerical error either way.
tran 20n 22.75u
set tran_plot = $curplot
meas tran sense_held find v(sense) at=20.7u
meas tran vcm_held find v(vcm) at=20.7u
meas tran fb_before find v(fb) at=20.4u
meas tran fb_after find v(fb) at=20.7u

* KICK AT THE CHARGE START
* The ramp from 1 us to 2 us after the charge start, taken back to the start, less SENSE just
* before it. The OTA output has settled onto the clamp by 1 us.
meas tran sense_before find v(sense) at=20.74u
meas tran ramp_early find v(sense) at=21.75u
meas tran ramp_late find v(sense) at=22.75u
let ramp_start = ramp_early - (ramp_late - ramp_early)
let charge_start_step = ramp_start - sense_before
let final = length(v(sense)) - 1
let charging = (v(ref)[final] gt 0.9 * v(vdd)[0]) and (v(chg)[final] gt 0.9 * v(vdd)[0]) and (v(cmp)[final] gt 0.9 * v(vdd)[0]) and (v(arm)[final] gt 0.9 * v(vdd)[0]) and (v(chgh)[final] lt 0.1 * v(vdd)[0])

* STATIC TRIP POINT
* Reference at VTH, follower and charge switches open, latch armed as in a charge. The trip point
* is the SENSE level at which the OTA, its output held at vrep, delivers no current. With the output
* held the OTA is a linear transconductor, so a secant search from 1.19 V and 1.21 V converges in a
* few operating points. It stops once a step is under 10 uV, a hundredth of the 1 mV that the
* offset rows judge; a search that does not get there gives no figures. The sign-off tool runs
* ngspice in HSPICE mode, where each operating point is solved from scratch (about 0.25 s here).
let supply = v(vdd)[0]
let stored = sense_held - vcm_held
let fb_closed = (fb_before gt 0.9 * supply) and (fb_after lt 0.1 * supply)
setplot new
set state = $curplot
let supply = {$tran_plot}.supply
let stored = {$tran_plot}.stored
let fb_closed = {$tran_plot}.fb_closed
let charging = {$tran_plot}.charging
let charge_start_step = {$tran_plot}.charge_start_step
alter rforce = 1e3
alter vref dc = supply
alter varm dc = supply
alter vfb dc = 0
alter vpre dc = 0
alter vchg dc = 0
alter vcmp dc = supply
op
let replica = v(vrep)
set result = $curplot
setplot $state
let replica = {$result}.replica
destroy $result
alter vhold dc = replica
alter rhold = 1
let controls_ok = 1
foreach clamp_enabled 1 0
  if $clamp_enabled = 1
    alter vcmp dc = supply
  else
    alter vcmp dc = 0
  end
  let previous = 1.19
  let latest = 1.21
  let step = 0
  let converged = 0
  let bracket = 1
  while (step < 8) and (converged = 0)
    let middle = latest
    if step = 0
      let middle = previous
    end
    alter vforce dc = middle
    op
    let into_out = -i(vhold)
    let held = abs(v(otaout) - v(vrep))
    let levels = (v(ref) gt 0.9 * {$state}.supply) and (v(arm) gt 0.9 * {$state}.supply) and (v(fb) lt 0.1 * {$state}.supply) and (v(chg) lt 0.1 * {$state}.supply)
    let cmp_level = v(cmp) / {$state}.supply
    set result = $curplot
    setplot $state
    let current_now = {$result}.into_out
    let controls_ok = controls_ok and {$result}.levels and ({$result}.held lt 1e-4)
    if $clamp_enabled = 1
      let controls_ok = controls_ok and ({$result}.cmp_level gt 0.9)
    else
      let controls_ok = controls_ok and ({$result}.cmp_level lt 0.1)
    end
    let trip_vth = {$result}.v(vth)
    destroy $result
    if step = 0
      let bracket = bracket and (current_now lt 0)
      let current_previous = current_now
    end
    if step = 1
      let bracket = bracket and (current_now gt 0)
    end
    if step > 0
      let next = latest - current_now * (latest - previous) / (current_now - current_previous)
      let converged = abs(next - latest) lt 1e-5
      let previous = latest
      let current_previous = current_now
      let latest = next
    end
    let step = step + 1
  end
  if $clamp_enabled = 1
    let trip_on = latest - trip_vth
    let bracket_on = bracket and converged
    let sense_on = middle
    let current_on = current_now
  else
    let trip_off = latest - trip_vth
    let bracket_off = bracket and converged
  end
end

* CLAMP CURRENT
* The output current with the clamp disabled, at the last SENSE level of the search with it
* enabled. The difference is the clamp's own current at out = vrep.
alter vforce dc = sense_on
op
let into_out = -i(vhold)
set result = $curplot
setplot $state
let clamp_on = current_on - {$result}.into_out
destroy $result

* FIGURES
let stored_offset_mv = 1e3 * stored
let trip_offset_mv = 1e3 * trip_on
let residual_offset_mv = stored_offset_mv - trip_offset_mv
let clamp_current_na = 1e9 * clamp_on
let clamp_shift_mv = 1e3 * (trip_on - trip_off)
let charge_start_step_mv = 1e3 * charge_start_step
if fb_closed & charging & controls_ok & bracket_on & bracket_off
  print residual_offset_mv
  print stored_offset_mv
  print trip_offset_mv
  print clamp_current_na
  print clamp_shift_mv
  print charge_start_step_mv
else
  echo "offset: the controls were not in their auto-zero and charge states, or the trip was outside 1.19 V to 1.21 V or not found to 10 uV, no figures"
end
.endc
.end
