The latch's crossing moves by whole steps in the decks without the clock
========================================================================

The decks that run from generated controls take steps of up to 20 ns, and the latch flips within one
step, so its crossing is interpolated across that step and carries up to 10 ns of error. In a
mode-change pair both conversions are stepped alike, and their difference read either near zero
or one whole step: 0.0800 period at ff_hot after CANCEL falls, 0.0400 period with 10 ns steps,
against the cancel_mode_change row's 0.1 period, where SENSE's own crossings differed by 0.029
period at either step.

Tighter tolerances (trtol 1 with chgtol 1e-16) resolved the flip in a short deck but tripled the
points under the ripple and stopped cancel_low with "timestep too small" at a control edge, and
10 ns steps doubled cancel_low's CPU time. We kept 20 ns steps, and the post prints the difference
of SENSE's crossings (mode_change_sense_periods) beside the row's figure, so that a reading of one
step shows for what it is.
