* shield: guard buffer loop broken at its feedback input, budget figures from a second copy
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice
.include $ROOT/spice/antalon_sw.spice
.include $ROOT/spice/antalon_shield.spice
.include $ROOT/spice/antalon_afe.spice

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
xota otainp sense otaout ibias cmp vrep vdd vss antalon_ota
xout otaout cmp arm trip vrep vdd vss antalon_comp_out
xsw sense vcm vth otaout otainp pre fb fbl ref vdd vss antalon_sw
xshield sense fbk shield shield_on iref vdd vss antalon_shield
xwires sense otaout otainp ibias shield vss antalon_afe_wires

* HELD CONTROLS
* precharge, so sw_pre holds SENSE at VCM; cancel mode on
vpre pre 0 {vdd}
vfb fb 0 0
vfbl fbl 0 0
vref ref 0 0
vchg chg 0 0
vchgh chgh 0 0
vcmp cmp 0 0
varm arm 0 0
vshield_on shield_on 0 {vdd}

* GUARD LOAD
cload shield 0 {cl}

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it in the AC run.
lbreak shield fbk 1g
cbreak fbk probe 1
vprobe probe 0 dc 0 ac 1

* BUDGET COPIES
* Buffers closed as followers give the figures that the broken loop can't. One is on and one off,
* each with its own supply and input ammeters, at 0.9 V; three more sit at 0.85 V, 1.2 V and 1.3 V
* for the ramp's gain and the range. Gain is each copy's own small-signal gain at 10 Hz, because the
* difference of two copies' outputs would carry their offsets. The reference MIM copies the floor
* capacitor on the same input as the buffer that is on, so that the floor's own current can be
* taken off the input current.
* The copies' IREF line is an ideal copy of the front end's, so the AC sources on their inputs
* leave the loop's AC run and each other alone without a second current source.
vcopy_supply vdd_copy 0 {vdd}
eiref_copy iref_copy 0 iref 0 1
von_copy on_copy 0 {vdd}

vcopy_on_meter vdd_copy vdd_on 0
xshield_on sense_on shield_on_copy shield_on_copy on_copy iref_copy vdd_on vss antalon_shield
vsense_on sense_on_source 0 dc 0.9 ac 1
rsense_on sense_on_source sense_on_pin 1k
vinput_on_meter sense_on_pin sense_on 0
xfloor_reference1 sense_on_pin floor_reference sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xfloor_reference2 sense_on_pin floor_reference sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xfloor_reference3 sense_on_pin floor_reference sky130_fd_pr__cap_mim_m3_1 w=28 l=28
vfloor_meter floor_reference 0 0
cload_on shield_on_copy 0 {cl}

vcopy_off_meter vdd_copy vdd_off 0
xshield_off sense_off shield_off_copy shield_off_copy 0 iref_copy vdd_off vss antalon_shield
vsense_off sense_off_source 0 dc 0.9 ac 1
rsense_off sense_off_source sense_off_pin 1k
vinput_off_meter sense_off_pin sense_off 0
cload_off shield_off_copy 0 {cl}
* The floor plate can be left at about 0.4 V to 0.65 V when SHIELD is pulled down after CANCEL
* falls. It starts at the top of that range, where it leaks most.
.ic v(xshield_off.plate)=0.65

xshield_low sense_low shield_low shield_low on_copy iref_copy vdd_copy vss antalon_shield
vsense_low sense_low_source 0 dc 0.85 ac 1
rsense_low sense_low_source sense_low_pin 1k
vinput_low_meter sense_low_pin sense_low 0
cload_low shield_low 0 {cl}

xshield_top sense_top shield_top shield_top on_copy iref_copy vdd_copy vss antalon_shield
vsense_top sense_top_source 0 dc 1.2 ac 1
rsense_top sense_top_source sense_top 1k
cload_top shield_top 0 {cl}

xshield_high sense_high shield_high shield_high on_copy iref_copy vdd_copy vss antalon_shield
vsense_high sense_high_source 0 dc 1.3 ac 1
rsense_high sense_high_source sense_high_pin 1k
vinput_high_meter sense_high_pin sense_high 0
cload_high shield_high 0 {cl}

* PAIR CURRENT
* A copy steered wholly to its SENSE side, with SHIELD held 0.15 V below its input, sources the
* pair's whole current into SHIELD, which is the most it can slew with.
xshield_pair sense_pair fbk_pair shield_pair on_copy iref_copy vdd_copy vss antalon_shield
vsense_pair sense_pair 0 1.2
vfbk_pair fbk_pair 0 0.9
vshield_pair shield_pair 0 1.05

.control
set num_threads=1
* Every follower in the deck defeats a direct Newton solve of the operating point, so each analysis
* goes straight to gmin stepping. Each AC run also keeps its operating point, as the plot before its
* own.
option noopiter keepopinfo
save v(sense) v(shield) v(fbk) v(vcm) v(shield_on) v(sense_on) v(shield_on_copy) v(sense_off)
+ v(shield_off_copy) v(sense_low) v(shield_low) v(sense_top) v(shield_top) v(sense_high) v(shield_high)
+ i(vcopy_on_meter) i(vcopy_off_meter) i(vinput_on_meter) i(vinput_off_meter) i(vfloor_meter)
+ i(vinput_low_meter) i(vinput_high_meter) i(vshield_pair)

* Each figure is kept in a variable as soon as its analysis ends, because ngspice numbers the plots.

* BROKEN LOOP AND INPUT CAPACITANCE
* The input capacitance is read at 10 kHz, far inside the follower's bandwidth, so the gate sees
* SHIELD follow.
ac dec 40 10 1g

* OPERATING POINT
* read from the AC run's own operating point
setplot previous
let loop_closed = (abs(v(shield) - v(sense)) lt 0.02) * (abs(v(sense) - 0.9) lt 0.01) * (v(shield_on) gt 1.5)
let copies_closed = (abs(v(shield_on_copy) - v(sense_on)) lt 0.02) * (abs(v(shield_high) - v(sense_high)) lt 0.02)
let copy_off = v(shield_off_copy) lt 0.01
let supply_on_ua = 1e6 * i(vcopy_on_meter)
let supply_off_na = 1e9 * i(vcopy_off_meter)
let pair_ua = 1e6 * i(vshield_pair)
* leakage at the ends of the input range
let leak_on_pa = 1e12 * vecmax(abs(i(vinput_low_meter)) + abs(i(vinput_high_meter)))
let load_cap = @cload[capacitance]
set loop_closed = "$&loop_closed"
set copies_closed = "$&copies_closed"
set copy_off = "$&copy_off"
set supply_on_ua = "$&supply_on_ua"
set supply_off_na = "$&supply_off_na"
set pair_ua = "$&pair_ua"
set leak_on_pa = "$&leak_on_pa"
set load_cap = "$&load_cap"
setplot next

let loop_gain = -v(shield) / v(fbk)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let inverse_imag = imag(1 / loop_gain)
let cap_on = imag(i(vinput_on_meter) - i(vfloor_meter)) / (2 * pi * frequency * mag(v(sense_on)))
let cap_floor = imag(i(vfloor_meter)) / (2 * pi * frequency * mag(v(sense_on)))
let cap_off = imag(i(vinput_off_meter)) / (2 * pi * frequency * mag(v(sense_off)))
let gain_090 = real(v(shield_on_copy) / v(sense_on))
let gain_120 = real(v(shield_top) / v(sense_top))
let gain_085 = real(v(shield_low) / v(sense_low))
let gain_130 = real(v(shield_high) / v(sense_high))
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase when loop_db=0 fall=1
meas ac low_db find loop_db at=10
meas ac inverse_100k find inverse_imag at=100e3
meas ac input_cap_on find cap_on at=10e3
meas ac input_cap_off find cap_off at=10e3
meas ac floor_cap find cap_floor at=10e3
meas ac low_gain_090 find gain_090 at=10
meas ac low_gain_120 find gain_120 at=10
meas ac low_gain_085 find gain_085 at=10
meas ac low_gain_130 find gain_130 at=10
let phase_margin_deg = 180 + unity_phase
let input_cap_on_pf = 1e12 * input_cap_on
let input_cap_off_pf = 1e12 * input_cap_off
let floor_cap_pf = 1e12 * floor_cap
let gain_ramp = low_gain_090
if low_gain_120 < gain_ramp
  let gain_ramp = low_gain_120
end
let gain_range = low_gain_085
if low_gain_130 < gain_range
  let gain_range = low_gain_130
end
set gain_ramp = "$&gain_ramp"
set gain_range = "$&gain_range"
set phase_margin_deg = "$&phase_margin_deg"
set unity_gain_hz = "$&unity_gain_hz"
set dc_gain_db = "$&low_db"
set inverse_100k = "$&inverse_100k"
set input_cap_on_pf = "$&input_cap_on_pf"
set input_cap_off_pf = "$&input_cap_off_pf"
set floor_cap_pf = "$&floor_cap_pf"

* GM
* Below the second pole the imaginary part of the inverse loop gain is omega C / gm. A second run
* with 10 pF more guard load gives gm from the difference, free of the output's own capacitance.
let wider_cap = $load_cap + 10e-12
alter cload = $&wider_cap
* The copies that are on are switched off for this run, which reads only the front end, because
* their followers cost its operating point many gmin steps.
alter von_copy dc=0
ac lin 1 100e3 100e3
let inverse_wider = imag(v(fbk) / (-v(shield)))
let gm_us = 1e6 * 2 * pi * 100e3 * 10e-12 / (inverse_wider - $inverse_100k)
let output_cap_pf = 1e12 * (gm_us * 1e-6 * $inverse_100k / (2 * pi * 100e3) - $load_cap)
set gm_us = "$&gm_us"
set output_cap_pf = "$&output_cap_pf"

* LEAKAGE
* The MIM blocks DC, so the off copy's leakage into SENSE is the plate's discharge seen through it,
* averaged once the input has settled. The front end is switched off as well, which leaves this
* run's operating point little to solve. The run uses Gear, because with the front end on
* trapezoidal steps took thousands of iterations at some corners.
alter vvdd dc=0
alter iiref dc=0
alter vvcm dc=0
alter vvth dc=0
alter vpre dc=0
alter vshield_on dc=0
option method=gear
tran 1u 3u 0 1u
meas tran off_input_current avg i(vinput_off_meter) from=1u to=3u
let leak_off_pa = 1e12 * abs(off_input_current)
set leak_off_pa = "$&leak_off_pa"

* FIGURES
* The loop must have closed at the operating point (SENSE held at VCM, SHIELD within 20 mV of it),
* the copies that are on must follow, and the one that is off must hold SHIELD at vss.
if $loop_closed * $copies_closed * $copy_off gt 0
  echo "phase_margin_deg = $phase_margin_deg"
  echo "unity_gain_hz = $unity_gain_hz"
  echo "dc_gain_db = $dc_gain_db"
  echo "gm_us = $gm_us"
  echo "output_cap_pf = $output_cap_pf"
  echo "supply_on_ua = $supply_on_ua"
  echo "supply_off_na = $supply_off_na"
  echo "pair_ua = $pair_ua"
  echo "input_cap_on_pf = $input_cap_on_pf"
  echo "input_cap_off_pf = $input_cap_off_pf"
  echo "floor_cap_pf = $floor_cap_pf"
  echo "gain_ramp = $gain_ramp"
  echo "gain_range = $gain_range"
  echo "leak_on_pa = $leak_on_pa"
  echo "leak_off_pa = $leak_off_pa"
else
  echo "shield: the buffer did not follow SENSE at the operating point, or did not switch off, no figures"
end
.endc
.end
