* switches: sw_pre and sw_fb resistance, follower gm and output current limits
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice
.include $ROOT/spice/antalon_sw.spice
.include $ROOT/spice/antalon_shield.spice
.include $ROOT/spice/antalon_afe.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* PIN SOURCES
* VCM follows the swept level, so that sw_pre is read over the ramp's span
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 2p
vlevel level 0 0.9
evcm vcm_source 0 level 0 1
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
* Precharge first; the runs below close sw_fb and open sw_pre in turn. Reference at VCM, clamp,
* latch and charge off, as in precharge and auto-zero.
vpre pre 0 {vdd}
vfb fb 0 0
vfbl fbl 0 0
vref ref 0 0
vcmp cmp 0 0
vchg chg 0 0
vchgh chgh 0 0
varm arm 0 0
vshield_on shield_on 0 0

* SENSE AND OUTPUT
* SENSE sits 1 mV under the level and the OTA output is held 1 mV over it, so each closed switch
* carries its current into vsense. In the gm run the offset source steps SENSE around VCM.
esense sense_level 0 level 0 1
vsense sense_level sense_drop 0
voffset sense_drop sense 1m
eout out_level 0 level 0 1
vhold out_level otaout 1m

.control
set num_threads=1
save v(vdd) v(sense) v(vcm) v(otaout) v(otainp) v(pre) v(fb) v(fbl) v(ref) i(vsense) i(vhold)
op
let supply = v(vdd)
setplot new
set state = $curplot
let supply = op1.supply

* SW_PRE
* mean and largest over the span that precharge sweeps
dc vlevel 0.9 1.2 0.05
let r_pre = abs((v(vcm) - v(sense)) / i(vsense))
let pre_on = (v(pre)[0] gt 0.9 * v(vdd)[0]) and (v(fb)[0] lt 0.1 * v(vdd)[0])
meas dc pre_mean avg r_pre from=0.9 to=1.2
meas dc pre_max max r_pre from=0.9 to=1.2
set result = $curplot
setplot $state
let sw_pre_ohm = {$result}.pre_mean
let sw_pre_max_ohm = {$result}.pre_max
let controls_ok = {$result}.pre_on
destroy $result

* SW_FB
* the small gate alone, then both gates, at VCM with the output 1 mV above SENSE
alter vpre dc = 0
alter vfb dc = supply
alter vlevel dc = 0.9
alter voffset dc = 0
foreach large 0 1
  if $large = 1
    alter vfbl dc = supply
  end
  op
  let r_fb = abs((v(otaout) - v(sense)) / i(vsense))
  let levels = (v(fb) gt 0.9 * v(vdd)) and (v(pre) lt 0.1 * v(vdd)) and (abs(v(fbl) / v(vdd) - $large) lt 0.1)
  set result = $curplot
  setplot $state
  if $large = 0
    let r_small = {$result}.r_fb
  else
    let r_both = {$result}.r_fb
  end
  let controls_ok = controls_ok and {$result}.levels
  destroy $result
end
let sw_fb_small_ohm = r_small
let sw_fb_large_ohm = 1 / (1 / r_both - 1 / r_small)

* FOLLOWER GM
* Every switch open, reference at VCM, output held 1 mV above VCM. gm is the change of the output
* current over 1 mV of SENSE around VCM.
alter vfb dc = 0
alter vfbl dc = 0
foreach step -0.5m 0.5m
  alter voffset dc = $step
  op
  let out_current = i(vhold)
  let levels = (v(fb) lt 0.1 * v(vdd)) and (v(ref) lt 0.1 * v(vdd)) and (abs(v(otainp) - 0.9) lt 1e-3)
  set result = $curplot
  setplot $state
  if $step = -0.5m
    let out_low = {$result}.out_current
  else
    let out_high = {$result}.out_current
  end
  let controls_ok = controls_ok and {$result}.levels
  destroy $result
end
let follower_gm_us = 1e6 * abs(out_high - out_low) / 1e-3

* OUTPUT CURRENT LIMITS
* SENSE 100 mV below VCM (the OTA sources) and above it (the OTA sinks)
foreach step 0.1 -0.1
  alter voffset dc = $step
  op
  let out_current = abs(i(vhold))
  set result = $curplot
  setplot $state
  if $step = 0.1
    let source_limit = {$result}.out_current
  else
    let sink_limit = {$result}.out_current
  end
  destroy $result
end
let slew_source_ua = 1e6 * source_limit
let slew_sink_ua = 1e6 * sink_limit

* FIGURES
if controls_ok
  print sw_pre_ohm
  print sw_pre_max_ohm
  print sw_fb_small_ohm
  print sw_fb_large_ohm
  print follower_gm_us
  print slew_source_ua
  print slew_sink_ua
else
  echo "switches: the controls or the reference were not in their states, no figures"
end
.endc
.end
