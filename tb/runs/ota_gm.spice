* ota_gm: follower transconductance with the OTA output held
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
* Both inputs sit at VCM and the output is held at VCM, as in a settled follower. gm is the change
* of the output current over 1 mV either side of the balance.
vinp inp 0 0.9
vinn inn 0 0.9
vhold out 0 0.9

.control
set num_threads=1
save i(vhold)
alter vinn dc = 0.8995
op
let low = i(vhold)
alter vinn dc = 0.9005
op
let high = i(vhold)
let follower_gm_us = 1e6 * abs(op2.high - op1.low) / 1e-3
print follower_gm_us
.endc
.end
