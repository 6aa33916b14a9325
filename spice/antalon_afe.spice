* antalon_afe: the analog front end, leaves only

.subckt antalon_afe vdd vss iref vcm vth sense pre fb fbl ref chg chgh cmp arm trip
xisrc iref sense chg chgh ibias vdd vss antalon_isrc
xota otainp sense otaout ibias cmp vrep vdd vss antalon_ota
xout otaout cmp arm trip vrep vdd vss antalon_comp_out
xsw sense vcm vth otaout otainp pre fb fbl ref vdd vss antalon_sw
xwires sense otaout otainp ibias vss antalon_afe_wires
.ends antalon_afe

* WIRES BETWEEN THE DRAWN CELLS
* Nothing draws this wiring yet, so each net carries an estimate of about 0.1 fF/um of met2 over the
* route that the cells' sizes imply: SENSE about 300 um from the current source past the switches
* to the OTA and the pin, ibias about 250 um, the OTA output and input about 150 um each.
.subckt antalon_afe_wires sense otaout otainp ibias vss
cw_sense sense vss 30f
cw_otaout otaout vss 15f
cw_otainp otainp vss 15f
cw_ibias ibias vss 25f
.ends antalon_afe_wires
