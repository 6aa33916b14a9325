* sw_pre: on-resistance of the precharge switch over the SENSE range
.include $ROOT/spice/antalon_sw.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* CONTROLS
* sw_pre closed, every other switch open, each control through 100 Ohm
vpre pre_source 0 {vdd}
rpre pre_source pre 100
vfb fb_source 0 0
rfb fb_source fb 100
vfbl fbl_source 0 0
rfbl fbl_source fbl 100
vref ref_source 0 0
rref ref_source ref 100

* LEVELS
* VCM and SENSE each through 100 Ohm, SENSE 10 mV above; the voltage across the switch is read
* at its own terminals
vlevel level 0 0.9
rvcm level vcm 100
vstep high level 10m
rstep high sense_feed 100
vammeter sense_feed sense 0
vvth vth_source 0 1.2
rvth vth_source vth 1k
rotaout otaout 0 1g
rotainp otainp 0 1g

* DEVICE UNDER TEST
xsw sense vcm vth otaout otainp pre fb fbl ref vdd vss antalon_sw

.control
set num_threads=1
save v(sense) v(vcm) i(vammeter)
dc vlevel 0.85 1.25 5m
let resistance = (v(sense) - v(vcm)) / i(vammeter)
meas dc sw_pre_ohm max resistance
meas dc sw_pre_min_ohm min resistance
.endc
.end
