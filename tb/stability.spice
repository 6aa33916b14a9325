* stability: auto-zero follower loop broken at the OTA's inverting input
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice
.include $ROOT/spice/antalon_sw.spice
.include $ROOT/spice/antalon_shield.spice
.include $ROOT/spice/antalon_afe.spice

.param csense=5e-12
.param high_range=0
.param cancel=0
.param cg=0
.param cl=10p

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
xota otainp inn otaout ibias cmp vrep vdd vss antalon_ota
xout otaout cmp arm trip vrep vdd vss antalon_comp_out
xsw sense vcm vth otaout otainp pre fb fbl ref vdd vss antalon_sw
xshield sense shield shield shield_on iref vdd vss antalon_shield
xwires sense otaout otainp ibias shield vss antalon_afe_wires

* HELD CONTROLS
* Auto-zero with the small sw_fb closed and every other switch open. high_range = 1 also closes
* the large sw_fb, as in a high-range auto-zero, and cancel = 1 turns the guard buffer on.
vpre pre 0 0
vfb fb 0 {vdd}
vfbl fbl 0 {high_range * vdd}
vrange range_flag 0 {high_range}
vref ref 0 0
vchg chg 0 0
vchgh chgh 0 0
vcmp cmp 0 0
varm arm 0 0
vshield_on shield_on 0 {cancel * vdd}

* SENSOR, PIN AND GUARD
* In cancel mode the pin's parasitic is the guard capacitance cg, so csense is the sensor alone
csensor sense 0 {csense}
cguard sense shield {cg}
cload shield 0 {cl}

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it in the AC run.
lbreak sense inn 1g
cbreak inn probe 1
vprobe probe 0 dc 0 ac 1

.control
set num_threads=1
save v(sense) v(inn) v(vcm) v(fb) v(fbl) v(cmp) v(range_flag) v(shield) v(shield_on)
op
let settled = abs(v(sense) - v(vcm))
let fb_level = v(fb) / v(vcm)
let fbl_ok = abs(v(fbl) / v(fb) - v(range_flag)) lt 0.1
let cmp_level = v(cmp)
let shield_ok = (v(shield_on) gt 0.9) * (abs(v(shield) - v(sense)) lt 0.02) + (v(shield_on) lt 0.9) * (v(shield) lt 0.01)

ac dec 40 10 1g
let loop_gain = -v(sense) / v(inn)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase when loop_db=0 fall=1
meas ac low_db find loop_db at=10
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_phase

* FIGURES
* The follower must hold SENSE within 10 mV of VCM at the operating point, or the loop never closed,
* the large sw_fb must be in the state that high_range asks for, and SHIELD must follow SENSE within
* 20 mV in cancel mode and sit at vss otherwise.
let phase_margin_deg = 180 + unity_phase
let dc_gain_db = low_db
if op1.settled < 0.01 & op1.fb_level > 1.5 & op1.cmp_level < 0.1 & op1.fbl_ok & op1.shield_ok
  print phase_margin_deg
  print unity_gain_hz
  print dc_gain_db
else
  echo "stability: the follower did not settle at the operating point, no figures"
end
.endc
.end
