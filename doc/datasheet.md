# Antalon capacitance-to-digital converter

Antalon is a capacitance-to-digital converter macro on SKY130 for a microcontroller at 1.8 V. It
reads one off-chip capacitive sensor (humidity, level or touch) as a 12-bit count of a 4 MHz clock,
on two ranges selected by a pin, and keeps its reading while the CPU core beside it switches on the
same supply.

A constant current charges the sensor from VCM (0.9 V) to VTH (1.2 V), and the counter times the
charge, so C = I t / 0.3 V with I = 0.25 uA on the low range and 2 uA on the high range. Before each
charge the comparator is wired as a unity-gain follower onto the sensor, so the sensor stores the
comparator's offset and the offset drops out of the 0.3 V step (sensor-compensated auto-zero).

```
 IREF --> +--------------+ ibias +-------------+  out  +------------------+  trip
          | antalon_isrc |------>| antalon_ota |------>| antalon_comp_out |-------+
 RANGE -->| 8 x 0.25 uA  |       | inp     inn |  vrep | gated inverter,  |       |
          +------+-------+       +--^------^---+<------| latch, replica   |       |
                 | out              |      |           +--------^---------+       |
                 |          +-------+--+   |    sw_fb           | cmp, arm        v
 VCM, VTH ------------------>  sw_ref  |   +----<---- out       |       +---------------+
                 |          +----------+   |                    +-------| antalon_logic |<- CLK, RST_N,
 VCM --- sw_pre -+-------------------------+---- SENSE (pin)            | sequencer,    |   START, RANGE
                                                 sensor + 5 pF          | counter       |-> COUNT[11:0],
          antalon_sw holds sw_pre, sw_fb and sw_ref                     +---------------+   DONE, OVF
```

## Pins

| Pin | Direction | Level | Requirement on the system |
|---|---|---|---|
| VDD, VSS | supply | 1.71 V to 1.89 V | may carry the CPU core's ripple (100 mV peak to peak at 13 MHz was applied) |
| IREF | input | 1 uA, sunk by the system | the pin sits at 0.264 V at ss_cold, 0.429 V at tt and 0.591 V at ff_hot, so the sink must hold its current down to 0.26 V |
| VCM | input | 0.9 V | source impedance up to 1 kOhm with 10 pF at the pin |
| VTH | input | 1.2 V | source impedance up to 1 kOhm with 10 pF at the pin |
| SENSE | analog | 0.9 V to 1.25 V | sensor to ground; 5 pF of pin parasitic is assumed |
| CLK | input | 4 MHz | 1.8 V swing |
| RST_N | input | active low | asynchronous assert, synchronous release |
| SHIELD | analog output | follows SENSE, 0.85 V to 1.3 V | guard of 10 pF to 33 pF to ground and up to 50 pF to SENSE in cancel mode; held at VSS when CANCEL = 0 |
| START | input | level | a rising edge starts a conversion and is ignored while one runs; after reset START must be seen low first |
| RANGE | input | 0 low, 1 high | must be valid when START rises and held for 4 clock periods, because the sequencer samples it 2 to 3 periods after START |
| CANCEL | input | 0 off, 1 on | parasitic-cancel mode, timed as RANGE (see Parasitic-cancel mode) |
| COUNT[11:0] | output | | the charge time in clock periods, held until the next START |
| DONE | output | | rises when COUNT is valid |
| OVF | output | | set with COUNT = 4095 when no valid trip came |

## Operation

A conversion runs through four phases, each started on a rising clock edge by the sequencer.

1. Precharge. sw_pre ties SENSE to VCM.
2. Auto-zero. The OTA drives SENSE through sw_fb as a unity-gain follower of VCM, so SENSE settles to
   VCM plus the OTA's offset.
3. Charge. sw_fb opens on the rising clock edge that starts the following gap, half a period before
   the charge. On the falling clock edge in the middle of that gap, the OTA's reference input moves
   to VTH and the charge current is steered into SENSE. The OTA is now an open-loop comparator, clamped near the output stage's threshold, and trips
   when SENSE reaches VTH plus the same offset.
4. Done. The latch sets, the synchroniser carries the trip into the clock domain, the counter stops
   and DONE rises. The current returns to its dump.

| Phase | Low range (cycles) | High range (cycles) |
|---|---|---|
| START synchroniser | about 3 | about 3 |
| Precharge | 16 | 192 |
| Gap | 1 | 1 |
| Auto-zero | 64 (small sw_fb) | 512 (both sw_fb, the large one opens on the last cycle) |
| Gap | 1 (the charge starts at its middle) | 1 |
| Charge | COUNT | COUNT |
| Synchroniser to DONE | 2.5 | 2.5 |

The count is the number of clock periods from the falling edge that starts the charge to the latch's
trip, less the synchroniser's latency, rounded down, because the trip is sampled on the falling edges.
It lies up to one period short of the latch's decision, which centres it on SENSE's own crossing. The latch is armed one period
after the charge starts, and a trip already present at arming ends the conversion with OVF (no
IREF, or a conversion started before the bias settled). A sensor that never trips gives OVF after
4095 periods.

## Using the converter

Wait for the bias to settle after VDD and IREF are applied before the first conversion (see Power-up).
Then for each reading, set RANGE, raise START and wait for DONE. Read COUNT and OVF, and lower START
before the next conversion.

The accurate spans are 5 pF (the empty pin) to 255 pF on the low range and 100 pF to 4 nF on the high
range, pin included. Past them the counter runs on to 4095 counts (about 850 pF and 6.8 nF), with
reduced accuracy because precharge and auto-zero no longer settle.

### Calibration

Every fixed charge and fixed time (the pin parasitic, the steering kick, the comparator's delay at a
given slope, the synchroniser) is removed by subtracting the empty-pin count, and every gain error
(current, leakage, residual offset) by a one-point gain trim.

The kick at the charge start steps SENSE by 2.0 mV to 2.9 mV on the empty pin of the low range
(2.5 mV at tt with no mismatch), over and above the residual offset, which is read before it. On
the high range the kick settles over several microseconds, while the empty pin's charge lasts
0.83 us, so the empty pin sees 38 fC to 56 fC of a kick of 140 fC to 150 fC. After the empty pin is
subtracted, 100 pF then reads 0.31% to 0.33% low and 220 pF 0.14% to 0.16% low, which a trim
removes only at the reference's own size (`make kick-tail`, extracted core). These figures come from
the record made on the front end before the guard buffer joined it, with 0.54 pF of the macro's own
capacitance on SENSE. The record's deck does not run on this revision, on which the model's
high-range empty pin crosses 0.87 us after the charge start at tt (`make model-transfer`).

1. With no sensor attached, convert and keep the empty-pin count N0 of each range. In the normal
   mode, repeat it after each power-up and after each fall of CANCEL (see Parasitic-cancel mode).
2. With a reference capacitor Cref attached, convert and keep its count Nref.
3. Each later reading is C = Cref (N - N0) / (Nref - N0).

A low-range trim can be carried to the high range by scaling it by the current ratio of 8: with the
low range's N0 and Nref, a high-range reading is C = 8 Cref (N - N0,high) / (Nref - N0). The current
ratio lies within 2% of 8, so a carried trim is good to about 2% plus the counts' quantisation.

## Power-up

After VDD ramps up with IREF applied, IREF and the OTA bias settle within 1 mV in 18.3 us at
ss_cold, 20.5 us at tt and 21.9 us at ff_hot, counted from the end of a 10 us supply ramp (`make
powerup`, extracted core with the guard buffer's schematic, `doc/runs/powerup.md`). These figures
are for the record's ideal 1 uA current source on IREF. A real sink, whose current falls away as
its voltage nears 0 V, settles later; the record does not run one. The guard buffer's two bias
cores on the IREF line add about 3 us. Wait at least 22 us before the first conversion. A
conversion started earlier can end with OVF.

## Conversion time

The charge lasts t = C_total 0.3 V / I plus the comparator's delay, where C_total is the sensor, the
5 pF pin and about 0.78 pF (low range) or 0.87 pF (high range) of the macro's own capacitance on
SENSE (its mean over the ramp as the charge deck of the model bench reads it with CANCEL = 0:
783 fF and 870 fF at tt, 787 fF and 873 fF at ss_cold, 791 fF and 876 fF at ff_hot, `signoff sim
signoff/antalon.toml model` at each corner on this revision, extracted core). A whole conversion,
from START's rise to DONE, adds the synchroniser and the fixed phases: about 21.8 us on the low
range and 177.8 us on the high range. The counts and charge times below come from the model with
block parameters of the extracted core at tt (`make model-transfer`, `doc/runs/model-transfer.md`). The whole conversion adds the fixed phases to them.

| Range | Sensor | COUNT | Charge (us) | START to DONE (us) |
|---|---|---|---|---|
| low | empty pin | 27 | 6.9 | 29 |
| low | 10 pF | 75 | 18.9 | 41 |
| low | 100 pF | 506 | 126.6 | 148 |
| low | 250 pF | 1223 | 306.0 | 328 |
| high | empty pin | 3 | 0.9 | 179 |
| high | 100 pF | 63 | 15.9 | 194 |
| high | 1 nF | 601 | 150.5 | 328 |
| high | 3.3 nF | 1976 | 494.2 | 672 |
| high | 4 nF | 2395 | 598.8 | 777 |

The model counts the fixed charge at the charge start as delivered at once, so it reads short for a
charge that ends before that charge has settled (the high-range empty pin, see the model note). A
22 pF sensor on the low range, with SENSE left at VTH by a previous conversion, crossed 33.27 us
after the charge start in the transistor conversion of the model bench at tt, against 33.28 us in
the model (`signoff sim signoff/antalon.toml model --corner tt` on this revision, extracted core,
controls generated from the logic's RTL), which is plotted below. With the logic under d_cosim,
22 pF on the low range with the sensor starting at VCM crossed 33.29 us after the charge start at
tt and gave COUNT 133 at tt, ss_cold and ff_hot (`make slow-ramps`, extracted core,
`doc/runs/slow-ramps.md`), about 55 us from START to DONE at tt.

![22 pF conversion: SENSE, the OTA output and TRIP](plots/conversion_22pf.png)

![Transfer curve and ratio error](plots/transfer.png)

## Parasitic-cancel mode

With CANCEL = 1 the guard buffer antalon_shield drives SHIELD as a copy of SENSE through every phase
of a conversion. Route a guard on SHIELD: a shield trace beside the sensor's trace, a cable screen,
or a ring around the sensor pad. The parasitic Cg between SENSE and the guard then sees almost no
change of voltage and carries almost no charge, so it drops out of the count together with its drift.
In this mode a 4.75 pF MIM floor capacitor is switched from SENSE to VSS, so that the follower and
the empty pin see about the load of the normal mode (the 5 pF pin), but a stable on-chip one. With
CANCEL = 0 the buffer draws under 0.1 nA, the floor is open and SHIELD is held at VSS, so a guard
counts as a capacitance to ground. The open floor's bottom plate then floats, and the capacitance
that the floor adds to SENSE depends on where the plate was left, so a count of the normal mode
depends on the plate's history: after power-up and after CANCEL falls it can differ from the same
count made with the plate left elsewhere. Repeat the empty-pin reading after power-up and after each
fall of CANCEL.

| Guard | Requirement |
|---|---|
| Guard to ground (C_L) | 10 pF to 33 pF |
| Guard to SENSE (Cg) | up to 50 pF |
| SHIELD range | 0.85 V to 1.3 V |

CANCEL is timed as RANGE. The buffer follows the synchronised CANCEL between conversions and holds
its state through each, and the first conversion after any change of CANCEL (also after a reset
with CANCEL high) takes the 192-cycle precharge on either range, so that SHIELD has slewed to VCM
before auto-zero.

What remains of Cg is the buffer's lag C_L S / gm at the ramp's slope S and its gain error (1 - A).
Both grow as the sensor shrinks relative to the guard. The table gives the residual as a share of Cg.

| Figure | Condition | Limit | Figure | Worst at |
|---|---|---|---|---|
| Residual of the guard, low range | 10 pF and 22 pF, Cg = 5 pF and 50 pF, C_L = 33 pF | at most 5% of Cg | 2.34% | ff_hot |
| Residual of the guard, high range | 220 pF, Cg = 50 pF, C_L = 33 pF | at most 5% of Cg | 1.34% | ff_hot |
| Ratio error in cancel mode | 22 pF over 10 pF, Cg = 5 pF, empty pin subtracted | at most 1.5% | 0.727% | ff_hot |
| First conversion after a change of CANCEL | empty pin and 22 pF after CANCEL rises, 22 pF after it falls and after it falls and rises again, Cg = 50 pF, crossing against the following conversion with CANCEL held | at most 0.1 period | 0.080 period (one 20 ns step of the bench; SENSE's own crossings 0.029 period) | ff_hot, after CANCEL falls |
| Crossing shift under supply ripple | 22 pF, Cg = 50 pF, four phases | at most 1% | 0.162% | ss_cold |
| Follower phase margin | empty pin, Cg 0 to 50 pF, C_L 10 pF and 33 pF | at least 60 degrees | 66.0 degrees | ss_cold |
| Guard buffer phase margin | C_L 10 pF, 30 samples at each corner; and 33 pF | at least 60 degrees | 81.8 degrees | ff_hot |
| Supply power | 220 pF high-range conversion, C_L = 33 pF | at most 75 uW | 65.4 uW (47.7 uW with CANCEL = 0) | tt |
| Model against transistors | 22 pF, Cg = 50 pF | within 1% | 0.097% | ff_hot |

The row on the first conversion after a change of CANCEL compares it with the conversion that
follows it with CANCEL held, which finds the floor's plate where the first one left it. Against the
same conversion made before CANCEL rose, the first normal conversions after CANCEL falls fail the
0.1 period limit.

The figures come from the sign-off run `signoff run signoff/antalon.toml` in the clean-clone CI run
of this revision (extracted core, the guard buffer as its schematic). The conversions of this table
run from controls generated from a run of the logic's RTL, without the clock, with steps of up to
20 ns (see the CI time note for the scatter that leaves). Over eight ripple phases in
`make cancel-sweep` the crossing shifted by at most 0.167% with a 50 pF guard and 0.172% with
5 pF (extracted core, three corners). At tt the shield bench gives
the buffer 118.8 uS of gm, a gain of 0.9956 over the ramp, 9.7 uA when on and 0.02 nA when off (with 11.9 pA into SENSE at ff_hot from the floor's plate
after CANCEL falls, over the 10 pA budget and listed in `signoff/pending`), and
0.13 pF (on) and 0.40 pF (off) on SENSE; SHIELD slews from VSS to VCM into 83 pF in 13 us and takes
0.7 mV of the 13 MHz ripple (`doc/antalon_shield.rst`, `make shield-transient`).


The buffer's lag reads as a term in one over the sensor, which neither the empty-pin subtraction
nor a two-point trim removes. The ratio error of cancel mode, empty pin subtracted and before any
trim, was measured per guard, range and corner with C_L = 33 pF (cancel_low and cancel_high of
`signoff/antalon.toml`, `signoff sim` of this revision on the extracted core with the guard buffer's
schematic, the clean-clone CI run of this revision):

| Ratio | Cg | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 22 pF over 10 pF, low range | 5 pF | 0.60% | 0.40% | 0.73% |
| 22 pF over 10 pF, low range | 50 pF | 5.83% | 4.47% | 7.28% |
| 220 pF over 100 pF, high range | 50 pF | 3.57% | 3.51% | 4.05% |

The rows at Cg = 50 pF (cancel_ratio_error_large and cancel_ratio_error_large_high, at most 1.5%)
are not met and stay in `signoff/pending`. On the high range SHIELD also slews at the empty pin,
which crosses at about 2 us with Cg = 50 pF against 0.87 us in the normal mode (the model at tt,
see the model note and `make model-transfer`).

Calibrate in cancel mode with the empty pin and two reference capacitors: fit
t = alpha (C + C0) + beta / (C + C0) through the three readings and read C from the quadratic
(`guard_fit` in `python/antalon/model.py`). In the model with each corner's block parameters
(`make cancel-calibration`, `doc/runs/cancel-calibration.md`) this leaves at most 0.135% from
10 pF to 250 pF on the low range (references at the empty pin, 10 pF and 100 pF) and 0.148% from
100 pF to 4 nF on the high range (the empty pin, 220 pF and 1 nF) with Cg = 50 pF, against 12.5%
and 6.2% for the empty pin with a one-point trim and 0.54% for a fit of a + b t + c / t. A
calibration holds at its own temperature and corner only: carried from tt to ss_cold or ff_hot it
errs by up to 6%, mostly because the floor capacitor follows the process, and by up to 1.0% from
the buffer's lag alone.

## Electrical characteristics

VDD = 1.71 V to 1.89 V, -40 C to 85 C, IREF = 1 uA, VCM = 0.9 V and VTH = 1.2 V through 1 kOhm,
5 pF pin parasitic, CLK 4 MHz. Every figure is the worst over the corners tt (tt, 1.8 V, 27 C),
ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff, 1.89 V, 85 C) and over the values and mismatch samples
that its row sweeps, unless the Corner column names fewer. The figures come from the sign-off run
`signoff run signoff/antalon.toml` in the clean-clone CI run of this revision, on the netlists that
Magic extracts from the drawn antalon_ota, antalon_isrc and antalon_sw with the estimated wiring
between them, the schematics of antalon_comp_out and antalon_shield (CANCEL = 0), and the logic under d_cosim
behind the kit's buf_2 drivers. Model figures come
from the model with parameters from block simulations of that extracted core at the same corner.

| Characteristic | Condition | Limit | Figure | Corner | Source |
|---|---|---|---|---|---|
| Count against crossing time, low range | empty pin, 10 pF, 22 pF | at most 1 period | 0.938 periods | ff_hot | extracted core |
| Count against crossing time, high range | empty pin, 100 pF, 220 pF | at most 1 period | 0.648 periods | ss_cold | extracted core |
| Ratio error, low range | 22 pF over 10 pF, empty pin subtracted, before trim | at most 1.5% | 0.094% | ff_hot | extracted core |
| Ratio error, high range | 220 pF over 100 pF, empty pin subtracted, before trim | at most 1.5% | 0.081% | ss_cold | extracted core |
| Ratio error over the spans | 10 pF to 250 pF low, 100 pF to 4 nF high | | 0.20% low, 0.28% high | tt | model (`make model-transfer`) |
| Carried trim, high range | 100 pF and 220 pF with the low range's trim | within 2% plus quantisation | 0.154 of that allowance | ss_cold | extracted core |
| Calibrated reading, high range | 1.5 nF and 2.2 nF after empty-pin and 3.3 nF trim | within 0.5% | 0.061% | ff_hot | model |
| Model against transistors | 22 pF crossing time, low range | within 1% | 0.256% | ff_hot | model and extracted core |
| High-to-low current ratio | 3 sigma of 30 samples | 7.84 to 8.16 | 7.955 to 8.039 | ss_cold | extracted core |
| Residual offset at SENSE after auto-zero | 3 sigma of 30 samples, no trim | -1 mV to 1 mV | -0.087 mV to -0.024 mV | tt | extracted core |
| Residual offset, every sample | 30 samples at each corner | -1 mV to 1 mV | -0.108 mV to 0.013 mV | ss_cold | extracted core |
| SENSE step at the charge start | low range, empty pin, 30 samples at each corner | | 2.01 mV to 2.92 mV | ff_hot for the largest | extracted core (offset bench, `signoff sim signoff/antalon.toml offset`) |
| Crossing shift under supply ripple | 100 mV peak to peak at 13 MHz, 1 ns edges, 22 pF, worst of 8 phases | at most 1% | 0.165% | ff_hot | extracted core |
| Follower phase margin, low range | 5 pF to 225 pF | at least 60 degrees | 69.4 degrees | ss_cold, 5 pF | extracted core |
| Follower phase margin, every sample | 5 pF, 30 samples at each corner | at least 60 degrees | 68.6 degrees | ss_cold | extracted core |
| Follower phase margin, high range | 5 pF to 4 nF, both sw_fb closed | at least 60 degrees | 70.9 degrees | ss_cold, 5 pF | extracted core |
| Supply power | 220 pF high-range conversion | at most 75 uW | 47.7 uW | tt | extracted core, logic part scaled from transistor-level windows |
| Comparator delay at 22 pF, low range | after SENSE crosses | | 145 ns to 148 ns | three corners | extracted core (`make slow-ramps`) |
| Comparator delay at slow ramps | 150 pF and 255 pF low range, 1 nF and 4 nF high range | | up to 297 ns, 366 ns, 279 ns and 492 ns | three corners | extracted core (`make slow-ramps`) |
| IREF pin voltage | 1 uA | | 0.264 V | ss_cold | extracted core |
| Logic testbench failures | 30 sensors from the model, 16 sequence cases | 0 | 0 | RTL | RTL in Icarus |
| Unknown outputs after reset | through the first conversion | 0 | 0 | RTL | RTL in Icarus |
| Logic timing at 4 MHz | slow and fast cell corners, 5% derate, routed | slack at least 0 ns | 72.3 ns setup, 0.12 ns hold | ss_100C_1v60, ff_n40C_1v95 | the flow's routed layout of the logic |
| Routing violations of the logic | | 0 | 0 | | the flow's routed layout |

The count lies between one period below the latch's decision and the decision itself, and within
0.49 periods of SENSE's own crossing on the conversions of conv_low and conv_high at every corner
(rows count_error_sense and count_error_sense_high, clean-clone CI run of the revision that added
the cancel mode). At slower ramps the comparator's delay grows, and the count lies up to 1.01
periods from SENSE's crossing at 150 pF, 1.21 at 255 pF, 1.10 at 1 nF and 1.54 at 4 nF (`make
slow-ramps` on the centred count, extracted core, three corners).

Not characterised: noise (ngspice's devices are silent in transient), antenna and density rules,
and the macro-level wiring between the drawn cells, which is estimated.

![Follower loop gain and phase at 5 pF and 225 pF](plots/follower_loop.png)

![Charge current against the SENSE voltage](plots/charge_current.png)

## Layout

The analog core is drawn as three cells and the logic is placed and routed by the kit's stock
OpenROAD flow. No macro-level floorplan joins them yet.

| Block | Size | Area |
|---|---|---|
| antalon_sw | 34.9 um x 43.9 um | 1,532 um2 |
| antalon_isrc | 211.5 um x 125.9 um | 26,628 um2 |
| antalon_ota | 88.1 um x 164.7 um | 14,510 um2 |
| antalon_logic (flow die) | 60 um x 60 um | 3,600 um2 |
| Total of the blocks | | 46,270 um2 |

![Drawn core](layout.png)

## Plots

`make plots` remakes every plot above from the runs that its caption names, through
`python/antalon/plots.py`: the transistor conversion of the model bench, the stability and isrc
benches of `signoff/antalon.toml` at tt, and the model's transfer record. `make layout-png` draws
the layout picture from the built GDS.
