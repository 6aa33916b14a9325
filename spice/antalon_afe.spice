* antalon_afe: the analog front end, leaves only

.subckt antalon_afe vdd vss iref vcm vth sense shield pre fb fbl ref chg chgh cmp arm shield_on trip
xisrc iref sense chg chgh ibias vdd vss antalon_isrc
xota otainp sense otaout ibias cmp vrep vdd vss antalon_ota
xout otaout cmp arm trip vrep vdd vss antalon_comp_out
xsw sense vcm vth otaout otainp pre fb fbl ref vdd vss antalon_sw
xshield sense shield shield shield_on iref vdd vss antalon_shield
xwires sense otaout otainp ibias shield vss antalon_afe_wires
.ends antalon_afe

* WIRES BETWEEN THE DRAWN CELLS
* Nothing draws this wiring yet, so each net carries an estimate of about 0.1 fF/um of met2 over the
* route that the cells' sizes imply: SENSE about 400 um from the current source past the switches
* and the guard buffer to the OTA and the pin, ibias about 250 um, the OTA output and input about
* 150 um each, SHIELD about 300 um from the guard buffer to the pin.
.subckt antalon_afe_wires sense otaout otainp ibias shield vss
cw_sense sense vss 40f
cw_otaout otaout vss 15f
cw_otainp otainp vss 15f
cw_ibias ibias vss 25f
cw_shield shield vss 30f
.ends antalon_afe_wires
