* settle_low: precharge and auto-zero of 255 pF on the low range, against the empty pin
.include $ROOT/tb/macro.spice
.include $ROOT/tb/pins.spice

* GUARD LOAD
cguard shield 0 10p

vvdd vdd 0 {vdd}

* START, RANGE AND CANCEL
vstart start_source 0 pwl(0 0 2.06u 0 2.062u {vdd} 3.06u {vdd} 3.062u 0
+ 32.06u 0 32.062u {vdd} 33.06u {vdd} 33.062u 0)
vrange range_source 0 0
vcancel cancel_source 0 0

* SENSOR
* switched in after the first conversion, still at 1.2 V as a last conversion leaves it
cpin sense 0 5p
csensor sensor 0 250p
ssensor sense sensor select 0 sensor_switch
vselect select 0 pwl(0 0 30.5u 0 30.51u 1)
.model sensor_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)
.ic v(sensor)=1.2

.control
set num_threads=1
save v(pre) v(fb) v(sense) v(vcm)
tran 10n 56u
meas tran pre_end_2 when v(pre)=0.9 fall=2
meas tran fb_end_1 when v(fb)=0.9 fall=1
meas tran fb_end_2 when v(fb)=0.9 fall=2
meas tran sense_pre_2 find v(sense) at=$&pre_end_2
meas tran vcm_pre_2 find v(vcm) at=$&pre_end_2
meas tran sense_fb_1 find v(sense) at=$&fb_end_1
meas tran vcm_fb_1 find v(vcm) at=$&fb_end_1
meas tran sense_fb_2 find v(sense) at=$&fb_end_2
meas tran vcm_fb_2 find v(vcm) at=$&fb_end_2
let precharge_residue_mv = (sense_pre_2 - vcm_pre_2) * 1e3
let stored_empty_mv = (sense_fb_1 - vcm_fb_1) * 1e3
let stored_sensor_mv = (sense_fb_2 - vcm_fb_2) * 1e3
let settle_error_mv = stored_sensor_mv - stored_empty_mv
let step_error_pct = settle_error_mv / 300 * 100
echo "precharge_residue_mv = $&precharge_residue_mv"
echo "stored_empty_mv = $&stored_empty_mv"
echo "stored_sensor_mv = $&stored_sensor_mv"
echo "settle_error_mv = $&settle_error_mv"
echo "step_error_pct = $&step_error_pct"
.endc
.end
