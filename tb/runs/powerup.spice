* powerup: bias settling after VDD ramps up with IREF applied, controls idle
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice
.include $ROOT/spice/antalon_sw.spice
.include $ROOT/spice/antalon_shield.spice
.include $ROOT/spice/antalon_afe.spice

* SUPPLY AND PINS
* 10 us supply ramp; IREF, VCM and VTH are present from the start
vvdd vdd 0 pwl(0 0 1u 0 11u {vdd})
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 2p
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 1k
cvcm vcm 0 10p
vvth vth_source 0 1.2
rvth vth_source vth 1k
cvth vth 0 10p
cpin sense 0 5p
cguard shield 0 10p
xafe vdd 0 iref vcm vth sense shield pre fb fbl ref chg chgh cmp arm shield_on trip antalon_afe

* IDLE CONTROLS
* the sequencer holds every control low in reset
vpre pre 0 0
vfb fb 0 0
vfbl fbl 0 0
vref ref 0 0
vchg chg 0 0
vchgh chgh 0 0
vcmp cmp 0 0
varm arm 0 0
vshield_on shield_on 0 0

.control
set num_threads=1
save v(vdd) v(iref) v(xafe.ibias)
tran 10n 200u
meas tran iref_final find v(iref) at=199u
meas tran ibias_final find v(xafe.ibias) at=199u
let iref_error = abs(v(iref) - iref_final)
let ibias_error = abs(v(xafe.ibias) - ibias_final)
meas tran iref_settled when iref_error=1m cross=LAST
meas tran ibias_settled when ibias_error=1m cross=LAST
let bias_settle_us = (0.5 * (iref_settled + ibias_settled + abs(iref_settled - ibias_settled)) - 11u) * 1e6
let iref_settle_us = (iref_settled - 11u) * 1e6
echo "iref_settle_us = $&iref_settle_us"
echo "bias_settle_us = $&bias_settle_us"
.endc
.end
