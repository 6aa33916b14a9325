antalon_ota
===========

Design
------

antalon_ota is a folded-cascode OTA with an nfet_01v8_lvt input pair and a single-ended output. It
serves as the unity-gain follower during auto-zero and as the open-loop comparator during the
charge. inp is the non-inverting input (VCM in auto-zero, VTH in the charge) and inn is SENSE, so
the output is high while SENSE ramps up towards VTH and falls at the trip.

Each cascode branch carries the folding current less half the tail, so it is the small difference
of two large mirrored currents. The bias is built so that this difference is both large and well
matched:

- Every bias comes from the 1 uA that antalon_isrc sources into ``ibias``. Two nfet_01v8 1/8
  units, diode-connected, sink it at 0.5 uA each (gm/ID about 11 at tt).
- Twenty-four of the same units make the 12 uA tail. Two more sink 1 uA from two pfet_01v8 4/8
  diode units (gm/ID 10 at tt), and seventeen pfet units on each folding node give 8.5 uA.
- That leaves 2.5 uA in each cascode branch by design. We measured 2.37 uA to 2.53 uA (table
  below).
- Every mirror is a count of units of one size, because a wide device does not scale with W in
  the kit's models (see the failure note on mirror widths). The reference diode, the pfet diode
  and its sink are two units each, so no single device sets a branch current (see the failure
  note on starved cascode branches).

The pfet cascodes are lvt 8/1, the nfet cascodes nfet_01v8 4/1, and the bottom mirror is 4/4 with
its gates on the cascode drain. The pfet cascode gate comes from two lvt 0.42/10 diodes in
parallel on one nfet unit, and the nfet cascode gate from two nfet 0.42/8 in series on one pfet
unit. They leave the folding sources 0.28 V to 0.37 V of VSD and the mirror 0.27 V to 0.31 V of VDS
over the three corners. A cascode gate error moves only headroom, so these legs carry a single
unit each.

The pair is 160 um a side (four 40/1 fingers) and runs in weak inversion, at gm/ID 22 at ff_hot by
the nfet_01v8_lvt table. A 1 pF MIM capacitor holds inp steady against the tail's swing, which the
pair's gate capacitance would otherwise couple into inp through sw_ref.

The layout must match these groups, as the netlist lists them:

- nfet units: ``xbias``, ``xtail``, ``xpbias_sink``, ``xpcas_sink``, ``xref_sink``
- pfet units: ``xpbias``, ``xfold_p``, ``xfold_n``, ``xncas_source``, ``xlift_source``
- the input fingers ``xinp`` and ``xinn``, interdigitated
- ``xcasp_p`` with ``xcasp_n``, ``xcasn_p`` with ``xcasn_n``, ``xmir_p`` with ``xmir_n``

Clamp
-----

While ``cmp`` is high, a pfet clamp (``xclamp``) from ``out`` to vss holds the output just above the
inverter's threshold, so the trip does not wait for a swing from the rail. Its gate comes from a
reference chain that loads ``vrep`` only with the gate of ``xlift``:

- ``xlift`` (lvt 1/1) follows vrep up by one VSG, on one pfet unit (0.5 uA).
- Four drop devices (lvt 1/1, at a lower current density) come back down to ``clamp_ref``, 0.11 V to
  0.14 V above vrep.
- Eight reference units (lvt 1/0.5) hang one VSG below ``clamp_ref`` at ``clamp_gate``, on three
  nfet units in series (about 0.17 uA).
- ``xclamp`` is one reference unit with its source on ``out``.

When ``out`` equals vrep, ``xclamp`` passes about an eighth of a reference unit's current, reduced
again by the step above vrep, about 1 nA. That current shifts the trip by I/gm and is not stored by
auto-zero, because the clamp is off in the follower. ``xclamp`` must keep the reference unit's W and L (see
the failure note on clamp length). A 0.42/0.15 nfet in the clamp's drain, driven by ``cmp`` through
the block's own two inverters, turns the clamp off in the follower.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Note
   * - inp
     - input
     - non-inverting input, VCM or VTH through sw_ref
   * - inn
     - input
     - inverting input, SENSE
   * - out
     - output
     - to sw_fb and to antalon_comp_out
   * - ibias
     - input
     - 1 uA sourced by antalon_isrc, sunk by the OTA's diode (0.69 V to 0.78 V)
   * - cmp
     - input
     - clamp enable, active high, through a local inverter
   * - vrep
     - input
     - replica inverter threshold from antalon_comp_out, gate load only
   * - vdd, vss
     - supply
     -

Results
-------

Every figure is from the schematic, with junction areas and estimated wire capacitors. The runs
are:

- **branch**: ``tb/runs/ota_branch.spice``, the four leaves wired as in the offset bench with the
  follower closed and the clamp off, inputs at VCM and at VTH. It reads the cascode branches by
  device name, so it serves the schematic only. With no mismatch it ran in plain ngspice with the
  ``antalon.kit`` header of the corner. The mismatch table came from ``signoff sim`` with 30
  samples at each corner, through a scratch configuration (not kept) that includes
  ``signoff/antalon.toml`` and adds this deck as a bench with a 30-sample row.
- **gm**: ``tb/runs/ota_gm.spice`` in plain ngspice. The OTA output is held by a voltage source,
  gm is taken over 1 mV of input and the output conductance over 10 mV of output.
- **stability** and **offset**: the sign-off benches under ``signoff sim signoff/antalon.toml``,
  at the rows' corners, parameters and samples. The offset bench holds the OTA output at vrep with
  its own source during the trip search, finds the trip by a secant search on SENSE to 10 uV, and
  reads the clamp current as the change of that source's current when the clamp is disabled.
- **conv_low**: ``signoff sim signoff/antalon.toml conv_low`` at each corner. The delay is the
  latch crossing less the moment SENSE passes VTH plus its stored offset, for the 22 pF sensor.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Supply current with the bias, uA
     - 20.42
     - 20.19
     - 20.63
     - branch
   * - Supply pin alone, uA
     - 19.42
     - 19.19
     - 19.62
     - branch
   * - Cascode branch current, inputs at VCM / VTH, uA
     - 2.49 / 2.44
     - 2.43 / 2.37
     - 2.53 / 2.49
     - branch
   * - Folding source VSD / mirror VDS, V
     - 0.332 / 0.295
     - 0.284 / 0.275
     - 0.365 / 0.306
     - branch
   * - Tail VDS, inputs at VCM, V
     - 0.439
     - 0.372
     - 0.499
     - branch
   * - Follower gm at 0.9 V, uS
     - 150.3
     - 176.3
     - 131.1
     - gm
   * - DC gain, out 0.6 V / 1.2 V, inputs at 0.9 V, dB
     - 75.7 / 69.3
     - 75.8 / 68.6
     - 75.4 / 70.7
     - gm
   * - DC gain, out 0.6 V / 1.2 V, inputs at 1.25 V, dB
     - 75.2 / 68.7
     - 75.2 / 67.9
     - 74.9 / 70.1
     - gm
   * - Phase margin, low range, at 5 / 27 / 225 pF, degrees
     - 72.4 / 86.5 / 89.6
     - 69.0 / 85.3 / 89.4
     - 74.2 / 86.9 / 89.6
     - stability
   * - Phase margin, high range, at 5 pF / 225 pF / 4 nF, degrees
     - 73.1 / 89.6 / 90.0
     - 70.3 / 89.5 / 90.0
     - 74.7 / 89.6 / 90.0
     - stability
   * - Unity-gain frequency at 5 pF, low range, MHz
     - 4.49
     - 5.02
     - 3.96
     - stability
   * - Clamp current at out = vrep, nA
     - 0.655
     - 0.525
     - 0.971
     - offset
   * - Trip shift from the clamp, uV
     - -4.3
     - -2.9
     - -7.3
     - offset
   * - Residual offset, mV
     - -0.100
     - -0.116
     - -0.074
     - offset
   * - Comparator delay at 22 pF, ns
     - 121.5
     - 133.2
     - 126.1
     - conv_low

The residual offset of about -0.1 mV is mostly the charge that the small sw_fb injects into the
5 pF pin when it opens.

Mismatch
--------

An earlier version of this note gave 30 offset samples run in plain ngspice with ``antalon.kit
--mismatch --seed N`` (sigma 0.050 mV, range -0.217 mV to 0.032 mV). Those are not signoff's
samples, and under signoff's seeds the circuit of that time had a sample at +1.40 mV (sample 16,
with a starved cascode branch), which that table did not show. It is replaced by the tables
below, all made with ``signoff sim`` on the circuit as it stands, and read sample by sample.

Branch current over 30 samples at each corner (branch run), inputs at VTH, where it is lowest:

.. list-table::
   :header-rows: 1

   * - Corner
     - No mismatch, uA
     - Mean, p / n side, uA
     - Sigma, p / n side, uA
     - Lowest sample, uA
   * - tt
     - 2.44
     - 2.40 / 2.41
     - 0.116 / 0.127
     - 2.16
   * - ss_cold
     - 2.37
     - 2.32 / 2.33
     - 0.130 / 0.143
     - 2.06
   * - ff_hot
     - 2.49
     - 2.45 / 2.46
     - 0.109 / 0.119
     - 2.23

The widest spread is 0.143 uA (1 sigma) at ss_cold, so 3 sigma is 0.43 uA against 2.37 uA with
no mismatch, and the lowest of the 90 samples is 2.06 uA.

Follower phase margin at 5 pF on the low range, 30 samples at each corner (stability, the
follower_pm_mismatch row):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean, degrees
     - Sigma, degrees
     - Range over 30 samples, degrees
   * - tt
     - 72.35
     - 0.30
     - 71.70 to 72.81
   * - ss_cold
     - 68.86
     - 0.35
     - 68.04 to 69.38
   * - ff_hot
     - 74.12
     - 0.26
     - 73.57 to 74.55

Offset bench, 30 samples at tt (``signoff sim signoff/antalon.toml offset``, the samples of the
residual_offset rows):

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range over 30 samples
   * - residual_offset_mv
     - -0.100
     - 0.008
     - -0.119 to -0.081
   * - stored_offset_mv
     - -0.06
     - 0.78
     - -1.23 to 1.59
   * - clamp_current_na
     - 0.70
     - 0.37
     - 0.17 to 1.76
   * - clamp_shift_mv
     - -0.0046
     - 0.0024
     - -0.0114 to -0.0011

Every sample lies inside the specification's 1 mV, and mean plus and minus 3 sigma is -0.125 mV
to -0.075 mV. The stored offset spreads by 0.78 mV (1 sigma), while the residual, stored less trip, stays
within 0.02 mV of its mean in every sample, because auto-zero stores the offset that the trip then
shows.

``make mismatch-300`` runs the offset and stability benches at tt with 300 samples (``signoff sim
... --corner tt --samples 300``) and keeps signoff's output, its row table and every sample's
figure in ``doc/runs/mismatch-300.md``. On the extracted core its run took 13.4 minutes on 8 cores:

.. list-table::
   :header-rows: 1

   * - Figure
     - Sigma
     - Range over 300 samples
     - Samples outside the limit
   * - residual_offset_mv
     - 0.013
     - -0.106 to -0.032
     - none
   * - phase_margin_deg at 5 pF
     - 0.32
     - 70.58 to 72.65
     - none

The same target run on the schematic of the rebiased OTA, before the core was drawn, gave -0.128 mV
to -0.059 mV and 71.45 to 73.35 degrees over its 300 samples.

Extracted layout
----------------

The OTA is drawn (see the layout note), and the sign-off benches simulate its extracted netlist
with the current source and switches extracted too. The figures below come from the clean-clone
CI run of ``signoff/antalon.toml`` on that layout, except the delays, which come from
``make slow-ramps`` (``doc/runs/slow-ramps.md``) on the same netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Phase margin, low range, at 5 / 27 / 225 pF, degrees
     - 71.8 / 86.3 / 89.6
     - 68.3 / 85.0 / 89.4
     - 73.5 / 86.7 / 89.6
   * - Phase margin at 5 pF, 30 samples, degrees (follower_pm_mismatch)
     - 71.0 to 72.7
     - 67.5 to 69.4
     - 72.8 to 74.2
   * - Residual offset, 30 samples, mV (residual_offset_every_sample)
     - -0.088 to -0.033
     - -0.117 to -0.076
     - -0.085 to 0.013
   * - Comparator delay at 22 pF / 150 pF on the low range, 1 nF on the high range, ns
     - 143 / 287 / 276
     - 148 / 291 / 273
     - 143 / 290 / 276

The drawn OTA costs about 1.5 degrees at 5 pF against the schematic, nearly all of it through the
wiring on fold_p and fold_n. The comparator's delay grows as the ramp slows, from about 145 ns at
22 pF to about 290 ns at 150 pF on the low range, so the count lies within one period of the
latch's crossing, which the rows judge, but up to 1.4 periods from SENSE's own crossing at the
slow ramps. The plan's figure of 200 ns at the slowest ramp does not hold, and no row depends on it.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Budget
     - Limit
     - Figure
     - Run and corner
   * - Supply pin current
     - 20 uA
     - 19.62 uA with no mismatch, 20.05 uA in the worst of 30 samples (2 of 90 over)
     - branch, ff_hot; samples at tt, ss_cold and ff_hot
   * - Cascode branch current
     - 2 uA, 3-sigma spread well under that
     - 2.37 uA, 3 sigma 0.43 uA, lowest sample 2.06 uA
     - branch, ss_cold, 30 samples
   * - Follower gm
     - 120 uS at ff_hot
     - 131.1 uS
     - gm, ff_hot
   * - DC gain, out 0.6 V to 1.2 V
     - 66 dB
     - 67.9 dB
     - gm, ss_cold, inputs at 1.25 V, out 1.2 V
   * - Comparator delay
     - 200 ns at 8.9 mV/us, every corner
     - 133.2 ns in the 22 pF conversion (about 9 mV/us)
     - conv_low, ss_cold
   * - Phase margin at 5 pF
     - 65 degrees
     - 69.0 degrees, 68.04 degrees over 30 samples
     - stability, ss_cold
   * - Clamp current at out = vrep
     - 12 nA, every corner
     - 0.971 nA at ff_hot, 1.76 nA over 30 samples at tt
     - offset

The plan books the 1 uA that antalon_isrc sources into ibias to the current source, so the OTA's
budget is judged on its own supply pin. With no mismatch that pin draws 19.19 uA to 19.62 uA. Over
30 mismatch samples at each corner it spreads from 18.28 uA to 20.05 uA, and two of the 90 samples
are over 20 uA, the worst at ff_hot (sample 27). Those samples came from ``signoff sim`` with
``--schematic`` on a scratch configuration (not kept) that includes ``signoff/antalon.toml`` and
adds ``tb/runs/ota_branch.spice`` as a bench with a 30-sample row on ``pin_vcm_ua``. The spread
comes from the two-unit reference diodes that every mirror copies. Cutting one tail unit (0.5 uA)
would leave about 126 uS of follower gm at ff_hot against the 120 uS budget, but it splits a
two-finger drain column of the drawn tail, and it was not attempted, so the item stays in
``signoff/pending``. The macro's supply_power row is met at 47.3 uW against the specification's
75 uW (clean-clone CI run, extracted core).

Not run
-------

- Offset mismatch ran at tt only, which is where the residual offset rows are judged.
- The delay ran at one slope and on the low range only. The model bench measures delay against
  slope.
- The input range at ss_cold (gm from 0.85 V to 1.25 V) was not measured again on this circuit.
- The lift source's length, which sets the clamp current, was chosen on the earlier bias, where
  scratch runs at tt gave 0.95 nA and 123 ns of delay for 2/4 and 17.4 nA and 73 ns for 2/8. It was
  not swept again. Its pfet
  unit now carries 0.5 uA, close to the 0.45 uA of that choice.
- No run covered the crossings of process, supply and temperature beyond the three corners, the
  supply ripple, or auto-zero settling at 255 pF.
- The stability bench breaks the loop at the gate of the pair, so SENSE does not carry the pair's
  gate capacitance (about 0.5 pF) in the AC run. That raises the unity-gain frequency a little and
  makes the margin slightly pessimistic.
- The branch run reads devices by their schematic names. The sign-off benches do not: the offset
  bench reads the clamp at its own output-hold source.
