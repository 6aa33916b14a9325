* antalon_isrc: charge current units and OTA bias mirrored from IREF

.subckt antalon_isrc iref out chg chgh ibias vdd vss

* CONTROL BUFFERS
* each control enters through a local inverter; high_p is the AND of chg and chgh
xchg_in chg chg_n vdd vss antalon_isrc_inv
xchg_out chg_n chg_p vdd vss antalon_isrc_inv
xchgh_in chgh chgh_n vdd vss antalon_isrc_inv
xhigh_nor chg_n chgh_n high_p vdd vss antalon_isrc_nor
xhigh_out high_p high_n vdd vss antalon_isrc_inv

* REFERENCE DIODE
* IREF sinks 1 uA through four cores, diode-connected at the cascode drain. Main and cascode gates
* share this one line, so there is no separate cascode bias leg and no zero-current state. The line
* gets no decoupling capacitor, because the cores' own gate capacitance to vdd far outweighs the
* pin's capacitance to ground.
xref1 vdd iref iref vss antalon_isrc_core
xref2 vdd iref iref vss antalon_isrc_core
xref3 vdd iref iref vss antalon_isrc_core
xref4 vdd iref iref vss antalon_isrc_core

* OTA BIAS
xbias1 vdd iref ibias vss antalon_isrc_core
xbias2 vdd iref ibias vss antalon_isrc_core
xbias3 vdd iref ibias vss antalon_isrc_core
xbias4 vdd iref ibias vss antalon_isrc_core

* CHARGE UNITS
* xcentre is the low-range unit and sits at the centre of the array
xouter1 vdd iref out high_n high_p vss antalon_isrc_unit
xouter2 vdd iref out high_n high_p vss antalon_isrc_unit
xouter3 vdd iref out high_n high_p vss antalon_isrc_unit
xouter4 vdd iref out high_n high_p vss antalon_isrc_unit
xcentre vdd iref out chg_n chg_p vss antalon_isrc_unit
xouter5 vdd iref out high_n high_p vss antalon_isrc_unit
xouter6 vdd iref out high_n high_p vss antalon_isrc_unit
xouter7 vdd iref out high_n high_p vss antalon_isrc_unit

* DUMMIES
xdummy1 vdd vdd vdd vss antalon_isrc_core
xdummy2 vdd vdd vdd vss antalon_isrc_core
xdummy3 vdd vdd vdd vss antalon_isrc_core
xdummy4 vdd vdd vdd vss antalon_isrc_core

.ends antalon_isrc

.subckt antalon_isrc_core vdd gate drain vss
* three 4/20 in series, 240 um2: gm/ID about 6.5 at ss_cold (pfet_01v8 table, L = 8 at the same W/L)
* gives 0.25% a unit at 5.856 mV um
xmain_a upper gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_b lower gate upper vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_c source gate lower vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/1 in weak inversion, gm/ID about 20 (table, L = 1): its VSG sits 0.29 V to 0.39 V under the main
* stack's, and that difference is the main stack's VSD
xcascode drain gate source vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends antalon_isrc_core

.subckt antalon_isrc_unit vdd gate out select_out select_dump vss
xcore vdd gate common vss antalon_isrc_core
* lvt, so that it conducts with SENSE at 0.9 V at ss_cold
xout out select_out common vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Standard Vt into vss on purpose: its own VSG parks the common node at 0.98 V to 1.17 V, inside the
* ramp. The cascode stays saturated while dumping, and the switch to SENSE moves only a small charge
* that is the same in every conversion, which the empty-pin subtraction removes.
xdump vss select_dump common vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends antalon_isrc_unit

.subckt antalon_isrc_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends antalon_isrc_inv

.subckt antalon_isrc_nor a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa series a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out b series vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends antalon_isrc_nor
