Fingers narrower than the schematic's devices
=============================================

The first draft of the core layout split devices into narrower fingers to make the matched groups
interdigitate: the OTA's 2/2 folding sources as two 1/2 fingers, its 1/2 tail and bias units as two
0.5/2 fingers, its 2/2 mirror as four 0.5/2 fingers and its 2/1 nfet cascodes as two 1/1 fingers,
the current source's 8/1 cascode as two 4/1 fingers, and sw_pre's 30 um pair as six 5 um fingers.
LVS matched, because netgen merges parallel fingers.

In the OTA's own bench (`ota_follower` in `signoff/antalon_core.toml`, 30 mismatch samples at each
corner, extracted layout), the worst phase margin was 52.5 degrees (ss_cold, sample 16) and the DC
gain spread over 70.1 dB to 72.7 dB. The schematic gave 65.5 degrees and 72.3 dB to 73.3 dB with
the same seeds. sw_pre read 437 Ohm at ss_cold against 420 Ohm on the schematic.

The kit's continuous models, which signoff simulates, change the threshold and other terms with
width, and every extracted finger is a device of its own width. A 0.5 um or 1 um finger is not the
1 um or 2 um device that the schematic was sized with, so the extracted OTA ran with other branch
currents and less headroom in its mirror. The failure note on mirror ratios met the same width
dependence in the circuit.

Every finger of the OTA and the current source is now as wide as its schematic device. The wide
switches of antalon_sw use 7.5 um fingers, where the width dependence has mostly flattened (sw_pre
reads 423 Ohm against 420 Ohm on the schematic). Groups share a source rail
with two fingers a drain column, single fingers at the strip ends, and the current source's cascode
is its own 8 um strip beside the main stack. With that, the worst phase margin was 61.3 degrees
(ss_cold, sample 11), the DC gain 72.1 dB to 73.3 dB, and sw_pre 423 Ohm at ss_cold.
