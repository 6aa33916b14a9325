# Antalon

Antalon is a capacitance-to-digital converter macro on SKY130 for a 1.8 V microcontroller. It reads
an off-chip capacitive sensor (humidity, level or touch) as a 12-bit count of a 4 MHz clock, on two
ranges selected by a pin. A constant current of 0.25 uA (low range) or 2 uA (high range) charges the
sensor from VCM (0.9 V) to VTH (1.2 V), and the counter times the charge, so C = I t / 0.3 V. The
comparator that ends the charge is first wired as a follower onto the sensor, so the sensor stores
its offset and the offset drops out of the 0.3 V step (sensor-compensated auto-zero).

With CANCEL = 1 a guard buffer, antalon_shield, drives the SHIELD pin as a copy of SENSE, so a guard
routed on SHIELD beside the sensor's trace carries no charge and its parasitic drops out of the
count (a driven shield). A 4.75 pF floor capacitor is then switched onto SENSE, so the follower and
the empty pin see the load of the normal mode.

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
                                                 SENSE --> antalon_shield --> SHIELD (pin)
                                                           floor 4.75 pF    <- shield_on, CANCEL
```

## Results

The figures below come from the sign-off run `signoff run signoff/antalon.toml` that `.ci/run` made
on a clean clone of this revision. It ended SIGNOFF OPEN: every row was met except the two
large-guard ratio rows of the cancel mode, which are listed in `signoff/pending` and so gate
nothing, and `signoff/antalon_core.toml` ended SIGNOFF PASS. antalon_ota, antalon_isrc and
antalon_sw are simulated as the netlists that Magic extracts from the drawn core, with the estimated
wiring between them; antalon_comp_out and the guard buffer antalon_shield are their schematics with
junction areas and estimated wire loads, and the logic runs under d_cosim behind the kit's buf_2
drivers as transistors. Every row of the specification is judged with antalon_shield in
antalon_afe and CANCEL = 0. signoff's table marks every row "met on the schematic" because one
cell is still a schematic. Each figure is the worst over the corners tt, ss_cold (ss, 1.71 V, -40 C)
and ff_hot (ff, 1.89 V, 85 C) and over the parameters and samples that the row sweeps.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| function_tt: count against crossing time, low range | at most 1 period | 0.753 periods | tt | extracted core, schematic guard buffer |
| function: the same at every corner | at most 1 period | 0.938 periods | ff_hot | extracted core, schematic guard buffer |
| count_error_high: count against crossing time, high range | at most 1 period | 0.648 periods | ss_cold | extracted core, schematic guard buffer |
| count_error_sense, count_error_sense_high: count against SENSE's own crossing (project rows) | at most 1 period | 0.492 and 0.443 periods | ff_hot | extracted core, schematic guard buffer |
| ratio_error_low: 22 pF over 10 pF, empty pin subtracted | at most 1.5% (stretch 0.7%) | 0.094% | ff_hot | extracted core, schematic guard buffer |
| ratio_error_high: 220 pF over 100 pF, empty pin subtracted | at most 1.5% (stretch 0.7%) | 0.081% | ss_cold | extracted core, schematic guard buffer |
| current_ratio: high to low current, 3 sigma of 30 samples at each corner | 7.84 to 8.16 | 7.955 to 8.039 | ss_cold | extracted core, schematic guard buffer |
| residual_offset: after auto-zero, 3 sigma of 30 samples | -1 mV to 1 mV | -0.087 mV to -0.024 mV | tt | extracted core, schematic guard buffer |
| ripple_shift: 22 pF crossing under 13 MHz supply ripple, eight phases | at most 1% | 0.165% | ff_hot, phase 225 degrees | extracted core, schematic guard buffer, controls generated from the RTL |
| follower_pm: 5 pF to 225 pF | at least 60 degrees | 69.4 degrees | ss_cold, 5 pF | extracted core, schematic guard buffer |
| supply_power: 220 pF high-range conversion | at most 75 uW | 47.7 uW | tt | extracted core, schematic guard buffer; the logic part is scaled from transistor-level windows of each phase |
| trim_carry_high: 100 pF and 220 pF with the low range's trim (project row) | at most 1 | 0.154 | ss_cold | extracted core, schematic guard buffer |
| clamp_current: OTA clamp at the static trip point (project row) | at most 12 nA | 0.97 nA | ff_hot | extracted core, schematic guard buffer |
| follower_pm_mismatch: 5 pF, every one of 30 samples at each corner (project row) | at least 60 degrees | 68.6 degrees | ss_cold, sample 21 | extracted core, schematic guard buffer |
| residual_offset_every_sample: every one of 30 samples at each corner (project row) | -1 mV to 1 mV | -0.108 mV to 0.013 mV | ss_cold, sample 11 | extracted core, schematic guard buffer |
| follower_pm_high: high range, 5 pF to 4 nF (project row) | at least 60 degrees | 70.9 degrees | ss_cold, 5 pF | extracted core, schematic guard buffer |
| model_agreement: model against transistors, 22 pF crossing time | within 1% | 0.256% | ff_hot | model, against the extracted core, schematic guard buffer, controls generated from the RTL |
| model_calibration: 1.5 nF and 2.2 nF after empty-pin and 3.3 nF trim, high range | within 0.5% | 0.061% | ff_hot | model, parameters from the extracted core, schematic guard buffer |
| cancel_residual_low: a 5 pF and a 50 pF guard on 10 pF and 22 pF, share of the guard (project row) | at most 5% (stretch 2%) | 2.34% (stretch missed) | ff_hot | extracted core, schematic guard buffer, controls generated from the RTL |
| cancel_residual_high: a 50 pF guard on 220 pF (project row) | at most 5% | 1.34% | ff_hot | extracted core, schematic guard buffer, controls generated from the RTL |
| cancel_ratio_error: 22 pF over 10 pF with a 5 pF guard (project row) | at most 1.5% | 0.727% | ff_hot | extracted core, schematic guard buffer, controls generated from the RTL |
| cancel_ratio_error_large: 22 pF over 10 pF with a 50 pF guard (project row, pending) | at most 1.5% | 7.28% (not met) | ff_hot | extracted core, schematic guard buffer, controls generated from the RTL |
| cancel_ratio_error_large_high: 220 pF over 100 pF with a 50 pF guard (project row, pending) | at most 1.5% | 4.05% (not met) | ff_hot | extracted core, schematic guard buffer, controls generated from the RTL |
| cancel_mode_change: crossing of the first conversion after CANCEL rises, falls, and falls and rises again, against the following conversion with CANCEL held (project row); against the same conversion made before CANCEL rose, the first conversions after CANCEL falls fail this limit | at most 0.1 period | 0.080 period, one 20 ns step (SENSE's own crossings 0.029 period) | ff_hot, after CANCEL falls | extracted core, schematic guard buffer, controls generated from the RTL |
| cancel_ripple_shift: 22 pF with a 50 pF guard, four phases in one run (project row) | at most 1% | 0.162% | ss_cold | extracted core, schematic guard buffer, controls generated from the RTL |
| cancel_follower_pm: empty pin, guard 0 to 50 pF, load 10 pF and 33 pF (project row) | at least 60 degrees | 66.0 degrees | ss_cold, Cg 5 pF, C_L 10 pF | extracted core, schematic guard buffer |
| shield_pm: guard buffer into 10 pF, every one of 30 samples at each corner (project row) | at least 60 degrees | 81.8 degrees | ff_hot, sample 26 | extracted core, schematic guard buffer |
| shield_pm_load: guard buffer into 10 pF and 33 pF (project row) | at least 60 degrees | 82.1 degrees | ff_hot, 10 pF | extracted core, schematic guard buffer |
| cancel_power: 220 pF high-range conversion in cancel mode, 33 pF guard load (project row) | at most 75 uW | 65.4 uW | tt | extracted core, schematic guard buffer; logic part scaled |
| model_cancel_agreement: model against transistors in cancel mode, 50 pF guard (project row) | within 1% | 0.097% | ff_hot | model, against the extracted core, schematic guard buffer, controls generated from the RTL |
| logic_bench: failures of the self-checking testbench around the model | 0 | 0 | RTL | RTL in Icarus |
| logic_reset: unknown outputs after reset and through the first conversion | 0 | 0 | RTL | RTL in Icarus |
| flow_violations: after detailed routing | 0 | 0 | | the stock OpenROAD flow's routed layout |
| flow_setup_slack, flow_hold_slack: slow and fast cell corners, 5% derate | at least 0 ns | 72.3 ns setup, 0.12 ns hold | | the stock OpenROAD flow's routed layout |

The datasheet, `doc/datasheet.md`, gives these figures with their conditions, the conversion time,
the calibration procedure and the main curves. The rows not met and the open items are listed in
`signoff/pending`.

The comparator decides 145 ns to 148 ns after SENSE crosses at 22 pF on the low range, 291 ns to
297 ns at 150 pF, 348 ns to 366 ns at 255 pF, 277 ns to 279 ns at 1 nF and 464 ns to 492 ns at 4 nF
on the high range (`make slow-ramps`, extracted core with the schematic output stage and guard
buffer, tt, ss_cold and ff_hot, `doc/runs/slow-ramps.md`). Since the trip is sampled on the falling
edges, the count lies between one period below the latch's crossing and the crossing itself (-0.95
to -0.02 period in that record), and against SENSE's own crossing it lies within 0.41 period at
22 pF but up to 1.01 periods at 150 pF (ss_cold), 1.21 at 255 pF (ff_hot), 1.10 at 1 nF (ss_cold)
and 1.54 at 4 nF (tt), because the delay grows as the ramp slows.

## Drawn core

![Drawn core: antalon_sw, antalon_isrc and antalon_ota](doc/layout.png)

antalon_sw, antalon_isrc and antalon_ota are drawn by one gdstk script, `layout/antalon_core.py`
(`make gds`), and checked by `signoff run signoff/antalon_core.toml`, a configuration of kind analog
that ended SIGNOFF PASS in the same CI run. The picture is generated from the built GDS by
`layout/picture.py` (`make layout-png`). `doc/layout.rst` describes the floorplan and matching.

| Cell | Size | DRC | LVS | Block row (extracted, every corner) |
|---|---|---|---|---|
| antalon_sw | 34.9 um x 43.9 um | clean | matched | sw_pre on-resistance at most 500 Ohm: 423 Ohm at ss_cold |
| antalon_isrc | 211.5 um x 125.9 um | clean | matched | current ratio 7.84 to 8.16, every one of 30 samples: 7.972 to 8.028 |
| antalon_ota | 88.1 um x 164.7 um | clean | matched | follower phase margin into 5 pF, every one of 30 samples: 71.2 degrees at worst (ss_cold) |

Antenna and density rules are not run, the cells have no LEF, and the wiring that joins them is not
drawn (`antalon_afe` carries an estimate of it).

## Quick start

On a fresh machine with the EDA tools of this workplace on PATH (ngspice 45, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, netgen,
signoff), these two commands do all the set-up they need (Debian and Python packages, the cosim
model, the synthesised logic and the drawn core):

```
make convert    # one 22 pF conversion on the low range at tt, on the schematics; prints COUNT (132)
make test       # builds everything and runs the project's tests
```

Other targets: `make flow` places and routes the logic with the kit's stock OpenROAD flow into
`build/flow`, `make logic-bench` runs the logic's self-checking testbench and reset test, and
`make plots` remakes the datasheet's plots.

`.ci/run` is what CI runs: the set-up and `make all` (which also draws the core's GDS), then
`make test` beside `signoff run` on every configuration in `signoff/`, then it prints
`signoff/pending`. On every exit it prints its wall time and its CPU time, the user and system time
of itself and every process it started.

## Sign-off

The project needs the `signoff` command of this workplace (`signoff help`). Its benches, corners and
rows are in `signoff/antalon.toml`, which includes the locked limits in `signoff/antalon.limits.toml`.
Only a run whose last line reads SIGNOFF PASS is signed off. A failing row listed in
`signoff/pending` makes the run end SIGNOFF OPEN instead. The project's own open items, under keys
without a colon, are printed there too but judged by no check.

| Bench | Rows | Runs in a sign-off | Clock | CPU of one run at tt | CPU of its runs |
|---|---|---|---|---|---|
| power | supply_power, cancel_power | tt, both modes in one run | logic under d_cosim | 776 s | 776 s |
| conv_high | count_error_high, ratio_error_high, trim_carry_high, count_error_sense_high | 3 corners | logic under d_cosim, steps of up to 20 ns | about 437 s | about 1,311 s |
| cancel_ripple | cancel_ripple_shift | 3 corners, 4 ripple phases in one run | generated | 325 s | 975 s |
| flow | flow_violations, flow_setup_slack, flow_hold_slack | once (the kit's slow and fast cell corners) | | not measured alone | |
| model | model_agreement, model_calibration, model_cancel_agreement | 3 corners, both modes in one run | generated | 149 s | 447 s |
| conv_low | function_tt, function, ratio_error_low, count_error_sense | 3 corners | logic under d_cosim | 146 s | 438 s |
| cancel_low | cancel_residual_low, cancel_ratio_error, cancel_ratio_error_large, cancel_mode_change | 3 corners | generated | 138 s | 414 s |
| cancel_high | cancel_residual_high, cancel_ratio_error_large_high | 3 corners | generated | 111 s | 333 s |
| ripple | ripple_shift | 3 corners, 8 ripple phases each | generated | 78 s | 1,870 s |
| offset | residual_offset, residual_offset_every_sample, clamp_current | 3 corners, 30 samples and the nominal run each | | 5.8 s | 539 s |
| isrc | current_ratio | 3 corners, 30 samples each | | 4.7 s | 423 s |
| stability | follower_pm, follower_pm_mismatch, follower_pm_high, cancel_follower_pm | 3 corners, 30 samples at 5 pF, 3 values of csense on each range, 8 guard and load cases | | 1.6 s | 211 s |
| shield | shield_pm, shield_pm_load | 3 corners, 30 samples at 10 pF and 2 loads | | about 4.6 s | 440 s |
| logic | logic_bench, logic_reset | once (RTL) | | about 2 s | |

The benches start in this order, longest single runs first, because the sign-off keeps its runs in
the order of the `[[bench]]` blocks. Each CPU time is the user and system time of one `signoff sim`
at tt on the extracted core, divided by the runs it made, on this 8-core machine
(`doc/runs/ci_time.txt` gives the calls and the times before each change). The benches marked
"generated" judge crossing times alone, so they run the front end from controls that a run of the
logic's RTL gives on their own START, RANGE and CANCEL, through the kit's buf_2 on VDD, without the
clock and with steps of up to 20 ns (`python/antalon/sequence.py`, built by `make sequences`). A
test holds every generated sequence to the logic under d_cosim within 1 ns, and the conversion post
fails when a transistor trip comes after its generated charge end. The rows that judge a count keep
the whole circuit with its logic under d_cosim. The power bench runs its two analog decks and four
logic windows as six ngspice processes side by side, the model bench up to three decks at once,
and the flow two threads.

The clean-clone CI run of this revision, with an empty HOME, printed a wall time of 26 min 19 s
and a CPU time of 174 min 35 s. Of that, `signoff run signoff/antalon.toml` (its spec runs took
1425 s of wall time and its four planted faults 126 s) with the project's tests beside it took
172 min 09 s, `signoff/antalon_core.toml` 2 min 16 s, and the set-up and build 10 s; the tests alone
took 460 CPU-s (213 passed). That is 100 minutes under the 274 min 28 s of the run before, but over
the 150-minute budget, and `signoff/pending` lists it.

`signoff/antalon_core.toml` judges the drawn cells alone: DRC, LVS, extraction, and one row on each
block from a bench under `tb/core/` that holds only that block, plus the planted layout fault.

## Pins

| Pin | Direction | Level | Note |
|---|---|---|---|
| VDD, VSS | supply | 1.71 V to 1.89 V | shared with the CPU core |
| IREF | input | 1 uA sunk by the system | the pin sits at 0.264 V at ss_cold, 0.429 V at tt and 0.591 V at ff_hot (`iref_pin_v` of the isrc bench, extracted core), so the sink must keep its current down to 0.26 V |
| VCM | input | 0.9 V | |
| VTH | input | 1.2 V | |
| SENSE | analog | 0.9 V to 1.25 V | sensor to ground, 5 pF of pin parasitic |
| CLK | input | 4 MHz | |
| RST_N | input | | asynchronous assert, synchronous release |
| SHIELD | analog output | follows SENSE, 0.85 V to 1.3 V | drives a guard of 10 pF to 33 pF to ground with up to 50 pF to SENSE when CANCEL = 1; held at VSS when CANCEL = 0 |
| START | input | | a rising edge starts a conversion, ignored while one runs; after reset START must be seen low before a rising edge counts |
| RANGE | input | 0 low, 1 high | must be valid when START rises and held for 4 clock periods, because the sequencer samples it 2 to 3 periods after START |
| CANCEL | input | 0 off, 1 on | parasitic-cancel mode; timed as RANGE. The guard buffer follows it between conversions and holds it through each, and the first conversion after any change of CANCEL takes the 192-cycle precharge |
| COUNT[11:0], DONE, OVF | output | | held until the next START |

A count of 4095 with OVF set means that no valid trip came, either because none came or because the
comparator already showed a trip when the latch was armed (no IREF, bias not settled).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: `antalon_ota`, `antalon_comp_out`, `antalon_isrc`, `antalon_sw`, the joining `antalon_afe` with its wire estimates, and the cosim wrapper of the logic |
| `layout/` | the gdstk script of the drawn core and the script of its picture |
| `rtl/` | sequencer, counter and top of the logic, and the d_cosim wrapper |
| `syn/` | Yosys script and the generator of the logic's transistor netlist |
| `tb/` | sign-off benches; `tb/core/` holds the benches of the drawn blocks alone, `tb/model/` the block decks of the model bench, `tb/logic/` the logic's self-checking testbench, reset test and the testbench that gives the generated controls, `tb/runs/` the decks and configuration of recorded runs outside CI |
| `flow/` | the script, configuration and constraints that run the kit's stock OpenROAD flow on the logic |
| `python/antalon/` | the converter's model, the generator of the benches' controls from the logic's RTL, and the measurement, run and plot scripts used by the benches and the records |
| `gmid/` | gm/ID sweep script and its generated tables |
| `tests/` | the project's tests; `tests/cases/` holds decks written here, `tests/faults/` the planted faults |
| `doc/` | the datasheet and its plots, block notes, the model and layout notes, the design review, recorded results and notes of design failures |

## Recorded runs

Runs too long for CI are make targets, and their figures are kept in `doc/runs/` whether the rows
pass or not:

| Target | Run | Corner | Netlists |
|---|---|---|---|
| `make crossings` | stability (5 pF and 225 pF, both ranges), isrc, offset and conv_low at the crossings of the supply, temperature and process ranges: ff and ss at 1.71 V and 85 C, ff at 1.71 V and -40 C, ss at 1.89 V and 85 C, ss with res and cap low, ff with res and cap high | six crossings | extracted core |
| `make slow-ramps` | 22 pF, 150 pF and 255 pF on the low range and 1 nF and 4 nF on the high range, with each conversion's comparator delay and its count against SENSE's crossing | tt, ss_cold, ff_hot | extracted core |
| `make mismatch-300` | offset and stability benches with 300 mismatch samples | tt | extracted core |
| `make sw-ron` | on-resistance of every switch over 0.85 V to 1.25 V | ss_cold | extracted core |
| `make powerup` | bias settling after VDD ramps up with IREF applied | tt, ss_cold, ff_hot | extracted core |
| `make settle-low` | precharge and auto-zero of 255 pF on the low range | ss_cold | extracted core |
| `make settle-high` | precharge and auto-zero of 4 nF on the high range | ss_cold | extracted core |
| `make kick-tail` | the high-range kick at the charge start that the empty pin's short charge misses, with the error it leaves at 100 pF and 220 pF | tt, ss_cold, ff_hot | extracted core |
| `make model-transfer` | the model's transfer curve and ratio error from the empty pin to 4095 counts on both ranges | tt | model, parameters from the extracted core |
| `make model-calibration` | the model's 1.5 nF and 2.2 nF readings after the empty-pin and 3.3 nF trim | tt, ss_cold, ff_hot | model, parameters from the extracted core |
| `make cancel-sweep` | the model's residual against the guard and its load, and the cancel ripple at eight phases with a 50 pF and a 5 pF guard | tt for the model, tt, ss_cold, ff_hot for the ripple | model, parameters from the extracted core; extracted core |
| `make cancel-calibration` | the model's three-term calibration of the cancel mode against the guard, on both ranges, beside the first-order inverse and the plain trim, and a calibration made at tt carried to the other corners | tt, ss_cold, ff_hot | model, parameters from the extracted core |

At every crossing each row that the four benches print was met (`doc/runs/crossings.md`): the
follower's phase margin was 67.8 degrees at worst (ss with res and cap low, 5 pF), the count error
0.46 periods and the low-range ratio error 0.11% (ss at 1.89 V and 85 C).

Every record runs `signoff sim` on `tb/runs/records.toml`, which includes the sign-off
configuration and adds the crossing corners and the record benches, so each sees the drawn core.
After VDD ramps up with IREF applied from an ideal 1 uA current source, IREF and the OTA bias settle
within 1 mV in 21.9 us at ff_hot, the slowest of the three corners (20.5 us at tt, 18.3 us at
ss_cold, `doc/runs/powerup.md`, extracted core with the guard buffer's schematic), and the datasheet
asks for a wait of 22 us before the first conversion. A real sink, whose current falls away as its
voltage nears 0 V, settles later; the record does not run one.
