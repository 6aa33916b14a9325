* ota_follower: loop gain of the OTA alone as a unity-gain follower into 5 pF
.include $ROOT/spice/antalon_ota.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* BENCH SOURCES
* bias current from a high-impedance source, VCM through 1 kOhm with 10 pF at the pin
iibias vdd ibias 1u
ribias ibias 0 100meg
cibias ibias 0 1p
vvcm vcm_source 0 0.9
rvcm vcm_source inp 1k
cvcm inp 0 10p
vvrep vrep_source 0 1.1
rvrep vrep_source vrep 1k
vcmp cmp_source 0 0
rcmp cmp_source cmp 100

* DEVICE UNDER TEST
xota inp inn out ibias cmp vrep vdd vss antalon_ota

* SWITCH AND PIN
* a 13 um high-resistance poly stands for the small sw_fb, about 15 kOhm at tt
xswitch out sense vss sky130_fd_pr__res_high_po_0p35 l=13
csense sense 0 5p

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it in the AC run.
lbreak sense inn 1g
cbreak inn probe 1
vprobe probe 0 dc 0 ac 1

.control
set num_threads=1
save v(sense) v(inn) v(inp) v(out)
op
let settled = abs(v(sense) - v(inp))

ac dec 40 10 1g
let loop_gain = -v(sense) / v(inn)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase when loop_db=0 fall=1
meas ac low_db find loop_db at=10

* FIGURES
* SENSE must sit within 10 mV of the input at the operating point, or the loop never closed.
let phase_margin_deg = 180 + unity_phase
let dc_gain_db = low_db
if op1.settled < 0.01
  print phase_margin_deg
  print unity_gain_hz
  print dc_gain_db
else
  echo "ota_follower: the follower did not settle at the operating point, no figures"
end
.endc
.end
