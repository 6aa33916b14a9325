Stored offset moved by the time step at the follower's opening
==============================================================

Raising the offset bench's largest step from 2 ns to 10 ns moved the stored offset of sample 1 at
tt from -1.2598 mV to -1.2223 mV (extracted core), and that of sample 2 by 0.1 uV. A sign-off row
judges 1 mV, but the move was four times the 10 uV to which the trip point is searched, so we ran
the same auto-zero with 0.5 ns and 1 ns steps.

Those agreed with the 10 ns run within 6 uV, and the 2 ns run was the one out of line. Over 28
samples at tt the 2 ns runs lay 25 uV to 38 uV from the 1 ns runs in three samples, and runs with a
20 ns largest step lay within 2 uV of them in 27 samples and 21 uV in one. At ff_hot with no
mismatch the stored offset read -0.0606 mV (2 ns), -0.0468 mV (1 ns) and -0.0338 mV (20 ns). The
charge that sw_fb injects as it opens into the floating 5 pF carries a numerical error of a few
tenths of a femtocoulomb at any of these steps.

The bench now takes steps of up to 20 ns, which cost a third of the time, and its comment states
the scatter. Figures of the stored and residual offset are good to about 40 uV on one sample.
