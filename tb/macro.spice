* macro: the front end and the logic joined as on the chip
.include $ROOT/spice/antalon_isrc.spice
.include $ROOT/spice/antalon_ota.spice
.include $ROOT/spice/antalon_comp_out.spice
.include $ROOT/spice/antalon_sw.spice
.include $ROOT/spice/antalon_shield.spice
.include $ROOT/spice/antalon_afe.spice
.include $ROOT/spice/antalon_logic_cosim.spice

xafe vdd 0 iref vcm vth sense shield pre fb fbl ref chg chgh cmp arm shield_on trip antalon_afe
xlogic clk rst_n start range cancel trip pre fb fbl ref chg chgh cmp arm shield_on
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 done ovf vdd 0
+ antalon_logic_cosim
