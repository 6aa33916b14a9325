* isrc_ratio: high-to-low charge current of the current source alone
.include $ROOT/spice/antalon_isrc.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* BENCH SOURCES
* IREF sunk by the system, the OTA's bias diode stood in by 0.6 V through 10 kOhm
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 2p
vibias ibias_source 0 0.6
ribias ibias_source ibias 10k
vchg chg_source 0 {vdd}
rchg chg_source chg 100
vchgh chgh_source 0 0
rchgh chgh_source chgh 100

* DEVICE UNDER TEST
xisrc iref sense chg chgh ibias vdd vss antalon_isrc

* SENSE
* the swept source holds SENSE through 1 kOhm, under 2 mV at 2 uA
vsense sense_source 0 0.9
rsense sense_source sense 1k

.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-8
save v(chg) v(chgh) i(vsense)

* LOW RANGE
dc vsense 0.9 1.2 25m
meas dc low_mean avg i(vsense) from=0.9 to=1.2
let supply = v(chg)[0]

* HIGH RANGE
alter vchgh dc = $&supply
dc vsense 0.9 1.2 25m
meas dc high_mean avg i(vsense) from=0.9 to=1.2

* FIGURES
let low_chgh = dc1.v(chgh)[0]
let high_chgh = dc2.v(chgh)[0]
let current_ratio = dc2.high_mean / dc1.low_mean
let low_current_ua = 1e6 * dc1.low_mean
let high_current_ua = 1e6 * dc2.high_mean
if low_chgh < 0.1 * dc1.supply & high_chgh > 0.9 * dc1.supply
  print current_ratio
  print low_current_ua
  print high_current_ua
else
  echo "isrc_ratio: the range control did not switch, no figures"
end
.endc
.end
