* comparator: static trip point and delay against the ramp slope, low range, clamp on and latch armed
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice
.include $ROOT/spice/antalon_sw.spice
.include $ROOT/spice/antalon_shield.spice
.include $ROOT/spice/antalon_afe.spice

.param slope=1e4
.param head=0.05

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

* HELD CONTROLS
* A low-range charge: switches open, reference at VTH, clamp on, charge on. The latch is armed at
* 0.25 us as the sequencer arms it, so the operating point leaves it cleared.
vpre pre 0 0
vfb fb 0 0
vfbl fbl 0 0
vref ref 0 {vdd}
vcmp cmp 0 {vdd}
vchg chg 0 {vdd}
vchgh chgh 0 0
varm arm 0 pwl(0 0 0.25u 0 0.252u {vdd})
vshield_on shield_on 0 0

* SENSE RAMP
* The level source sets the start and the search levels, the ramp source adds the ramp from 0.5 us.
* Both reach the pin through 1 kOhm, with the 5 pF pin parasitic.
vlevel level 0 1.15
vramp ramp_source level pwl(0 0 0.5u 0 {0.5u + (head + 0.03) / slope} {head + 0.03})
rsense ramp_source sense 1k
cpin sense 0 5p

* OUTPUT HOLD
* 1 Ohm to vrep in the trip-point search, open in the ramps
vhold hold 0 0.7
rhold hold otaout 1e12

.control
set num_threads=1
save v(vdd) v(sense) v(otaout) v(vrep) v(trip) v(ref) v(cmp) v(fb) v(chg) i(vhold)

* STATIC TRIP POINT
* SENSE level at which the OTA, its output held at vrep, delivers no current. A bisection from
* 1.0 V and 1.4 V halves the bracket 16 times, to 6 uV.
op
let supply = v(vdd)
let replica = v(vrep)
let controls_ok = (v(ref) gt 0.9 * supply) and (v(cmp) gt 0.9 * supply) and (v(chg) gt 0.9 * supply) and (v(fb) lt 0.1 * supply)
setplot new
set state = $curplot
let supply = op1.supply
let replica = op1.replica
let controls_ok = op1.controls_ok
alter vhold dc = replica
alter rhold = 1
let lower = 1.0
let upper = 1.4
let bracket = 1
let step = 0
let trip_level = 0
while step < 18
  let middle = (lower + upper) / 2
  if step = 0
    let middle = lower
  end
  if step = 1
    let middle = upper
  end
  alter vlevel dc = middle
  op
  let into_out = -i(vhold)
  let held = abs(v(otaout) - v(vrep))
  let sense_now = v(sense)
  set result = $curplot
  setplot $state
  let current_now = {$result}.into_out
  let controls_ok = controls_ok and ({$result}.held lt 1e-4)
  let trip_level = {$result}.sense_now
  destroy $result
  if step = 0
    let bracket = bracket and (current_now lt 0)
  end
  if step = 1
    let bracket = bracket and (current_now gt 0)
  end
  if step > 1
    if current_now lt 0
      let lower = middle
    else
      let upper = middle
    end
  end
  let step = step + 1
end
alter rhold = 1e12
let trip_point_v = trip_level
let search_ok = bracket and controls_ok and (upper - lower lt 1e-5)
if search_ok
  print trip_point_v
else
  echo "comparator: the controls were not in their charge state, or the trip was outside 1.0 V to 1.4 V, no figures"
end

* DELAY AGAINST SLOPE
* Each ramp starts 20 us of its own slope below the trip point (at least 10 mV, at most 0.29 V),
* so that the OTA output sits at its clamp as in a charge, and the delay runs from SENSE crossing
* the trip point to the latch output at half the supply. Slopes in V/s. The time step is 0.1 mV of
* ramp, kept within 2 ns to 20 ns. Against 2 ns steps throughout, that moves the delay by about
* 1 ns at the 22 pF slope and by at most 9 ns at 0.25 mV/us (schematic, tt), in a third of the time.
* Twice the head start moves no delay by more than 0.2 ns.
let index = 0
foreach ramp 5e5 2e5 8e4 3e4 1.2e4 5e3 2e3 8e2 2.5e2
  let head_v = $ramp * 20e-6
  if head_v < 0.01
    let head_v = 0.01
  end
  if head_v > 0.29
    let head_v = 0.29
  end
  let start_v = {$state}.trip_level - head_v
  let stop_time = 0.5e-6 + head_v / $ramp + 3e-6
  let step_time = 1e-4 / $ramp
  if step_time < 2e-9
    let step_time = 2e-9
  end
  if step_time > 20e-9
    let step_time = 20e-9
  end
  alterparam slope = $ramp
  alterparam head = $&head_v
  reset
  alter vlevel dc = $&start_v
  alter rhold = 1e12
  tran $&step_time $&stop_time
  let half = {$state}.supply / 2
  meas tran sense_at when v(sense)={$state}.trip_level rise=1
  meas tran trip_at when v(trip)=half rise=1
  meas tran trip_before max v(trip) from=0 to=0.45u
  let delay = trip_at - sense_at
  let early = trip_before gt half
  set result = $curplot
  setplot $state
  let index = index + 1
  let delay_ns = 1e9 * {$result}.delay
  let late_start = {$result}.early
  if late_start
    echo "comparator: the latch was set before the ramp at slope $ramp, no delay"
  else
    echo "slope_{$&index}_v_per_s = $ramp"
    echo "delay_{$&index}_ns = $&delay_ns"
  end
  destroy $result
end
.endc
.end
