* antalon_logic_cosim: the logic's RTL under d_cosim, with bridges to the analog pins

.subckt antalon_logic_cosim clk rst_n start range cancel trip pre fb fbl ref chg chgh cmp arm shield_on
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 done ovf vdd vss

* INPUT BRIDGES
* a single threshold at vdd/2, so the latch output is read where the crossing time is defined
ain [clk rst_n start range cancel trip] [d_clk d_rst_n d_start d_range d_cancel d_trip] antalon_logic_in
.model antalon_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n

* LOGIC
* ivlng takes the bits of a vector port MSB first
alogic [d_trip d_cancel d_range d_start d_rst_n d_clk]
+ [d_ovf d_done d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0 d_shield_on d_arm d_cmp d_chgh d_chg d_ref d_fbl d_fb d_pre]
+ antalon_logic_rtl
.model antalon_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/antalon_logic_cosim.vvp"]

* OUTPUT BRIDGES
aout [d_pre d_fb d_fbl d_ref d_chg d_chgh d_cmp d_arm d_shield_on
+ d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7 d_count8 d_count9 d_count10 d_count11
+ d_done d_ovf]
+ [pre fb fbl ref chg chgh cmp arm shield_on
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 done ovf]
+ antalon_logic_out
.model antalon_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* CELL INPUT LOADS
* every pin reaches one or two cell inputs in the synthesised netlist, CLK a single clock buffer
cclk clk 0 5f
crst_n rst_n 0 5f
cstart start 0 5f
crange range 0 5f
ccancel cancel 0 5f
ctrip trip 0 5f
.ends antalon_logic_cosim
