Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
specification and the plan. They worked concrete cases by hand and ran no simulation (findings 1
to 8). The first cut as built was then read by a reviewer who had no part in it, and its failing
cases were checked by simulation on the schematic (findings 9 to 16). Findings 17 and 18 are the
cases of a second reading of the plan, and 19 and 20 are cases that the first-cut review found
sound or stated wrongly and that now have their own run. Findings 21 to 27 come from a reviewer who
had no part in the model, the logic's bench and reset test, the flow and the datasheet, and who read
them with the specification and the plan, worked cases by hand and reran the model bench at tt and
ff_hot. Findings 28 to 32 come from a review of the plan of the parasitic-cancel mode before it was
designed, by a reviewer who had no part in it and worked the cases by hand. Findings 33 to 38 come
from a reviewer who had no part in the built design, read all of it and ran no simulation. Findings
39 to 43 come from a reviewer who had no part in the cancel mode as built and worked its cases by
hand, and 44 to 48 from a second reviewer of the plan's changes that followed. Every
finding was fixed or is stated below with its figure, and no limit was eased. The last column
names the test or run that covers the finding today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A high-range reading of 1.5 nF or 2.2 nF after a 3.3 nF trim, with SENSE left at 1.2 V.
       Precharge and auto-zero sized for tens of pF leave the step at 0.21 V to 0.28 V, so readings
       are 20% to 48% high.
     - high
     - Phase lengths per range (16 and 64 cycles low, 192 and 512 high), a 1.5 kOhm precharge
       path and a large sw_fb on the high range. Accurate spans are 5 pF to 255 pF and 100 pF to 4 nF.
     - ``make settle-low`` (255 pF) and ``make settle-high`` (4 nF) at ss_cold, kept in
       ``doc/runs/``. The model bench ``model`` carries the precharge and auto-zero settling terms
       from its switch and follower deck, and its 1.5 nF and 2.2 nF readings after the 3.3 nF trim
       are the row ``model_calibration`` at every corner.
   * - 2
     - The comparator takes about two clock periods to decide at 22 pF, and the delay changes with
       the ramp, so no fixed correction fits the count.
     - high
     - The crossing time is the latch output's, the OTA output is clamped near the inverter
       threshold during the charge, the delay is held under 200 ns at 8.9 mV/us, and the charge
       starts on a falling edge. Since finding 33 the trip is sampled on the falling edges too, so
       the count centres on SENSE's own crossing.
     - conv_low and conv_high print ``count_error_periods`` (the row) and
       ``count_error_sense_periods`` (against SENSE itself).
   * - 3
     - At ss_cold a 0.5% unit gives a 3-sigma ratio error near the 2% limit, and a 30-sample
       estimate spreads by 13%.
     - medium
     - Units of at most 0.4% mismatch at ss_cold, the low-range unit at the centre of a common
       centroid.
     - isrc bench at every corner with 30 samples (``current_ratio``).
   * - 4
     - Standard-Vt transmission gates are below threshold at 0.9 V at ss, 1.71 V, -40 C.
     - medium
     - lvt gates everywhere, sw_pre at most 500 Ohm and the large sw_fb at most 1 kOhm.
     - ``make sw-ron`` at ss_cold over 0.85 V to 1.25 V (``doc/runs/sw-ron.md``),
       conv_high at ss_cold.
   * - 5
     - At ff and 85 C the OTA needs 10 uA to 15 uA for its gm, over its 12 uA budget.
     - low
     - OTA budget of 20 uA with a follower gm of at least 120 uS at ff_hot, 51 uW in all.
     - power bench (``supply_power``). ``tb/runs/ota_gm.spice`` gives a follower gm of 131 uS at
       ff_hot (schematic). The rebiased OTA draws 20.2 uA to 20.6 uA over the corners, just over
       its 20 uA budget, which ``signoff/pending`` lists. The model bench ``model`` measures the
       follower gm at every corner (``follower_gm_us``, 150 uS at tt, 176 uS at ss_cold and
       131 uS at ff_hot, extracted core) and uses it in the auto-zero settling.
   * - 6
     - With IREF open, or a conversion started before the bias settles, the latch sets at arming
       and the converter returns a count near 1 with OVF clear.
     - low
     - The sequencer checks the comparator when it arms the latch, and a trip already present ends
       the conversion with OVF. The bias settling time is measured at power-up.
     - ``tests/test_iref_open.py`` runs ``tests/cases/iref_open.spice`` and expects OVF with
       COUNT 4095. ``make powerup`` records the settling time.
   * - 7
     - A 220 pF high-range conversion with the logic at transistor level takes about 2 hours of CPU.
     - medium
     - Two decks side by side: the conversion with the logic under d_cosim, and the synthesised
       logic at transistor level over a window of each phase, scaled by the phase lengths.
     - power bench, its run time in the README's bench table.
   * - 8
     - Through the sequencer no state breaks the follower loop, steers a unit in a DC sweep, or holds
       the reference at VTH with the follower open.
     - medium
     - The block benches wire the leaves as antalon_afe does, hold the controls from bench sources,
       and stability breaks the loop at the OTA's inverting input.
     - isrc, offset and stability benches; ``tests/test_wiring.py`` checks their wiring against
       antalon_afe.
   * - 9
     - The OTA's cascode branches carried the difference of 7 uA of folding current and 6 uA of
       pair current, each mirrored from a single reference device, so mismatch took a branch from
       0.85 uA to as little as 0.56 nA (signoff's offset sample 16 at tt, residual offset
       +1.40 mV). Over 300 samples at tt the follower's phase margin at 5 pF spread from 53.1 to
       77.4 degrees, 4 samples under 60.
     - high
     - The OTA was rebiased from counts of one nfet unit (1/8) and one pfet unit (4/8), the
       references built of two units each at lower gm/ID, 17 folding units a side, so each branch
       carries 2.5 uA by design. Over 30 samples at each corner the lowest branch current is
       2.06 uA (ss_cold), with a sigma of 0.12 uA to 0.14 uA (schematic, ``tb/runs/ota_branch.spice``).
     - Project rows ``follower_pm_mismatch`` (30 samples at every corner, every sample) and
       ``residual_offset_every_sample``. ``make mismatch-300`` keeps 300 samples at tt in
       ``doc/runs/mismatch-300.md``: on the extracted core every sample met both rows, with phase
       margins of 70.6 to 72.6 degrees at 5 pF and residual offsets of -0.106 mV to -0.032 mV.
   * - 10
     - A 3-sigma row hides one failing part: residual_offset read -0.857 mV to 0.785 mV while
       sample 16 sat at +1.40 mV. The OTA note's own 30-seed table, made in plain ngspice, did not
       show the outlier.
     - medium
     - Rows that every sample must meet, and every mismatch table says how it was made. The OTA
       note's tables were made again with ``signoff sim`` on the rebiased circuit.
     - ``residual_offset_every_sample`` and ``follower_pm_mismatch``.
   * - 11
     - The offset bench read the clamp's current through ``@m.xota.xclamp...[id]``. Extracted
       devices are renumbered, so the bench would void at every corner once the OTA is drawn.
     - medium
     - A bench source holds the OTA output at vrep at the trip level of SENSE, and the clamp's
       current is the change in that source's current when the clamp is switched off. No block
       bench reads an inner device by name.
     - offset bench (``residual_offset``, ``clamp_current``), which runs on the extracted OTA in
       ``signoff/antalon.toml``.
   * - 12
     - The isrc bench held the reference at VCM, so the OTA output sat at 0 V and the large sw_fb
       leaked about 0.5 nA out of SENSE, which a charge never does (+0.19% on the ratio at ff_hot).
     - low
     - The bench holds the controls of an armed charge (reference at VTH, clamp and latch on). Both
       sw_fb pairs then leak at most 7.2 pA at ff_hot (schematic), inside the 100 pA budget.
     - isrc bench (``current_ratio``); ``doc/runs/budget_items.txt``.
   * - 13
     - The IREF pin sits at 0.26 V at ss_cold. Raising it by 0.19 V would double the units' gm/ID
       and put the ratio's 3 sigma near the 2% limit.
     - medium
     - No change. The README states the pin's level at each corner as a requirement on the
       system's sink.
     - isrc bench prints ``iref_pin_v`` at each corner; README pin table.
   * - 14
     - A fault that the model's block decks also see (a unit left on the dump, the clamp
       disabled) moves the model and the transistors together and can't move the model's rows.
     - low
     - The model's fault is planted where the block decks don't look. A VTH-side pfet gate tied
       off was measured and rejected, because the comparator deck saw it too. The fault drives
       sw_ref's VCM-side pfet from the wrong control, so the reference moves only in a conversion.
     - ``fault_circuit_model`` (``tests/faults/sw_ref_vcm_gate.patch``) on the model bench
       ``model``, row ``model_agreement``.
   * - 15
     - Once the three cells drop their wire estimates, the wiring that joins them (SENSE, the OTA
       output and inputs, ibias) is neither drawn nor estimated.
     - low
     - ``antalon_afe`` holds ``antalon_afe_wires``, an estimate of those four nets from the cells'
       sizes, and the block benches carry the same instance.
     - conv_low, conv_high and the block benches on the extracted core; ``tests/test_wiring.py``
       checks that the block benches carry the wires as ``antalon_afe`` does.
   * - 16
     - A clean-clone ``.ci/run`` failed after 48 minutes: the power bench started last and ran its
       four logic windows one after another, so it passed its 20-minute time-out.
     - high
     - The benches start longest first, the power bench runs its windows beside the analog deck,
       the isrc sweep and the offset search are cut to the resolution their rows need, and
       ``.ci/run`` prints its own wall time.
     - ``.ci/run``, and ``doc/runs/ci_time.txt`` for the CPU time of each bench.
   * - 17
     - At 85 C the overdriven OTA pushes over 7 uA into the output clamp. A clamp 0.1 V from the
       inverter threshold still carries about 0.29 uA at the threshold and moves the trip about 2.4 mV.
       The clamp is off during auto-zero, so the error is not stored, and a static sweep with the
       clamp off does not see it.
     - medium
     - The offset bench finds the static trip with the clamp enabled as in a charge, and the clamp
       may carry at most 12 nA (0.1 mV) at the threshold, sitting further away at full overdrive.
     - offset bench, rows ``residual_offset`` and ``clamp_current`` (a project row, at most
       12 nA at every corner).
   * - 18
     - conv_high only forms a ratio of two high-range times, which cancels any gain. A sequencer that
       dropped the high-range control would read eight times too large and pass every accuracy row.
     - high
     - conv_high also converts the empty pin and 22 pF on the low range and carries that gain trim
       to the 100 pF and 220 pF readings, which must lie within the current ratio's 2% plus the
       counts' quantisation.
     - conv_high, project row ``trim_carry_high`` (``trim_error_fraction``).
   * - 19
     - The stability bench closed only the small sw_fb, so the high-range follower (both sw_fb
       closed, up to 4 nF) had no row.
     - low
     - The bench has a ``high_range`` parameter that closes both sw_fb.
     - Project row ``follower_pm_high`` at 5 pF, 225 pF and 4 nF.
   * - 20
     - The plan held the comparator's delay under 200 ns at the slowest ramp. The delay grows as the
       ramp slows, so the count lies within one period of the latch crossing (the rows) but not
       always of SENSE's own crossing.
     - low
     - The plan's statement was wrong and no row changes. The conversion benches print each
       conversion's delay (``comparator_delay_N_ns``), and the OTA note and the README give the
       figures at slow ramps.
     - ``make slow-ramps`` (22 pF and 150 pF on the low range, 1 nF on the high range, at every
       corner), kept in ``doc/runs/slow-ramps.md``.

   * - 21
     - The model held its own copy of the phase lengths, and no test compared it with the
       sequencer. High-range phases cut back to 64 and 128 cycles in the RTL would pass every CI
       row, while the model, put on those phases, reads 1.5 nF and 2.2 nF 0.54% and 0.46% off at
       tt and 0.65% and 0.61% at ss_cold.
     - medium
     - A test reads the sequencer's presets and checks the model's and the power bench's phase
       lengths and the early opening of the large sw_fb against them.
     - ``tests/test_phase_lengths.py``; ``model_calibration`` on the model bench.
   * - 22
     - Every trip of the logic bench's table lay at least 24 periods (low) or 60 periods (high)
       after the charge start, and none near full scale. A wider arming window (``count == 3``)
       passed the logic bench, and the high-range empty pin (count 3) then reads 4095 with OVF.
     - low
     - The table adds the high-range empty pin, trips 0.44 and 0.56 period past 100 and 1000
       periods, and trips at 4094.4 and 4094.6 periods on each range. Trips between arming and
       the third period can't come from a sensor with the 5 pF pin and stay with the directed
       testbench.
     - ``logic_bench`` (the ``count == 3`` window now gives 2 failures); ``tests/test_logic.py``
       for trips at 1.2 and 1.6 periods.
   * - 23
     - The flow's constraints let PRE, FB and FBL arrive up to 200 ns after the rising edge, so a
       slow FB path could still conduct when REF, CHG and CMP move on the falling edge.
     - low
     - PRE, FB and FBL get a 135 ns output delay, which leaves them 115 ns of the period.
     - ``flow_setup_slack``.
   * - 24
     - RANGE's timing rule was stated as "stable until three periods after START", while the
       sequencer samples it two to three periods after START, so a change at the stated edge can
       be sampled.
     - low
     - RANGE must be valid when START rises and held for four periods, in the README, the
       datasheet, the logic note and the constraints.
     - ``logic_bench`` (RANGE changed four periods after START).
   * - 25
     - The model takes the fixed charge at the charge start as delivered at once. At the
       high-range empty pin, a charge of 0.86 us on the transistors, it reads about 4% short.
     - low
     - No change to the model. The limit and its figure are stated in the model note and the
       datasheet. COUNT agrees (3), and the 1.5 nF reading moves by about 0.01%.
     - A scratch high-range empty-pin conversion (not kept), stated in the model note.
   * - 26
     - The OTA's over-budget supply figure counted the 1 uA that antalon_isrc sources into ibias,
       which the plan books to the current source.
     - low
     - The branch deck prints the OTA's own supply pin too. It draws 19.19 uA to 19.62 uA with
       no mismatch, and 18.28 uA to 20.05 uA over 30 samples at each corner, two of 90 over 20 uA,
       so the item stays in ``signoff/pending`` with those figures.
     - ``tb/runs/ota_branch.spice`` (schematic), with 30 samples at each corner.
   * - 27
     - The OTA note still gave the macro's power as 43.0 uW and said that the power bench had not
       run on the rebiased OTA.
     - low
     - The note gives the clean-clone CI run's 47.3 uW.
     - ``supply_power`` in ``.ci/run``.
   * - 28
     - In cancel mode the buffer lags SENSE by C_L / gm, so the guard takes a charge that grows as the
       sensor shrinks and is not removed by the empty pin. With 100 pF of guard load and 150 uS the
       22 pF over 10 pF ratio was off by 8% to 11%, and an empty pin with its 5 pF on the guard could
       not be followed at all.
     - high
     - A 4.75 pF MIM floor capacitor is switched onto SENSE in cancel mode, so the empty pin ramps as
       in the normal mode. The guard load is capped at 33 pF and the buffer's gm held at 100 uS or
       more at every corner. The datasheet gives the two-point trim for large guards.
     - Rows ``cancel_residual_low`` (10 pF and 22 pF, Cg = 5 pF and 50 pF) and
       ``cancel_ratio_error`` on the bench ``cancel_low``, and ``cancel_residual_high`` on
       ``cancel_high``, at every corner.
   * - 29
     - 150 uS from 8 uA is out of reach at ff_hot, and buying it would spend the power margin.
     - high
     - Buffer budget of 10 uA for gm of at least 100 uS into at most 33 pF. The buffer's pair runs
       at gm/ID about 23 at ff_hot (``doc/antalon_shield.rst``).
     - ``cancel_power`` (power bench in cancel mode, tt), the ``shield`` bench's printed gm and
       supply current, ``shield_pm``, and the model bench's buffer gm in cancel mode.
   * - 30
     - After CANCEL rises, SHIELD slews 0.9 V into its load during a precharge that is too short, and
       what is left when sw_fb opens moves SENSE by up to 53 times itself at the empty pin.
     - high
     - SHIELD_ON follows the synchronised CANCEL between conversions, is held through each, and any
       change of mode since the last conversion gives that conversion the 192-cycle precharge.
     - ``cancel_mode_change`` on ``cancel_low`` at every corner (empty pin and 22 pF after CANCEL
       rises, and after it falls and rises again, against the same conversion held); the logic
       bench's cancel cases.
   * - 31
     - The follower's load in cancel mode falls to the macro's own 0.5 pF plus a small guard in
       series with its load, and its phase margin to 28 to 54 degrees.
     - high
     - The floor capacitor keeps the follower's load near 5 pF in every mode.
     - ``cancel_follower_pm`` on the stability bench in cancel mode, empty pin, Cg = 0, 2, 5 and
       50 pF, C_L = 10 pF and 33 pF, at every corner.
   * - 32
     - The cancel rows would push CI past 40 minutes.
     - medium
     - antalon_afe carries antalon_shield, so the normal rows run once and judge the normal mode
       with the buffer present; ``cancel_low`` serves three rows; the cancel ripple runs four phases
       in CI and eight in ``make cancel-sweep``; ``.ci/run`` prints its wall and CPU time.
     - ``.ci/run``, and ``doc/runs/ci_time.txt``.
   * - 33
     - The count lay 1.01 periods from SENSE's own crossing at 22 pF and tt, because the comparator
       decides about half a period after SENSE crosses while the count was centred on the latch.
     - medium
     - The TRIP synchroniser's first flop samples on the falling edges, so the count is the whole
       periods from the charge start to the latch and centres on SENSE's crossing for delays near
       half a period. Against the latch the count now lies between -1 and 0 periods.
     - Project rows ``count_error_sense`` (conv_low) and ``count_error_sense_high`` (conv_high) at
       every corner; the latch rows ``function``, ``function_tt`` and ``count_error_high``.
   * - 34
     - The offset bench read SENSE with REF, CMP and CHG held low, so it left out the kick at the
       charge start (15.6 fC at tt, about 2.9 mV on the empty pin).
     - medium
     - The row is kept as it is, and the bench prints SENSE at the ramp's start beside it as a
       separate fixed term, which the datasheet states.
     - offset bench (``residual_offset`` and the printed kick term).
   * - 35
     - The high-range empty pin converts in 0.86 us and sees only part of the kick's tail, which the
       reviewer estimated at 0.3% on 100 pF after the empty pin is subtracted.
     - medium
     - Measured as a recorded run; see ``doc/runs/`` for the figure and whether a change was needed.
     - The kick record under ``doc/runs/``.
   * - 36
     - A START held high through reset started a conversion, because the edge detector's last value
       reset to 0.
     - low
     - The START synchroniser and edge detector reset high, so START must be seen low first.
     - ``logic_bench`` (START held high through reset).
   * - 37
     - The logic drove the analog controls from ideal bridges at a parameter level, so the ripple did
       not reach the switches' gates and no real driver stood between logic and analog.
     - medium
     - The kit's sky130_fd_sc_hd__buf_2 as transistors on the macro's VDD drive every analog control.
     - ``ripple_shift``, ``cancel_ripple_shift`` and every conversion row.
   * - 38
     - The power-up wait rested on one tt run, and the datasheet said that sw_fb opens one cycle
       before the charge, where the RTL opens it half a cycle before.
     - low
     - Power-up recorded at tt, ss_cold and ff_hot, the worst stated; the text corrected.
     - ``make powerup`` (``doc/runs/powerup.md``).
   * - 39
     - The guard's lag reads as a term in one over the sensor, which neither the empty-pin
       subtraction nor a two-point trim removes. 22 pF over 10 pF with a 50 pF guard read 4.35% to
       7.26% off over the corners, and on the high range SHIELD slews at the empty pin.
     - high
     - The cancel-mode ratio error is stated per guard, range and corner in the datasheet from the
       benches. The model gains a calibration that fits t = alpha (C + C0) + beta / (C + C0) from the
       empty pin and two references and reads C from the quadratic, and takes the guard's slew from
       the pair's current. The large-guard ratio rows stay pending until the guard loop loses its lag.
     - Project rows ``cancel_ratio_error_large`` and ``cancel_ratio_error_large_high`` (in
       ``signoff/pending``), ``cancel_ratio_error``; ``make cancel-calibration``
       (``doc/runs/cancel-calibration.md``).
   * - 40
     - ``cancel_mode_change`` judged whole counts, so it passed any shift under a period, against a
       budget of about 0.08 period, and no bench converted after CANCEL falls.
     - medium
     - The row judges the crossing difference at 0.1 period, and the count difference is printed.
       cancel_low holds pairs after CANCEL rises, after it falls (the guard on the pulled-down
       SHIELD) and after it falls and rises again between two conversions. Without the clock the
       latch's crossing carries the quantisation of the 20 ns step, so the difference of SENSE's own
       crossings is printed beside it (0.029 period at ff_hot where the latch's reads 0.080).
     - ``cancel_mode_change`` on cancel_low at every corner.
   * - 41
     - cancel_low's START schedule, not its limit, decided whether the bench gave figures: a buffer
       at half its current lost the second START.
     - medium
     - STARTs are spaced for the residual that the 5% limit allows, and a START that comes while a
       conversion runs is named and fails the bench.
     - ``tests/test_sequence.py`` (a START while running); cancel_low with the buffer's tail halved
       (``doc/runs/cancel-low-half-tail.md``).
   * - 42
     - The cancel benches repeated simulations and their CPU time was under-counted: the cancel power
       run re-simulated the logic windows, and each cancel ripple run the same quiet conversion.
     - medium
     - One power run holds one set of logic windows and an analog deck for each mode; one
       cancel_ripple deck a corner holds the quiet conversion and four rippled ones; every bench is
       timed alone.
     - ``.ci/run``'s step times; ``doc/runs/ci_time.txt``.
   * - 43
     - Centring the count on SENSE left the locked function row at 0.938 period at ff_hot, at the
       edge of its limit.
     - medium
     - A fixed delay of about 0.16 period in the trip's path, with project rows on both count errors
       at 0.9 period. Not built in this revision.
     - Listed in ``signoff/pending`` (``count_margin``).
   * - 44
     - A margin of 0.15 period on both count errors is out of reach with the half-period grid,
       and shortening the comparator's delay would need four times its wu / dV.
     - high
     - Rows at 0.9 period with the fixed delay of finding 43, 220 pF on the high range named as the
       binding ramp. Not built in this revision.
     - Listed in ``signoff/pending`` (``count_margin``).
   * - 45
     - The named levers alone would not bring CI under 150 CPU-minutes, and a third of the printed
       figure lay outside what single bench runs showed.
     - high
     - ``.ci/run`` prints the wall and CPU time of each step. The benches that judge crossing times
       alone run from generated controls without the clock, with a largest step of 20 ns, and the
       scatter that leaves is recorded beside each bench's CPU time.
     - ``.ci/run``; ``doc/runs/ci_time.txt``.
   * - 46
     - The fit a + b t + c / t is a first-order inverse only: at Cg = 50 pF it leaves 22 pF 1.08%
       high.
     - medium
     - The three-term fit t = alpha (C + C0) + beta / (C + C0), read from the quadratic.
     - ``tests/test_model.py``; ``make cancel-calibration``, which prints both forms' residuals.
   * - 47
     - A generated sequence can't follow the sequencer's history and the trip: the long precharge
       after any change of CANCEL, and a charge that ends on the trip.
     - medium
     - Each generated bench's controls come from a run of the RTL on the bench's own START, RANGE
       and CANCEL, with each trip placed after the model's crossing with margins for every corner.
       Every generated sequence is held to the cosim logic within 1 ns, the post fails when a
       transistor trip comes after its generated charge end, and no row that judges a count uses a
       generated sequence.
     - ``tests/test_sequence.py`` on every generated deck, cancel_low's toggle included; the
       conversion post (``tests/test_conversion.py``).
   * - 48
     - No bench could judge the high-range large-guard row: cancel_high held only 220 pF with and
       without the guard.
     - medium
     - cancel_high holds the empty pin and 100 pF with the guard beside 220 pF with and without it,
       and its post forms the high-range guarded ratio.
     - cancel_high at every corner (``cancel_ratio_error_large_high``).

Lesser points of the same review were mended beside them: the shield bench takes the floor
plate's leakage from a transient, because the MIM blocks DC at an operating point; cancel_ripple's
quiet conversion trips before VDD's centre step; and the model's guard slews at the pair's current.

The crossings that the specification's ranges allow (ff and ss at 1.71 V and 85 C, ff at 1.71 V and
-40 C, ss at 1.89 V and 85 C, and passives against transistors) are run by ``make crossings`` on the
stability, isrc, offset and conv_low benches and kept in ``doc/runs/crossings.md``.
