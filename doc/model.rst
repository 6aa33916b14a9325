Converter model
===============

Design
------

The model in ``python/antalon/model.py`` predicts a conversion's crossing time and count from a
handful of block parameters. The crossing time runs from the falling clock edge that starts the
charge to the latch output through VDD/2, as ``antalon.conversion`` measures it on a transistor
run. It is the sum of three terms:

- the ramp, the integral of C_total(V) dV / I(V) from VCM + e to VTH, where
  C_total = C_sensor + 5 pF + C_macro(V) and e is what precharge and auto-zero leave unsettled. The
  stored offset and the comparator's offset cancel, so the step is VTH - VCM less e;
- the fixed charge Q_kick that the steering and the OTA put into SENSE at the charge start, as
  -Q_kick / I(VCM + e);
- the comparator's delay t_d(S) at the ramp slope S = I(VTH) / C_total(VTH), interpolated on log
  axes between the measured slopes, and extrapolated from the end segments beyond them.

Precharge starts from SENSE at VTH, where the last conversion leaves it. The VCM pin (1 kOhm,
10 pF) and sw_pre into C_total form a two-node RC network, solved exactly over 16 cycles (low
range) or 192 cycles (high range). The gap that follows holds SENSE. Auto-zero then removes the
error at the follower's current limit until it falls below I_limit / gm, and exponentially after
that with tau = C_total (1/gm + R_fb). This is the plan's series form. The OTA's output is a
current, so the true time constant is closer to C_total / gm, and the series form overstates it by
the factor 1 + gm R_fb. The high range runs 511 cycles with both sw_fb closed and its last cycle on the
small one alone. The charge starts half a cycle into the second gap.

The count is the whole periods from the charge start to the crossing (the crossing time in periods
rounded down), because the charge starts on a falling edge, the TRIP synchroniser's first flop
samples on the falling edges and the logic subtracts the synchroniser's latency. A count below 2
means that the trip was there when the latch was armed, and a count of 4095 or more means no trip
came in time. Both read 4095 with OVF. ``tests/test_model.py`` holds the cases of the logic's own
testbench, whose trip table the model writes.

In cancel mode the guard Cg joins SENSE to SHIELD, and the buffer drives SHIELD into its load C_L
with a current gm (A V_SENSE - V_SHIELD), limited to its pair's current:

    (C_s + Cg) dV_SENSE/dt - Cg dV_SHIELD/dt = I(V_SENSE)
    -Cg dV_SENSE/dt + (C_L + Cg) dV_SHIELD/dt = i_buffer

The model steps this pair by backward Euler, because a fast buffer makes it stiff, from SHIELD
settled at A V_SENSE. On a steady ramp of slope S SHIELD lags by C_L S / gm, so the guard adds
Cg (C_L S / gm + (1 - A) 0.3 V) of charge. The pin's parasitic is all on the guard (no 5 pF to
ground), the own capacitance and kick come from the charge deck run in cancel mode (floor switched
on), gm, A and the current limit from ``tb/shield.spice``, and precharge and auto-zero see
Cg (1 - A) besides C_s. The current limit is the pair's current (``pair_ua``), not the buffer's
supply current, because the tail's diode branch never reaches SHIELD. In the model bench at tt
(schematic of antalon_shield) they are 9.34 uA and 9.73 uA. The
model bench compares this with a 22 pF conversion with a 50 pF guard and a 33 pF load
(``tb/model/cancel_conversion.spice``) and prints it as ``cancel_crossing_error_pct``, which is the
row ``model_cancel_agreement``. ``make cancel-sweep`` sweeps the residual against Cg and C_L.

Calibration subtracts the empty pin and trims the gain at one reference:
C = (N - N_empty) C_ref / (N_ref - N_empty). The smaller of the two counts is taken as the empty
pin, so the trim does not depend on the order of the readings.

Other benches use the model's design values through this entry point:

.. code-block:: python

   from antalon.model import nominal_parameters, crossing_time, count_of
   parameters = nominal_parameters()            # 0.25 uA and 2 uA, VCM 0.9 V, VTH 1.2 V, 5 pF pin
   t = crossing_time(parameters, 22e-12, False)  # 32.4 us
   count, overflow = count_of(t)                 # 129, False

``nominal_parameters`` holds design values and no simulation. It has no delay, fixed charge, own
capacitance or settling terms.

Parameters
----------

The bench ``model`` in ``signoff/antalon.toml`` runs eight decks, at most three at a time, on the
netlists that signoff hands it: the extracted antalon_ota, antalon_isrc and antalon_sw with the
estimated wiring of antalon_afe, and the schematics of antalon_comp_out and antalon_shield. One run
a corner gives both modes. Only the charge deck declares the mode (``.param cancel``), so it runs
twice, and each of its runs writes its own files. The other block decks, the shield deck and both
transistor conversions run once. No parameter is carried over from an earlier run. The block decks wire the leaves as antalon_afe does, which
``tests/test_wiring.py`` checks, and hold their controls from bench sources.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Parameter
     - Deck
     - Measurement
   * - I(V), both ranges
     - ``tb/isrc.spice``
     - DC sweep of SENSE from 0.9 V to 1.25 V in 50 mV steps, controls as in an armed charge
   * - t_d(S), nine slopes from 0.5 V/us to 0.25 mV/us
     - ``tb/model/comparator.spice``
     - Static trip point by bisection with the OTA output held at vrep, then ramps through 1 kOhm
       and the 5 pF pin, low-range charge state, clamp on, latch armed at 0.25 us. The delay runs
       from SENSE crossing the trip point to the latch output at VDD/2
   * - Q_kick and C_macro(V), both ranges
     - ``tb/model/charge.spice``
     - SENSE held at VCM through the charge start (controls with 2 ns edges, latch armed one period
       later). The fixed charge is the current's integral over 20 us less its settled value. A
       triangle of SENSE from 0.88 V to 1.22 V and back at 85 mV/us then gives C_macro(V) as the
       difference of the falling and rising currents over twice the slope
   * - R_pre, R_fb small and large, gm, current limits
     - ``tb/model/switches.spice``
     - sw_pre at 1 mV across it from 0.9 V to 1.2 V (mean taken), each sw_fb at VCM with the OTA
       output held 1 mV above SENSE, gm from 1 mV of SENSE around VCM, and the limits at 100 mV
       either side
   * - gm, A and the current limit of the guard buffer
     - ``tb/shield.spice``
     - gm from the broken loop with two guard loads, A as the least small-signal gain of copies at
       0.9 V and 1.2 V, and the pair's current as what a copy steered wholly to its SENSE side
       sources into SHIELD held at 1.05 V
   * - Transistor crossing times
     - ``tb/model/conversion.spice``, ``tb/model/cancel_conversion.spice``
     - The front end with the controls that a run of the logic's RTL gives (no clock, steps of up
       to 20 ns), 22 pF on the low range, SENSE starting at 1.2 V, the second in cancel mode with a
       50 pF guard and a 33 pF load

Figures
-------

The crossing and calibration figures below come from the model with parameters from block
simulations of the extracted core at that corner. The transistor crossing time comes from the
22 pF conversion of the same run, and the capacitance, fixed charge, delay and gm rows are the
block simulations' own figures, all on the extracted core. The runs were
``signoff sim signoff/antalon.toml model --corner CORNER`` on this revision.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model crossing time, 22 pF, low range (``model_crossing_us``)
     - 33.284 us
     - 33.350 us
     - 33.239 us
   * - Transistor crossing time, extracted core (``transistor_crossing_us``)
     - 33.266 us
     - 33.409 us
     - 33.325 us
   * - ``crossing_error_pct`` (model_agreement, at most 1%)
     - 0.054%
     - 0.177%
     - 0.256%
   * - ``calibrated_error_pct`` (model_calibration, at most 0.5%)
     - 0.051%
     - 0.041%
     - 0.061%
   * - Own capacitance on SENSE, mean over the ramp, low and high range, CANCEL = 0
       (``macro_capacitance_low_ff``, ``macro_capacitance_high_ff``)
     - 783 fF, 870 fF
     - 787 fF, 873 fF
     - 791 fF, 876 fF
   * - Fixed charge at the charge start, low and high range
     - 15.6 fC, 137.7 fC
     - 15.6 fC, 144.8 fC
     - 17.0 fC, 130.9 fC
   * - Comparator delay at the 22 pF slope, model and transistors
     - 147.0 ns, 140.6 ns
     - 146.8 ns, 145.5 ns
     - 153.1 ns, 140.6 ns
   * - Follower gm
     - 150 uS
     - 176 uS
     - 131 uS

The own capacitance is about 2.8% of the 27.8 pF at 22 pF, so the model needs it. It includes the
guard buffer's input and the open floor of antalon_shield. On the low range at tt it lies between
about 660 fF and 790 fF up to 1.14 V and rises over the last 60 mV before the trip point, where the
OTA's inverting input device turns on (the charge deck's triangle in the run above). The fixed
charge is larger on the high range, mostly because the current settles slowly after the steering
(see the failure note on the fixed charge). Up to
4 nF on the high range the model's residual of precharge and auto-zero stays under 0.2 uV (tt), so
the calibration error is set by the counts' quantisation and by the delay's growth at slow ramps.

The fixed charge is taken as delivered at the charge start, while on the transistors it arrives
over the first microseconds of the charge. A charge that ends before then reads short in the model.
On the front end before the guard buffer joined it, a scratch deck (not kept) that converted the
high-range empty pin on the extracted core took 0.857 us at tt and 0.853 us to 0.857 us at the
other corners, against 0.82 us in the model of that revision, about 4% short, with the same COUNT
of 3; the empty pin's count enters every trim, and at 1.5 nF that shortfall moved the reading by
about 0.01%. On this revision the model's high-range empty pin crosses 0.87 us after the charge
start at tt (``make model-transfer``), and no transistor conversion of it has been run.

At tt the model's transfer curve stays valid up to 850 pF on the low range and 6.8 nF on the high
range, and its ratio error with the empty pin subtracted is at most 0.20% from 10 pF to 255 pF
(against the 10 pF reading) and 0.28% from 100 pF to 4 nF (against the 100 pF reading). Most of it
is the comparator's delay, which grows as the ramp slows. The curve from the empty pin to 4095
counts on both ranges at tt is kept in
``doc/runs/model-transfer.md`` and ``doc/runs/model-transfer.csv`` (``make model-transfer``), and the
calibration at the three corners in ``doc/runs/model-calibration.md`` and
``doc/runs/model-calibration.csv`` (``make model-calibration``). Both come from the model with
parameters from block simulations of the extracted core.

In cancel mode the model bench at tt (``signoff sim signoff/antalon.toml model --corner tt``, block
decks and conversion on the extracted antalon_ota, antalon_isrc and antalon_sw with schematic
antalon_comp_out and antalon_shield) gave 33.537 us in the model against 33.506 us on the
transistors for 22 pF with the 50 pF guard, so ``cancel_crossing_error_pct`` was 0.091%.

Cancel-mode calibration
-----------------------

In cancel mode SHIELD lags SENSE by C_L S / gm, and Cg takes a charge that falls as the sensor
grows. The crossing time then carries a term in 1 / C besides the line, which neither the
empty-pin subtraction nor a trim at one reference removes. The model fits

    t = alpha (C + C0) + beta / (C + C0)

through three references. With x = C + C0, t x = alpha x^2 + beta is a quadratic in C, so its
second divided difference over the references is alpha and its first over the first two
references is alpha (C1 + C2 + 2 C0). With a and b the second divided differences of t C and t,
and p and q the first ones:

    2 b C0^2 + (2 a + b (C1 + C2) - q) C0 + a (C1 + C2) - p = 0

The root near -(a (C1 + C2) - p) / (2 a + b (C1 + C2) - q) is taken, because the other one runs off
to infinity as beta goes to zero. Then alpha = a + b C0, and beta follows from the first reference.
A reading solves alpha x^2 - t x + beta = 0 on the rising side of t(x):
C = (t + sqrt(t^2 - 4 alpha beta)) / (2 alpha) - C0. References that do not rise, or times that do
not rise with them, are refused (``guard_fit`` in ``python/antalon/model.py``).

The form C = a + b t + c / t through the same points is only a first-order inverse. On a
synthetic curve with C0 = 5.2 pF and beta / alpha = 13 pF^2, fitted through 0, 10 and 250 pF, it
gives c / alpha = -24.7 pF^2 and leaves 22 pF 1.08% high, while the three-term fit reads it exactly
(``tests/test_model.py``).

``make cancel-calibration`` reads 10 pF to 250 pF on the low range (references at the empty pin,
10 pF and 100 pF, and a second set at 10 pF, 47 pF and 220 pF) and 100 pF to 4 nF on the high range
(the empty pin, 220 pF and 1 nF), for Cg = 5, 10 and 50 pF with C_L = 33 pF. The figures below are
the worst errors of ``doc/runs/cancel-calibration.md`` over tt, ss_cold and ff_hot, from the model
with parameters from the block decks at each corner (extracted antalon_ota, antalon_isrc and
antalon_sw, schematics of antalon_comp_out and antalon_shield). They come from crossing times, so
the count's quantisation is not in them. The trim subtracts the empty pin and trims at the set's
largest reference.

.. list-table::
   :header-rows: 1

   * - Range, references
     - Cg
     - Three-term
     - a + b t + c / t
     - Empty pin and trim
   * - low, 0/10/100 pF
     - 5 pF
     - 0.034%
     - 0.035%
     - 1.27%
   * - low, 0/10/100 pF
     - 50 pF
     - 0.135%
     - 0.542%
     - 12.46%
   * - low, 10/47/220 pF
     - 50 pF
     - 0.040%
     - 0.083%
     - 13.45%
   * - high, 0/220/1000 pF
     - 5 pF
     - 0.112%
     - 0.119%
     - 1.12%
   * - high, 0/220/1000 pF
     - 50 pF
     - 0.148%
     - 0.145%
     - 6.23%

What the three-term fit leaves at small guards (about 0.03% on the low range and 0.1% on the high
range) is the same at Cg = 5 pF and 10 pF, so it comes from the other terms of the model, mostly
the comparator's delay, which grows as the ramp slows.

A fit holds at its own temperature only. Fitted at tt and read on the whole ss_cold or ff_hot
model, the three-term fit errs by -5.6% to +6.1% on the low range even at Cg = 5 pF, because those
corners also take the kit's low and high capacitor corners, which move the MIM floor (the charge
deck's own capacitance in cancel mode is 5.37 pF at tt, 5.95 pF at ss_cold and 4.82 pF at
ff_hot). Read on the tt model with only the buffer of ss_cold or ff_hot (gm of 137.8 uS and
104.0 uS against 118.8 uS), the lag alone moves the low-range reading by up to 1.00% at
Cg = 50 pF (ff_hot) and 0.10% at 5 pF, and the high-range reading by up to 0.21%.

With the pair's current as its limit, SHIELD slews in the model on the high-range empty pin with
Cg = 5 pF. The limit adds 2.6 ns to its 1.018 us crossing at tt (2.9 ns at ss_cold, 1.9 ns at
ff_hot), against 0.4 ns with the supply current as the limit. With 10 pF and 50 pF the model does
not reach the limit, and the empty pin takes 1.19 us and 1.97 us at tt. At 50 pF the empty pin lies
on the falling side of the fitted t(x) (C0 = 6.24 pF against the curve's minimum at 6.58 pF, tt),
so it would read back as 0.70 pF, but it is only a reference and is never read. From 100 pF to
4 nF the fit still leaves at most 0.148%.

Planted fault
-------------

``fault_circuit_model`` (``tests/faults/sw_ref_vcm_gate.patch``) drives the gate of sw_ref's
VCM-side pfet from ref_n instead of ref_p, in the schematic and the layout alike. During the charge
the reference input then sits between VCM and VTH, and the 22 pF conversion trips early. The model
takes the step as VTH - VCM, so its crossing time moves by under 2%, through the own capacitance
that the charge deck reads near the moved trip point. The comparator deck does see the moved trip
point but uses it only as the start of its delays. We applied the patch to a copy, ran
``make gds`` there and ran the model bench at each corner (extracted core, LVS matched):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``crossing_error_pct`` (transistors against model)
     - ``calibrated_error_pct``
     - Comparator deck's trip point
   * - tt
     - 74.0% (19.24 us against 33.47 us)
     - 0.025%
     - 1.075 V
   * - ss_cold
     - 70.5% (19.68 us against 33.56 us)
     - 0.051%
     - 1.079 V
   * - ff_hot
     - 59.5% (20.93 us against 33.37 us)
     - 0.051%
     - 1.091 V

On the revision that runs both modes from one set of block decks we applied the patch to a copy
again and ran the model bench at tt only. ``crossing_error_pct`` was 74.16% (19.45 us against
33.87 us), and ``cancel_crossing_error_pct`` 72.3%.

The slip that the design review named for this fault ties the gate of sw_ref's VTH-side pfet off, so that VTH
reaches the OTA through the nfet alone. We ran it at tt on the extracted core and rejected it. The
22 pF crossing moved by only 1.27% (33.308 us against 32.890 us), and the move came from a longer
comparator delay (570 ns against 142 ns), because the weak nfet no longer holds the OTA's input
against the tail's swing. The comparator deck sees that too, and at 0.5 V/us its latch did not set
within the ramp, so the bench stopped instead of moving a figure. We did not run it at ss_cold or
ff_hot on the extracted core.
