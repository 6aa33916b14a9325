Clamp current read at two SENSE levels
======================================

The first version of the offset bench with the held OTA output took the clamp current as the
held-output current with the clamp enabled, at the last operating point of the secant search,
less the current with the clamp disabled at the search's final estimate of the trip point. The
two points were a few uV of SENSE apart. At 150 uS of gm that is a few tenths of a nA, the size of
the clamp current itself, and ``signoff sim`` at tt gave 0.25 nA where the clamp device passed
0.66 nA by its own ``[id]``.

The bench now reads both currents at the same SENSE level, the last one of the search with the
clamp enabled. It gives 0.655 nA, 0.525 nA and 0.971 nA at tt, ss_cold and ff_hot against
0.660 nA, 0.534 nA and 0.969 nA from the device (one run of each at the same revision).
