antalon_isrc
============

Design
------

antalon_isrc mirrors IREF into the charge current and into the OTA's bias. Every current leg is
the same core: three pfet_01v8 4/20 in series as the main device and one pfet_01v8 8/1 as its
cascode. Main and cascode gates of every core share one line, which is the IREF pin itself. The
reference is four cores, diode-connected at the cascode drain, so IREF's 1 uA sets 0.25 uA a core.

The cascode is wide and runs in weak inversion, so its VSG sits below the main stack's VSG. That
difference is the main stack's VSD, which we measured at 0.29 V (ss_cold), 0.34 V (tt) and 0.39 V
(ff_hot). The cascodes need no bias leg of their own, and the block has no zero-current state. A
separate cascode leg had one (see the failure note on the cascode bias). With SENSE at 1.25 V the
cascode keeps 0.17 V of VSD at ss_cold and stays saturated.

The main stack is sized for matching. At 240 um2 and a gm/ID of about 6.5 at ss_cold (pfet_01v8
table, L = 8 um at the same W/L), pfet_01v8's 5.856 mV um gives 0.25% a unit.

The charge current comes from eight units. Each is a core with two steering switches: an lvt
switch to ``out`` (SENSE) and a standard-Vt switch to vss. With its gate low, the dump switch parks
the unit's cascode drain at its own VSG, which is 0.98 V at ff_hot, 1.07 V at tt and 1.17 V at
ss_cold. That level lies inside the 0.9 V to 1.2 V ramp. The cascode stays saturated while the
unit dumps, and the switch to SENSE moves only a small charge that is the same in every conversion,
so the empty-pin subtraction removes it. The unit ``xcentre`` serves the low range and is placed at
the centre of the array. Four more cores (``xbias1`` to ``xbias4``) source 1 uA into the OTA's
nfet diode, and four dummy cores with every terminal at vdd complete the array.

The IREF pin sits at 0.26 V at ss_cold, 0.43 V at tt and 0.59 V at ff_hot, so the system's sink
must keep its 1 uA down to 0.26 V.

The gate line has no decoupling capacitor. The gate area on the line (16 cores, about 4,000 um2)
ties it to vdd far more strongly than the 2 pF pin capacitance ties it to ground. In the ripple run below, a 1.8 pF
MIM capacitor from the line to vdd changed the current shift from 0.066% to 0.067% at tt, so we
removed it. Diode and units share one VSG waveform, so whatever the diode rectifies, the units
rectify too.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Note
   * - iref
     - input
     - IREF pin, 1 uA sunk by the system, gate line of every core
   * - out
     - output
     - charge current into SENSE
   * - chg
     - input
     - charge, active high, through a local inverter
   * - chgh
     - input
     - high range, active high, through a local inverter
   * - ibias
     - output
     - 1 uA into the OTA's nfet diode (0.5 V to 0.7 V)
   * - vdd, vss
     - supply
     -

Steering
--------

.. list-table::
   :header-rows: 1

   * - chg
     - chgh
     - xcentre
     - xouter1 to xouter7
     - Current into out
   * - 0
     - 0 or 1
     - dump
     - dump
     - 0
   * - 1
     - 0
     - out
     - dump
     - 0.25 uA
   * - 1
     - 1
     - out
     - out
     - 2 uA

Results
-------

Every figure below comes from the schematic, with junction areas and estimated wire capacitors, in
plain ngspice runs with each corner's model header. The OTA and output stage did not exist yet.
These runs replaced them with a stand-in that holds only an nfet diode (2/2) on ``ibias`` and
1 MOhm from the OTA output to vss. The figures must be repeated with the real cells through
``signoff sim``.

The isrc bench (``tb/isrc.spice``) sweeps SENSE from 0.9 V to 1.25 V on each range. Its nominal
runs gave the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - current_ratio
     - 8.0002
     - 7.9999
     - 8.0153
   * - low_current_ua
     - 0.2510
     - 0.2506
     - 0.2509
   * - high_current_ua
     - 2.0082
     - 2.0045
     - 2.0111
   * - variation_pct
     - 0.019
     - 0.030
     - 0.038
   * - ibias_ua
     - 1.0042
     - 1.0025
     - 1.0059
   * - bias_supply_ua
     - 2.009
     - 2.005
     - 2.107

The ratio at ff_hot was 0.19% high because about 0.5 nA leaked out of SENSE through the off nfet
of the large sw_fb (15 um lvt) while the stand-in held the OTA output at 0 V, a state that no
charge reaches. The isrc bench now holds the controls of an armed charge (reference at VTH, clamp
and latch on), the real OTA output then sits near 1.12 V, both sw_fb pairs leak at most 7.2 pA, and
the ff_hot ratio is 8.0003 (``doc/runs/budget_items.txt``, schematic).

The same bench ran 30 mismatch samples at each corner (``antalon.kit --mismatch --seed N`` for N
from 1 to 30). The unit's sigma is the ratio's sigma divided by 0.935, because the low-range unit
enters the ratio with a weight of 7/8 and each of the other seven with 1/8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean ratio
     - Ratio sigma
     - Mean minus and plus 3 sigma
     - Unit sigma
   * - tt
     - 7.9982
     - 0.19%
     - 7.953 to 8.044
     - 0.20%
   * - ss_cold
     - 7.9981
     - 0.21%
     - 7.948 to 8.048
     - 0.22%
   * - ff_hot
     - 8.0136
     - 0.18%
     - 7.971 to 8.056
     - 0.19%

The locked row (current_ratio) asks for 7.84 to 8.16.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Budget
     - Limit
     - Figure
     - Run and corner
   * - Unit mismatch, 1 sigma
     - 0.4% at ss_cold
     - 0.22%
     - isrc bench, 30 seeds, ss_cold
   * - Ratio, 3 sigma
     - under 1.3%
     - 0.62%
     - isrc bench, 30 seeds, ss_cold
   * - Systematic ratio error
     - 0.2%
     - under 0.01% at every corner with the charge controls (0.19% at ff_hot with the old ones)
     - isrc bench, nominal
   * - Output current over 0.9 V to 1.25 V
     - 0.5% at ss_cold
     - 0.030%
     - isrc bench, ss_cold
   * - Current shift under the supply ripple
     - 0.3%
     - 0.066% at tt and ss_cold, 0.065% at ff_hot
     - ripple run, below
   * - Supply of IREF and bias legs
     - about 2.5 uA
     - 2.01 uA at tt, 2.11 uA at ff_hot
     - isrc bench (bias_supply_ua)

The ripple run is a transient outside the benches. SENSE is held at 1.05 V on the low range, and a
100 mV peak-to-peak, 13 MHz square ripple with 1 ns edges sits on vdd from 1 us. The mean current
from 30 us to 40 us is compared with the mean before the ripple starts. At ss_cold and ff_hot the
mean from 20 us to 30 us agrees with it to 0.01%, so the gate line had settled.

A power-up transient of the block alone (vdd ramped from 1 us to 11 us, IREF present, an nfet
diode on ``ibias``) put the IREF pin within 1 mV of its final level 17 us after the ramp at tt and
15 us at ss_cold.

Sign-off
--------

With the real OTA and output stage, before the core was drawn, the sign-off run of
``signoff/antalon.toml`` (schematic, 30 samples at each corner) put the 3-sigma span of
current_ratio at 7.932 to 8.081, the widest at ff_hot. On the drawn core, with the bench in a
charge's state, the clean-clone CI run put it at 7.955 to 8.039, the widest at ss_cold, against
7.84 to 8.16, and the block's own row in ``signoff/antalon_core.toml`` read 7.972 to 8.028 over
every one of its 30 samples at each corner (extracted). The recorded power-up run of the whole
front end (``doc/runs/powerup.md``, ``make powerup``, extracted core) settled IREF and the OTA
bias within 1 mV 17.3 us after the supply ramp at tt, 15.5 us at ss_cold and 18.5 us at ff_hot.

Not run
-------

- Layout. The cell is drawn (see the layout note): the eight units sit in a 3 by 3 array with the
  low-range unit at its centre and a dummy in the eighth ring position, so the seven outer units'
  centroid lies about 2.9 um from the centre unit's. A linear gradient across the array therefore
  reaches the ratio through that offset, which no run here measures.
