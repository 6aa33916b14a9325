The shield bench's leakage transient stalled at ff_hot
======================================================

The first transient that read the floor plate's leakage ran with the front end and every copy on,
and with trapezoidal steps. At ff_hot with 33 pF of load one run took over 20 CPU-minutes in a
clean-clone CI run, which was stopped. The transient now switches the front end off (its supply,
IREF, VCM, VTH and the controls) and uses Gear steps, and each run of the bench takes about 8 CPU-s
at every corner with either load.
