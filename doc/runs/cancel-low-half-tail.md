# cancel_low with the guard buffer's tail halved

We ran cancel_low once with half of the guard buffer's tail, to see that its START schedule gives
every figure for a buffer that still meets the 5% residual limit. A slower buffer leaves a larger
residual, so each conversion with a guard runs longer, most of all the empty pin.

## What was changed and run

- The worktree at commit 55d8176 (the cancel decks with the new schedule) was copied with rsync
  into a throw-away folder, without .git and build/signoff. Nothing of the copy was committed.
- In the copy's spice/antalon_shield.spice the tail units xtail20 to xtail38 were deleted. The
  diode unit and 19 tail units of 0.25 uA remain, 4.75 uA of tail, of which the cascode shift takes
  0.25 uA, so the pair carries about 4.5 uA against 9.25 uA as drawn. Nothing else was changed.
- In the copy: `signoff sim signoff/antalon.toml cancel_low --corner tt -j 2 --out build/signoff/cancel`
  under `/usr/bin/time`. It took 590 s of user and 7 s of system time (10 min 1 s of wall time,
  beside another of our runs). antalon_ota, antalon_isrc and antalon_sw were extracted, and
  antalon_comp_out and antalon_shield were schematics.

The run gave all 12 conversions and every figure. The column "as drawn" is the same bench at tt
in the worktree, run the same way with the whole tail.

| Figure | Tail halved | As drawn |
|---|---|---|
| crossing_1_us (empty pin, 50 pF guard, after the mode change) | 10.626 | 8.960 |
| residual_L10_g50_pct | 3.2621 | 1.8531 |
| residual_L22_g50_pct | 2.0326 | 1.2411 |
| residual_L10_g5_pct | 3.2970 | 1.8189 |
| residual_L22_g5_pct | 2.0851 | 1.3006 |
| cancel_residual_pct (row at most 5) | 3.2970 | 1.8531 |
| ratio_error_g5_pct (row at most 1.5) | 1.2459 | 0.5291 |
| ratio_error_g50_pct (row at most 1.5, pending) | 9.1667 | 5.7206 |
| mode_change_crossing_periods (row at most 0.1) | 0.0002 | 0.0100 |
| mode_change_counts | 0 | 0 |

## Schedule

The first conversion reached DONE at 78.25 us with the tail halved, against 76.50 us as drawn.
The former schedule's second START at 78.06 us would have come while that conversion still ran,
and the sequencer ignores a START then. With the new schedule the least time from a DONE to the
next START is 3.06 us, after the unguarded 10 pF conversion, whose charge the tail does not touch.
After the empty pin with the 50 pF guard it is 7.81 us, against 9.56 us as drawn.

## Again on the deck without the clock

cancel_low then moved to controls generated from a run of the logic's RTL, with the trips placed
after the model's crossing with room for the residual that the limit allows, and gained the pair
after CANCEL falls and rises again. We repeated the run in the same way: a throw-away copy of the
project (with `make sequences` built, without .git), xtail20 to xtail38 deleted from its
spice/antalon_shield.spice, and `signoff sim signoff/antalon.toml cancel_low --corner tt -j 1`. It took
175 s of CPU time and gave all 13 conversions and every figure. "As drawn" is the same deck in the
project at tt, run the same way.

| Figure | Tail halved | As drawn |
|---|---|---|
| crossing_1_us (empty pin, 50 pF guard, after the mode change) | 10.626 | 8.966 |
| cancel_residual_pct (row at most 5) | 3.3426 | 1.8384 |
| ratio_error_g5_pct (row at most 1.5) | 1.2007 | 0.5999 |
| ratio_error_g50_pct (row at most 1.5, pending) | 9.1096 | 5.8306 |
| mode_change_crossing_periods (row at most 0.1) | 0.0008 | 0.0016 |

The stretch row cancel_residual_low_stretch (2%) is missed with the tail halved, as expected, and
every row with a limit that gates is met by the figures above except the pending large-guard ratio.
