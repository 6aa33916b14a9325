* isrc: charge current against the SENSE voltage on both ranges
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

* HELD CONTROLS
* As in a charge after arming: switches open, reference at VTH, clamp on, latch armed, charge on,
* low range first. The OTA output then sits at its clamp level until SENSE nears VTH, so the off
* sw_fb sees the small drain-source voltage that it has in a conversion.
vpre pre 0 0
vfb fb 0 0
vfbl fbl 0 0
vref ref 0 {vdd}
vcmp cmp 0 {vdd}
varm arm 0 {vdd}
vshield_on shield_on 0 0
vchg chg 0 {vdd}
vchgh chgh 0 0

* SENSE
vsense sense 0 0.9

* BIAS PROBE
* A second copy on its own supply and IREF gives the OTA bias into a fixed 0.6 V, and its supply
* less its charge current is the bias current, because the front end's ibias node has no ammeter.
vvdd_probe vdd_probe 0 {vdd}
iiref_probe iref_probe 0 1u
riref_probe iref_probe 0 100meg
ciref_probe iref_probe 0 2p
vibias_probe ibias_probe 0 0.6
vout_probe out_probe 0 1.05
xprobe iref_probe out_probe chg chgh ibias_probe vdd_probe vss antalon_isrc

.control
set num_threads=1
* The default tolerances leave single sweep points out of line by about 1e-5 of the current, and
* variation_pct takes its extremes from single points.
option reltol=1e-5 abstol=1e-14 vntol=1e-8
save v(vdd) v(iref) v(chg) v(chgh) v(ref) v(cmp) v(arm) i(vsense) i(vvdd_probe) i(vout_probe) i(vibias_probe)

* LOW RANGE
* 50 mV steps keep a point on 1.2 V. Against 5 mV steps they move current_ratio by about 1e-6 of
* its value at tt and ff_hot, far inside the 2% of the row, and each point costs a third of a
* second in the sign-off's HSPICE mode, which solves every point afresh.
dc vsense 0.9 1.25 50m
meas dc low_mean avg i(vsense) from=0.9 to=1.2
meas dc low_wide avg i(vsense) from=0.9 to=1.25
meas dc low_max max i(vsense) from=0.9 to=1.25
meas dc low_min min i(vsense) from=0.9 to=1.25
let supply = v(vdd)[0]
set wr_singlescale
set wr_vecnames
wrdata isrc_low.txt i(vsense)

* HIGH RANGE
alter vchgh dc = $&supply
dc vsense 0.9 1.25 50m
meas dc high_mean avg i(vsense) from=0.9 to=1.2
meas dc high_wide avg i(vsense) from=0.9 to=1.25
meas dc high_max max i(vsense) from=0.9 to=1.25
meas dc high_min min i(vsense) from=0.9 to=1.25
meas dc probe_supply find i(vvdd_probe) at=1.05
meas dc probe_out find i(vout_probe) at=1.05
meas dc probe_ibias find i(vibias_probe) at=1.05
meas dc iref_level find v(iref) at=1.05
wrdata isrc_high.txt i(vsense)

* FIGURES
* Every figure names its sweep's plot, so a missing sweep leaves the figures unprinted instead of
* measuring the other range twice.
let low_chg = dc1.v(chg)[0]
let low_chgh = dc1.v(chgh)[0]
let high_chg = dc2.v(chg)[0]
let high_chgh = dc2.v(chgh)[0]
let charge_controls = dc2.v(ref)[0] + dc2.v(cmp)[0] + dc2.v(arm)[0]
let current_ratio = dc2.high_mean / dc1.low_mean
let low_current_ua = 1e6 * dc1.low_mean
let high_current_ua = 1e6 * dc2.high_mean
let variation_low = 100 * (dc1.low_max - dc1.low_min) / dc1.low_wide
let variation_high = 100 * (dc2.high_max - dc2.high_min) / dc2.high_wide
let variation_pct = variation_low
if variation_high > variation_low
  let variation_pct = variation_high
end
let ibias_ua = 1e6 * dc2.probe_ibias
let iref_pin_v = dc2.iref_level
let bias_supply_ua = -1e6 * (dc2.probe_supply + dc2.probe_out)
let supply_level = dc1.supply
if low_chg > 0.9 * supply_level & low_chgh < 0.1 * supply_level & high_chg > 0.9 * supply_level & high_chgh > 0.9 * supply_level & charge_controls > 2.7 * supply_level
  print current_ratio
  print low_current_ua
  print high_current_ua
  print variation_pct
  print ibias_ua
  print bias_supply_ua
  print iref_pin_v
else
  echo "isrc: the controls were not at their range settings, no figures"
end
.endc
.end
