* antalon_logic_cosim: the logic's RTL under d_cosim, with bridges to the analog pins
.include $ROOT/build/antalon_logic_drivers.spice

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
+ [pre_cell fb_cell fbl_cell ref_cell chg_cell chgh_cell cmp_cell arm_cell shield_on_cell
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 done ovf]
+ antalon_logic_out
.model antalon_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* CONTROL DRIVERS
* The analog controls leave through the kit's buf_2, the flow's port buffer, on the macro's own
* supply, so that the switch gates see its ripple.
xpre pre_cell vss vss vdd vdd pre sky130_fd_sc_hd__buf_2
xfb fb_cell vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
xfbl fbl_cell vss vss vdd vdd fbl sky130_fd_sc_hd__buf_2
xref ref_cell vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
xchg chg_cell vss vss vdd vdd chg sky130_fd_sc_hd__buf_2
xchgh chgh_cell vss vss vdd vdd chgh sky130_fd_sc_hd__buf_2
xcmp cmp_cell vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xarm arm_cell vss vss vdd vdd arm sky130_fd_sc_hd__buf_2
xshield_on shield_on_cell vss vss vdd vdd shield_on sky130_fd_sc_hd__buf_2

* CELL INPUT LOADS
* every pin reaches one or two cell inputs in the synthesised netlist, CLK a single clock buffer
cclk clk 0 5f
crst_n rst_n 0 5f
cstart start 0 5f
crange range 0 5f
ccancel cancel 0 5f
ctrip trip 0 5f
.ends antalon_logic_cosim
