Folding node wiring in the rebiased OTA
=======================================

The first drawing of the rebiased OTA put its 34 folding units in four rows of ten with fold_p and
fold_n columns alternating along each row, and the input pair, the cascodes and the mirror at the
left edge of their rows. ``signoff sim signoff/antalon_core.toml ota_follower --corner ss_cold``
(30 mismatch samples, extracted layout) gave a worst phase margin of 70.2 degrees, against 73.1
degrees with ``--schematic``. The extracted netlist gave fold_p 87 fF and fold_n 80 fF of wiring,
because each of the four rows carried both trunks across its whole width and the trunks below the
pair and the cascodes ran from the left edge to the spines near the middle.

A copy of the bench's ss_cold deck without mismatch, run in plain ngspice, gave 73.7 degrees on the
schematic and 71.1 degrees on the extracted OTA. With every wiring capacitor taken out of the
extracted netlist it gave 74.9 degrees, and with only those of fold_p and fold_n taken out 74.5
degrees, so the folding nodes carry nearly the whole loss.

Each folding row now holds fold_p in one half and fold_n in the other, crossed from row to row for
a common centroid. That brought both nets to 72 fF, the scratch deck to 71.5 degrees and the worst
sample of ``signoff run signoff/antalon_core.toml -j 3`` to 70.7 degrees at ss_cold. On that
drawing, taking out the wiring of tail, inn, inp, pbias, mirror, out, or pcas and ncas instead of
the folding nodes gained at most 0.4 degrees each.

The pair, the pfet cascodes and the nfet mirror were then moved under the middle of the folding
rows, where the fold, mirror and out spines run. fold_p came to 57 fF and fold_n to 61 fF. Their
largest parts are now the couplings to vdd and vss (19 fF to 23 fF a net), to pbias (10 fF to 12
fF), to tail (9 fF) and to the pair's own gate (8 fF). The scratch deck gave 72.1 degrees, and the
sign-off run's worst sample rose to 71.2 degrees at ss_cold.
