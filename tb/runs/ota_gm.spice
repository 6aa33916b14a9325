* ota_gm: follower transconductance and DC gain with the OTA output held
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice

vvdd vdd 0 {vdd}
vvss vss 0 0
iiref iref 0 1u
riref iref 0 100meg
xisrc iref sense 0 0 ibias vdd vss antalon_isrc
rsense sense 0 1meg
xota inp inn out ibias 0 vrep vdd vss antalon_ota
xout out 0 0 trip vrep vdd vss antalon_comp_out

* HELD LEVELS
* gm is the change of the output current over 1 mV of input, the output conductance its change
* over 10 mV of output, and the gain their ratio.
vinp inp 0 0.9
vinn inn 0 0.9
vhold out 0 0.9

.control
set num_threads=1
save i(vhold)
setplot new
set state = $curplot

* GM AT VCM
alter vinn dc = 0.8995
op
let current = i(vhold)
set result = $curplot
setplot $state
let low = {$result}.current
destroy $result
alter vinn dc = 0.9005
op
let current = i(vhold)
set result = $curplot
setplot $state
let follower_gm_us = 1e6 * abs({$result}.current - low) / 1e-3
destroy $result

* GAIN AT THE OUTPUT LIMITS
* inputs at VCM and at 1.25 V, output at 0.6 V and 1.2 V, levels in mV
foreach level 900 1250
  foreach output 600 1200
    let input_level = $level * 1e-3
    let input_low = input_level - 0.0005
    let input_high = input_level + 0.0005
    let output_level = $output * 1e-3
    let output_high = output_level + 0.01
    alter vinp dc = input_level
    alter vinn dc = input_low
    alter vhold dc = output_level
    op
    let current = i(vhold)
    set result = $curplot
    setplot $state
    let base = {$result}.current
    destroy $result
    alter vinn dc = input_high
    op
    let current = i(vhold)
    set result = $curplot
    setplot $state
    let gm = abs({$result}.current - base) / 1e-3
    destroy $result
    alter vinn dc = input_low
    alter vhold dc = output_high
    op
    let current = i(vhold)
    set result = $curplot
    setplot $state
    let gout = abs({$result}.current - base) / 0.01
    destroy $result
    let gain = 20 * log10(gm / gout)
    echo "gain_db_in_{$level}_out_{$output} = $&gain"
  end
end
print follower_gm_us
.endc
.end
