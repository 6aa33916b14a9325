Drawn core
==========

Design
------

antalon_sw, antalon_isrc and antalon_ota are drawn by one gdstk script, ``layout/antalon_core.py``,
which ``make gds`` runs to write one GDS a cell under ``build/gds``. Layer numbers come from the
kit's KLayout layer map and every spacing constant names its rule in the kit's KLayout deck or
Magic tech file. Nothing is taken from the kit's PCell library.

Each cell is a stack of rows of devices. A device is a diffusion strip with its gates, contacts,
implant, threshold layer and well. Gates of one net share a poly bar with one contact. Every row has
a tap strip along its top (n+ to vdd in an nwell row, p+ to vss in a substrate row), and a p+ guard
ring tied to vss surrounds the cell. Wiring uses li and met1 inside a device. Every other connection
drops a met2 stub into the channel above or below its row, where each net has a met3 trunk. A net
that appears in more than one channel is joined by a met4 spine at the median of its pins. The
ports are labelled on their met3 trunks with the subcircuit's port names.

.. image:: layout.png

The picture shows antalon_sw, antalon_isrc and antalon_ota from left to right. It is generated from
the built GDS by ``layout/picture.py`` (``make layout-png``) and committed with that script.

Matching
--------

- antalon_isrc. The eight charge units stand in a 3 by 3 array with the low-range unit
  ``xcentre`` in the middle and the seven outer units around it. The eighth position of the ring
  holds ``xdummy4``, so the outer units' centroid sits a seventh of a row pitch (about 2.9 um) from
  the centre unit, which no arrangement of seven units around one avoids. The channels above and
  below the centre row are made equally high to keep the pitch even. ``xdummy1`` to
  ``xdummy3`` form the row above the array, and the reference and bias cores form the two rows
  below it. Each core is one strip of three 4/20 gates in series, with its 8/1 cascode as a strip of
  its own beside it.
- antalon_ota. The OTA is a column of rows, 88.1 um wide. From the top, three rows of nfet units
  hold the 24 tail units, the two ibias diode units in the middle of the middle row, the two pbias
  sink units in the middle of the row below it and the pcas sink at the end of the top row, every
  unit a 1/8 finger on a shared vss rail. The input pair is one strip of eight 40/1 fingers, two a
  drain column and the columns in the order A B B A (xinp as A), with a dummy on the tail at each
  end, a p+ tap column on each
  side and the 22 by 22 um MIM capacitor to its left. Four rows of 4/8 pfet units follow, in which
  fold_p fills one half of each row and fold_n the other, crossed from row to row (A B, B A, B A,
  A B) for a common centroid. The two pbias diode units sit in the middle of the second row, the
  shorter third row has a vdd dummy at each end, and the ncas and clamp lift sources stand at the
  ends of the fourth. Below them are the lvt cascodes with the
  clamp and the pcas diodes, then the nfet mirror (xmir_p and xmir_n on one source), the nfet
  cascodes, the ncas diodes, the three series clamp sinks and the inverters' nfets, and at the
  bottom the clamp reference chain with the inverters' pfets.
- The pair, the pfet cascodes and the nfet mirror are placed under the middle of the folding rows,
  where the spines of fold_p, fold_n, mirror and out run, so their trunks stay short (see the
  failure note on folding node wiring).
- antalon_sw. Each n device sits under its p partner.

Every finger of the OTA and the current source is as wide as its schematic device, because a
narrower finger is simulated as a different device (see the failure note on finger widths). The
wide switches of antalon_sw use 7.5 um fingers. The counts of drop devices and reference devices
are arguments of the OTA's cell function.

Sizes and checks
----------------

The figures come from ``signoff run signoff/antalon_core.toml -j 3`` on the revision that drew the
rebiased OTA, on the extracted layout, which ended SIGNOFF PASS with the planted steering fault
caught by LVS. DRC covers the kit's KLayout deck and Magic's full rules.
Antenna and density rules were not run.

=============  ===============  =================  ======  ========
Cell           Size (um)        Extracted devices  DRC     LVS
=============  ===============  =================  ======  ========
antalon_sw     34.9 x 43.9      34                 clean   matched
antalon_isrc   211.5 x 125.9    108                clean   matched
antalon_ota    88.1 x 164.7     113                clean   matched
=============  ===============  =================  ======  ========

The extracted counts hold every finger and the shorted dummies, which LVS drops.

Each block has one row of its own, on a bench in ``tb/core`` that holds that block alone:

==================  ==================  ===============  ===============  ===============
Row                 Limit               tt               ss_cold          ff_hot
==================  ==================  ===============  ===============  ===============
ota_phase_margin    at least 60 deg     72.5 to 73.9     71.2 to 72.9     73.6 to 74.8
isrc_current_ratio  7.84 to 8.16        7.975 to 8.026   7.972 to 8.028   7.977 to 8.024
sw_pre_ron          at most 500 Ohm     242              423              193
==================  ==================  ===============  ===============  ===============

The first two rows give the least and greatest of 30 mismatch samples at each corner. The OTA's
bench closes the follower through a 13 um high-resistance poly resistor (about 15 kOhm at tt) in
place of the small sw_fb, into 5 pF, with 1 uA of bench bias. On the schematic,
``signoff sim signoff/antalon_core.toml ota_follower --corner tt,ss_cold,ff_hot --schematic -j 3``
gave 74.4 to 75.7 degrees at tt, 73.1 to 74.6 at ss_cold and 75.5 to 76.7 at ff_hot, so the drawn
OTA costs about 1.9 degrees at every corner. Nearly all of it is the wiring of fold_p (57 fF) and
fold_n (61 fF) in the extracted netlist. The other signal nets carry out 11 fF, mirror 11 fF, inn
21 fF, tail 79 fF and inp 74 fF, where inp is held by the MIM capacitor and tail is common to both
sides of the pair.

The three cells also carry their layout keys in ``signoff/antalon.toml``, so every bench there
simulates the extracted netlists, with antalon_comp_out still its schematic and the wiring between
the cells estimated in ``antalon_afe``. The README's results table gives the figures of the
clean-clone CI run on this layout. Its follower phase margins (stability bench, no mismatch) were:

=======  ===============  ===============  ===============
csense   tt               ss_cold          ff_hot
=======  ===============  ===============  ===============
5 pF     71.8 deg         68.3 deg         73.5 deg
27 pF    86.3 deg         85.0 deg         86.7 deg
225 pF   89.6 deg         89.4 deg         89.6 deg
=======  ===============  ===============  ===============

What is not drawn
-----------------

- antalon_comp_out and the logic stay schematic and RTL.
- The cells are not placed or joined into a macro, and have no LEF.
- No fill and no density check, and no antenna check.
- The OTA's input pair alternates by drain column (fingers A A B B B B A A), not finger by finger.
- The OTA's folding sources form a common centroid of crossed half rows, not alternating columns,
  because alternating columns lengthened the fold_p and fold_n trunks. With 17 units a side the
  two centroids differ by about 0.06 of a unit pitch (about 0.5 um), from a count of the placement.
- The three series clamp sinks (``xref_sink``) sit in the mirror row, outside the nfet unit array
  that holds the other nfet units.
- Only the top nfet row and the third pfet row of the OTA end in dummies. The other unit rows end on
  a drain or rail column.
- In the current source the seventh outer unit has no ring position of its own, so the outer units'
  centroid lies about 2.9 um from the centre unit.
