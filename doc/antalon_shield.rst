antalon_shield
==============

Design
------

antalon_shield drives the SHIELD pin as a unity-gain copy of SENSE in cancel mode, so that a guard
routed on SHIELD moves with the sensor's trace and its capacitance to SENSE (Cg) carries no charge.
It also holds the floor capacitor, a 4.7 pF MIM that is switched from SENSE to vss in cancel mode,
so that the follower and the empty-pin ramp keep a load of about 5 pF when the pin's parasitic
has become the guard. With ``on`` low the buffer draws no current, the floor's plate floats and
SHIELD is pulled to vss.

The buffer is a single-stage OTA closed as a follower. It has an nfet_01v8_lvt pair and an lvt pfet
mirror, and drives the guard load directly, so the load sets the dominant pole:

- The pair is four 30/1 fingers a side at about 4.5 uA. At ff_hot that is 0.0375 uA/um and gm/ID
  about 23 (nfet_01v8_lvt table, L = 1). The lvt pair's gm/ID peaks near 25 at ff_hot, so gm is
  set by the current and the budget of 100 uS needs about 9 uA of tail.
- The mirror is lvt, 60/3 a side as two 30/3 fingers, with a VSG of 0.74 V at ss_cold. A standard
  pfet would leave no room for the pair below 1.3 V of input there. L = 3 holds the output
  conductance to about 0.4% of gm, and the phase margin into 10 pF stays above 80 degrees.
- The sense-side drain would sit at the mirror diode while its source follows SENSE, and that
  device's output conductance alone cost about 1% of gain over the ramp in the first cut. A
  cascode (lvt 20/1) on that side takes its gate from an lvt 0.42/4 diode that hangs on the tail
  node, so the pair's drain follows its source about 0.11 V above it. The fbk side needs none,
  because its gate is its own drain.
- The tail is 38 nfet_01v8 units (0.5/16) on one diode unit, 0.25 uA each. The cascode diode's
  0.25 uA flows into the tail, so the pair carries about 9.25 uA.

Every current comes from two copies of antalon_isrc's core on the IREF gate line, 0.25 uA each:
one feeds the tail's diode and one the cascode diode. The cores repeat the current source's core
device for device, so ripple rectified in the reference diode reaches them as it reaches the
charge units. Supply current is 0.25 uA for the tail's diode plus 9.5 uA of tail, 9.75 uA at the
typical corner.

Power-down
----------

``on`` enters through two local inverters. With ``on`` low:

- standard-Vt pfets in the cores' drains open, so the cores carry no current,
- the tail's and the cascode's gates are pulled to vss,
- a standard-Vt pfet header cuts the mirror's supply, because the lvt mirror leaks tens of nA at
  ff_hot with no current in its diode,
- SHIELD is pulled to vss by a 1/0.5 nfet,
- the floor switch opens and the floor's plate floats.

The inverters, header and pull-downs use L = 0.5, because a 0.15 um pfet leaks about 30 nA at
ff_hot with the supply across it (see the failure note on leakage when off).

Floor capacitor
---------------

The floor is three 28 um x 28 um MIM capacitors (sky130_fd_pr__cap_mim_m3_1), 4.75 pF at tt,
5.34 pF at ss_cold and 4.20 pF at ff_hot, with the top plate on SENSE. The switch is a 10/0.15
nfet_01v8 between the bottom plate and vss. Its gate sees the whole supply, so a standard-Vt
device suffices. It is 70 Ohm to 86 Ohm over the corners, under 0.5 ns with the MIM. The kit's lvt devices would leak
into the floating plate, and the floor would then charge during a normal-mode ramp. Off, SENSE sees
the plate's junction in series with the MIM and no path to DC. In the layout the bottom plate (met3)
must be the switched plate, so that its own capacitance to the substrate is in series with the MIM
when the floor is off.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Note
   * - sense
     - input
     - the buffer's non-inverting input and the floor's top plate
   * - fbk
     - input
     - the buffer's inverting input; antalon_afe ties it to shield
   * - shield
     - output
     - the SHIELD pin, 10 pF to 33 pF of guard load and up to 50 pF of Cg to SENSE
   * - on
     - input
     - 1 in cancel mode, through local inverters
   * - iref
     - input
     - antalon_isrc's IREF gate line, gate load only
   * - vdd, vss
     - supply
     -

Results
-------

The antalon_shield figures come from its schematic with junction areas, and the other cells from
their extracted netlists with the estimated wiring of antalon_afe. The runs are:

- **shield**: the bench ``tb/shield.spice`` under ``signoff sim signoff/antalon.toml shield``. It
  wires the front end as antalon_afe does, holds SENSE at VCM through sw_pre and breaks the
  buffer's loop at fbk with an inductor and a capacitor. gm is taken from the imaginary part of the
  inverse loop gain at 100 kHz with cl and with 10 pF more, so the output's own capacitance drops
  out. The other figures come from copies of the buffer beside the front end, closed as followers
  at 0.85 V, 0.9 V, 1.2 V and 1.3 V, one of them off. Their IREF line is an ideal copy of the front
  end's, so their AC sources don't reach the loop or each other. Input capacitance is read at
  10 kHz through an ammeter in the copy's input, less a reference copy of the floor MIM on the same
  input. Gain is each copy's own small-signal gain at 10 Hz, and the figure is the lower of the two
  ends (0.9 V and 1.2 V for the ramp, 0.85 V and 1.3 V for the range). The off copy's leakage is
  the average input current of a 3 us transient from 1 us on, with its floor plate started at
  0.65 V, the top of the 0.4 V to 0.65 V that the plate can be left at when SHIELD is pulled down
  after CANCEL falls.
- **transient**: ``tb/runs/shield_transient.spice`` (``make shield-transient``), the buffer and a
  current source alone. ``on`` rises at 2 us into 83 pF with SENSE at VCM through 1 kOhm, and the
  slew time runs to SHIELD within 1 mV of its level at 19.9 us. At 20 us a bench switch leaves cl
  alone, and from 24 us 100 mV of 13 MHz square ripple with 1 ns edges is on the supply. The ripple
  figure is the peak to peak on SHIELD from 26 us to 28 us.
- **stability**: the sign-off stability bench with ``cancel = 1``, the cancel_follower_pm row's
  parameters.

Budget against figures with no mismatch, cl = 10 pF unless the line says otherwise:

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Supply current on, uA
     - at most 10
     - 9.73
     - 9.69
     - 9.77
     - shield
   * - Supply current off, nA
     - under 10
     - 0.023
     - 0.013
     - 0.049
     - shield
   * - gm, uS
     - at least 100
     - 118.8
     - 137.8
     - 104.0
     - shield
   * - tau into 33 pF, (33 pF + own 0.14 pF) / gm, us
     - at most 0.33
     - 0.279
     - 0.241
     - 0.319
     - shield
   * - Gain over the ramp, 0.9 V and 1.2 V
     - at least 0.99
     - 0.9956
     - 0.9950
     - 0.9957
     - shield
   * - Gain at the range's ends, 0.85 V and 1.3 V
     - follows
     - 0.9944
     - 0.9925
     - 0.9952
     - shield
   * - Input capacitance on / off, pF
     - at most 1
     - 0.134 / 0.401
     - 0.139 / 0.360
     - 0.131 / 0.598
     - shield
   * - Input leakage on / off, pA
     - at most 10 at ff_hot
     - 0 / 0.86
     - 0 / 0.65
     - 0 / 11.9
     - shield
   * - Phase margin at 10 pF / 33 pF, degrees
     - at least 60
     - 82.3 / 88.2
     - 82.8 / 88.4
     - 82.1 / 88.1
     - shield
   * - DC loop gain, dB
     -
     - 36.2
     - 36.1
     - 35.9
     - shield
   * - Slew from vss to within 1 mV of VCM into 83 pF, us
     - at most 15
     - 12.95
     - 12.88
     - 13.12
     - transient
   * - Ripple on SHIELD, 100 mV at 13 MHz on the supply, mV peak to peak
     - at most 5
     - 0.71
     - 0.82
     - 0.64
     - transient
   * - Follower phase margin in cancel mode, worst of Cg 0 to 50 pF and cl 10 pF and 33 pF, degrees
     - at least 60
     - 68.4
     - 66.0
     - 68.8
     - stability

At the crossings of the specification's ranges (``make crossings``, ``doc/runs/crossings.md``) the
buffer's own phase margin is at least 82.1 degrees (ff_low_cold, 10 pF) and the follower's in
cancel mode at least 63.8 degrees (ss_cold_passives_low, Cg = 5 pF, cl = 10 pF), where the floor's
MIM is at its low value.

With the buffer on, the input leakage reads zero because the kit's models carry no gate current and
the floor's plate is held at vss. With the buffer off, the floor switch and its junction discharge
the floating plate, and SENSE supplies that current through the MIM until the plate reaches vss.
From 0.65 V this is 11.9 pA at ff_hot, over the 10 pA budget, and 10.4 pA to 13.0 pA over the 30
samples. A scratch copy of the bench with the plate started at 0.4 V read 9.2 pA. It is a gain
term that falls as the plate discharges, at first about 2.8 V/s at ff_hot (11.9 pA into 4.2 pF).
The bench used to read this leakage at an operating point, where the MIM blocks DC, and printed
zero (see the failure note on the floor plate's leakage).

The follower's worst case in cancel mode is Cg = 5 pF with cl = 10 pF (66.0 degrees at ss_cold),
against 69.4 degrees with no guard and 74.0 degrees at Cg = 50 pF there. By hand analysis the guard
path through the buffer loads SENSE with a negative conductance near the follower's crossover,
largest when Cg and cl are comparable. Without the floor the empty pin with no guard falls to 24
degrees (see the planted fault).

With CANCEL = 0 the buffer's gate and the floor's plate add 0.36 pF to 0.60 pF to SENSE. At tt this
raised the empty pin's count on the low range from 26 to 28 and moved all three crossings of the
conv_low bench by 0.40 us, a fixed charge that the empty-pin subtraction removes (ratio error
0.066% before and 0.030% after, conv_low at tt, extracted core). The normal follower's phase margin
at 5 pF rose from 71.8 to 73.0 degrees at tt and from 68.3 to 69.4 degrees at ss_cold (stability,
extracted core).

The two cores add their gates to the IREF line, so the bias settles more slowly after power-up:
IREF and the OTA bias reach 1 mV of their final values 20.5 us after VDD at tt, against 17.3 us
before (``make powerup``, extracted core, with the record's ideal 1 uA current source on IREF; a
real sink settles later).

Mismatch
--------

The shield_pm row runs the shield bench with 30 samples at each corner (``signoff sim
signoff/antalon.toml shield``, signoff's seeds, cl = 10 pF). Every sample's figures were read from
its run log. Since the copies are biased from the front end's IREF line, they draw other samples
than in the earlier run, while the loop's own figures are unchanged:

.. list-table::
   :header-rows: 1

   * - Figure over 30 samples
     - tt
     - ss_cold
     - ff_hot
   * - Phase margin, degrees
     - 81.9 to 82.5
     - 82.4 to 83.1
     - 81.8 to 82.3
   * - gm, uS
     - 115.2 to 123.5
     - 133.1 to 144.1
     - 101.1 to 107.8
   * - Supply current on, uA
     - 9.54 to 9.94
     - 9.48 to 9.93
     - 9.59 to 9.96
   * - Supply current off, nA
     - 0.022 to 0.023
     - 0.013
     - 0.047 to 0.053
   * - Gain over the ramp
     - 0.9955 to 0.9956
     - 0.9949 to 0.9951
     - 0.9956 to 0.9958
   * - Input capacitance off, pF
     - 0.400 to 0.403
     - 0.360
     - 0.596 to 0.602
   * - Input leakage off, pA
     - 0.81 to 0.90
     - 0.65
     - 10.4 to 13.0

The supply current rests on the ratio of 38 tail units to one diode unit, and its widest sample is
9.96 uA at ff_hot, so the 10 uA budget is met with little margin. gm at ff_hot follows the same
ratio, 101.1 uS in its lowest sample.

Planted fault
-------------

fault_circuit_shield (``tests/faults/floor_switch_phase.patch``) drives the floor switch from
``on_n`` instead of ``on_p``, so the floor is open in cancel mode and closed in the normal mode. On
a scratch copy with the patch the cancel_follower_pm row read 24.1 degrees (ss_cold, empty pin, no
guard) and failed, with 15 of its 24 cases under 60 degrees over the three corners. Without the
patch the row reads 66.0 degrees at worst.
