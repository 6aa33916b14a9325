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
- antalon_ota. The input pair is one strip of 32 fingers of 10/1 in the order A B B A, four times,
  with a dummy at each end whose gate, source and drain are all on the tail. The folding sources
  are one strip of 2/2 fingers on a shared vdd rail, p and n drains in a point-symmetric order. The
  tail units are two strips of 1/2 fingers with vss dummies, either side of the bias diode and the
  bias sinks. The nfet mirror is a 2/2 pair on one source. The 22 by 22 um MIM capacitor sits at the
  end of the input pair's row.
- antalon_sw. Each n device sits under its p partner.

Every finger of the OTA and the current source is as wide as its schematic device, because a
narrower finger is simulated as a different device (see the failure note on finger widths). The
wide switches of antalon_sw use 7.5 um fingers. The counts of tail units, folding units, drop
devices and reference devices are arguments of the OTA's cell function.

Sizes and checks
----------------

The figures come from ``signoff run signoff/antalon_core.toml -j 2`` on the revision that added
this note, on the extracted layout. DRC covers the kit's KLayout deck and Magic's full rules.
Antenna and density rules were not run.

=============  ===============  =================  ======  ========
Cell           Size (um)        Extracted devices  DRC     LVS
=============  ===============  =================  ======  ========
antalon_sw     34.9 x 43.9      34                 clean   matched
antalon_isrc   211.5 x 125.9    108                clean   matched
antalon_ota    95.2 x 77.6      99                 clean   matched
=============  ===============  =================  ======  ========

The extracted counts hold every finger and the shorted dummies, which LVS drops.

Each block has one row of its own, on a bench in ``tb/core`` that holds that block alone:

==================  ==================  ===============  ===============  ===============
Row                 Limit               tt               ss_cold          ff_hot
==================  ==================  ===============  ===============  ===============
ota_phase_margin    at least 60 deg     65.6 to 76.7     61.3 to 76.5     68.3 to 77.3
isrc_current_ratio  7.84 to 8.16        7.975 to 8.026   7.972 to 8.028   7.977 to 8.024
sw_pre_ron          at most 500 Ohm     242              423              193
==================  ==================  ===============  ===============  ===============

The first two rows give the least and greatest of 30 mismatch samples at each corner. The OTA's
bench closes the follower through a 13 um high-resistance poly resistor (about 15 kOhm at tt) in
place of the small sw_fb, into 5 pF, with 1 uA of bench bias.

The three cells also carry their layout keys in ``signoff/antalon.toml``, so the front-end benches
there simulate the extracted netlists, with antalon_comp_out still its schematic. On this layout,
``signoff sim signoff/antalon.toml isrc --corner tt -j 2`` gave a current ratio of 7.998 on average
over its 30 mismatch samples (7.976 to 8.026, and 7.960 to 8.036 as the row's 3 sigma), and
``signoff sim signoff/antalon.toml stability --corner tt,ss_cold,ff_hot -j 2`` gave a follower
phase margin of 67.8 degrees at worst (ss_cold, 5 pF), against 69.5 degrees on the schematic with
its estimated wire loads. One conv_low run at each corner (no mismatch) gave a count error of 0.45
periods at tt, 0.31 at ss_cold and 0.24 at ff_hot, and a ratio error of 0.07% at worst.

The offset bench reads the clamp's drain current by its device name in the schematic. The
extracted OTA renumbers its devices, so that bench stops with an ngspice error on this layout
(``signoff sim signoff/antalon.toml offset --corner tt --samples 0``) until it measures the current
at a source of its own.

What is not drawn
-----------------

- antalon_comp_out and the logic stay schematic and RTL.
- The cells are not placed or joined into a macro, and have no LEF.
- No fill and no density check, and no antenna check.
