* antalon_shield: guard buffer from SENSE to SHIELD and the switched floor capacitor

.subckt antalon_shield sense fbk shield on iref vdd vss

* CONTROL BUFFERS
* on enters through a local inverter; the second stage restores the true phase
xon_b on on_n vdd vss antalon_shield_inv
xon_t on_n on_p vdd vss antalon_shield_inv

* BIAS CORES
* Copies of the current source's core on its IREF gate line, 0.25 uA each, so that ripple rectified
* in the reference diode reaches these copies as it reaches the units, and cancels. The switches are
* standard-Vt pfets, because an lvt pfet of this size leaks about 66 nA at ff_hot with its gate at
* vdd. Their gates at vss leave VSG at the core's drain voltage, 0.98 V to 1.18 V.
xcore_bias vdd iref core_bias vss antalon_shield_core
xcore_shift vdd iref core_shift vss antalon_shield_core
xcut_bias nbias on_n core_bias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcut_shift ncas on_n core_shift vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
* One diode unit and 38 tail units of 0.25 uA: 9.5 uA, of which the cascode shift takes 0.25 uA.
* With the diode branch that is 9.75 uA, so the ratio must hold to about 1% (1/16 units).
xdiode nbias nbias vss antalon_shield_unit
xtail1 tail nbias vss antalon_shield_unit
xtail2 tail nbias vss antalon_shield_unit
xtail3 tail nbias vss antalon_shield_unit
xtail4 tail nbias vss antalon_shield_unit
xtail5 tail nbias vss antalon_shield_unit
xtail6 tail nbias vss antalon_shield_unit
xtail7 tail nbias vss antalon_shield_unit
xtail8 tail nbias vss antalon_shield_unit
xtail9 tail nbias vss antalon_shield_unit
xtail10 tail nbias vss antalon_shield_unit
xtail11 tail nbias vss antalon_shield_unit
xtail12 tail nbias vss antalon_shield_unit
xtail13 tail nbias vss antalon_shield_unit
xtail14 tail nbias vss antalon_shield_unit
xtail15 tail nbias vss antalon_shield_unit
xtail16 tail nbias vss antalon_shield_unit
xtail17 tail nbias vss antalon_shield_unit
xtail18 tail nbias vss antalon_shield_unit
xtail19 tail nbias vss antalon_shield_unit
xtail20 tail nbias vss antalon_shield_unit
xtail21 tail nbias vss antalon_shield_unit
xtail22 tail nbias vss antalon_shield_unit
xtail23 tail nbias vss antalon_shield_unit
xtail24 tail nbias vss antalon_shield_unit
xtail25 tail nbias vss antalon_shield_unit
xtail26 tail nbias vss antalon_shield_unit
xtail27 tail nbias vss antalon_shield_unit
xtail28 tail nbias vss antalon_shield_unit
xtail29 tail nbias vss antalon_shield_unit
xtail30 tail nbias vss antalon_shield_unit
xtail31 tail nbias vss antalon_shield_unit
xtail32 tail nbias vss antalon_shield_unit
xtail33 tail nbias vss antalon_shield_unit
xtail34 tail nbias vss antalon_shield_unit
xtail35 tail nbias vss antalon_shield_unit
xtail36 tail nbias vss antalon_shield_unit
xtail37 tail nbias vss antalon_shield_unit
xtail38 tail nbias vss antalon_shield_unit

* INPUT PAIR
* 4.5 uA in 120 um is 0.0375 uA/um, gm/ID about 23 at ff_hot (nfet_01v8_lvt table, L = 1), so
* 100 uS at ff_hot; four fingers a side for interdigitation
xpair_sense1 sense_drain sense tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpair_sense2 sense_drain sense tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpair_sense3 sense_drain sense tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpair_sense4 sense_drain sense tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpair_fbk1 shield fbk tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpair_fbk2 shield fbk tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpair_fbk3 shield fbk tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpair_fbk4 shield fbk tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* TAIL-REFERENCED CASCODE
* The sense-side drain would otherwise sit at the mirror diode while its source follows SENSE, and
* its output conductance alone costs about 1% of gain in the ramp. The cascode gate rides one
* diode drop above the tail, so that drain follows the source 0.10 V to 0.12 V above it.
* The fbk side needs none, because its gate is its own drain in the follower.
xshift ncas ncas tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcascode mirror ncas sense_drain vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* MIRROR
* lvt, because its diode must leave room for the cascode and the pair under 1.3 V of input at ss_cold
* (VSG 0.74 V there). L = 3 keeps the output conductance at 0.4% of gm with 80 degrees of phase
* margin.
xmirror_diode1 mirror mirror head vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmirror_diode2 mirror mirror head vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmirror_out1 shield mirror head vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmirror_out2 shield mirror head vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* POWER-DOWN
* The mirror's lvt pfets leak tens of nA at ff_hot with no current in the diode, so a standard-Vt
* header cuts their supply when off. On, it drops about 10 mV, common to both sides.
xheader head on_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoff_bias nbias on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_cascode ncas on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_shield shield on_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLOOR CAPACITOR
* 3 x 28 um x 28 um MIM, 4.75 pF at the typical corner. The switch ties the bottom plate to vss,
* so its gate sees the whole supply and a standard-Vt device suffices (70 Ohm to 86 Ohm, under
* 0.5 ns with the MIM). Off, the plate floats, and SENSE sees its junction in series with the MIM
* and no path to DC.
xfloor1 sense plate sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xfloor2 sense plate sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xfloor3 sense plate sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xfloor_switch plate on_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends antalon_shield

* the current source's core, device for device
.subckt antalon_shield_core vdd gate drain vss
xmain_a upper gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_b lower gate upper vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_c source gate lower vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode drain gate source vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends antalon_shield_core

* 16 um2 at 0.25 uA: the spread of a 1/8 unit put some samples over 10 uA of supply
.subckt antalon_shield_unit drain gate vss
xunit drain gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends antalon_shield_unit

* L = 0.5, because a 0.15 um pfet leaks about 30 nA at ff_hot with 1.89 V across it
.subckt antalon_shield_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends antalon_shield_inv
