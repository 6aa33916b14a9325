Cascode branches starved by mismatch
====================================

The first antalon_ota carried 0.85 uA (inputs at VTH) to 0.99 uA (at VCM) in each cascode branch
with no mismatch at tt, read with ``tb/runs/ota_branch.spice`` in plain ngspice. That branch current was the difference of 7 uA from
the folding sources and 6 uA of pair current. The twelve tail units hung on one 1/2 diode, and the
fourteen folding units on one 2/2 pfet diode fed by one 1/2 nfet sink, so a single device's error
moved a whole 7 uA or 6 uA while the branch kept only the difference.

The same deck under ``signoff sim`` with 30 samples at tt gave 0.31 nA (sample 16) to 1.46 uA,
with a sigma of 0.33 uA, inputs at VTH. The design review's second round had found the same
sample starved in the offset bench (0.56 nA). There the output clamp held the OTA output within
10 mV of vrep, moved the trip by -1.47 mV, and the residual offset of that sample was +1.40 mV.
Its 300-sample stability run at tt gave a follower phase margin of 53.1 to 77.4 degrees at 5 pF.
The residual_offset row still passed, because its 3-sigma statistic of 30 samples (-0.857 mV to
0.785 mV) did not reach 1 mV.

A single 1/2 nfet unit spreads by 3.96% (1 sigma) and a 2/2 pfet unit by 3.15% at tt, by a scratch
operating point of 100 mismatched copies of each in plain ngspice (not kept). The sink and the pfet diode therefore
each moved 14 uA of folding current by about 0.5 uA.

Fix:

- Each branch now carries 2.5 uA by design (17 pfet units a side against 6 uA of pair current).
- The references are several long units. The ibias diode is two nfet 1/8 units and the pfet bias
  is two 1/8 nfet sinks into two 4/8 pfet diodes, at gm/ID 10 to 11. These units spread by 1.44%
  (nfet) and 1.10% (pfet) each at tt in the same 100-copy run.
- Rows that read every sample (residual_offset_every_sample, follower_pm_mismatch) now stand
  beside the 3-sigma row.

The branch now carries 2.37 uA to 2.53 uA with no mismatch and at least 2.06 uA in every one of
30 samples at each corner (see the OTA note).
