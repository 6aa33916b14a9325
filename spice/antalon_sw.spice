* antalon_sw: transmission gates around the sense node

.subckt antalon_sw sense vcm vth otaout otainp pre fb fbl ref vdd vss

* CONTROL BUFFERS
* each control enters through a local inverter; the second stage restores the true phase
xpre_b pre pre_n vdd vss antalon_sw_inv_wide
xpre_t pre_n pre_p vdd vss antalon_sw_inv_wide
xfb_b fb fb_n vdd vss antalon_sw_inv
xfb_t fb_n fb_p vdd vss antalon_sw_inv
xfbl_b fbl fbl_n vdd vss antalon_sw_inv_wide
xfbl_t fbl_n fbl_p vdd vss antalon_sw_inv_wide
xref_b ref ref_n vdd vss antalon_sw_inv
xref_t ref_n ref_p vdd vss antalon_sw_inv

* SW_PRE
* 30 um lvt pair: 420 Ohm worst at ss_cold over 0.85 V to 1.25 V, under the 500 Ohm budget
xpre_n sense pre_p vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpre_p sense pre_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* SW_FB, SMALL
* 1 um pair: 15 kOhm worst at ss_cold against 20 kOhm, channel charge about 1 fC a device, n and p cancel
xfb_n sense fb_p otaout vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_p sense fb_n otaout vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SW_FB, LARGE
* 15 um pair: 840 Ohm worst at ss_cold against 1 kOhm
xfbl_n sense fbl_p otaout vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58
xfbl_p sense fbl_n otaout vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58

* SW_REF
* drives only the OTA gate, so 1 um gates settle in well under a cycle
xrefc_n otainp ref_n vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefc_p otainp ref_p vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreft_n otainp ref_p vth vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreft_p otainp ref_n vth vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends antalon_sw

.subckt antalon_sw_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends antalon_sw_inv

* drives the 30 um and 15 um gates, about 0.2 pF, in a few ns
.subckt antalon_sw_inv_wide in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends antalon_sw_inv_wide
