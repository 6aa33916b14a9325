Long parallel spines on high-impedance nets
===========================================

The first routing scheme joined every net that appears in more than one channel through a met2
spine at the left edge of the block, 0.6 um apart, with its trunks 0.8 um apart. In the extracted
OTA the wiring capacitance of the signal nets came to 60 fF to 100 fF (out 60 fF, fold_p and fold_n
64 fF, mirror 72 fF, against 5 fF to 10 fF in the schematic's estimates). The largest parts were
couplings between neighbouring spines and trunks, such as mirror to ncas (29 fF) and out to ncas
(20 fF). The OTA's nominal phase margin in its own bench at tt fell to 68.8 degrees.

Each spine is now a met4 line placed at the median of its own pins, so the trunks only span their
pins, and spines are 1.2 um and trunks 1.0 um apart. out fell to 23 fF and mirror dropped out of the
largest twenty nets, and the nominal phase margin at tt came back to 73.2 degrees.
