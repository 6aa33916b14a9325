Planted model fault stopped the bench
=====================================

With sw_ref's VCM-side pfet driven from the wrong control (``tests/faults/sw_ref_vcm_gate.patch``)
the model bench exited without figures at tt, where the fault must move ``crossing_error_pct``
instead. Two checks gave up before the figure was formed.

- ``antalon.conversion`` measures SENSE's own crossing of VTH plus the stored offset in a window
  that ends 2 us after the trip. The faulty reference tripped the comparator at about 1.08 V, and
  the charge stopped there, so SENSE never reached 1.2 V and the measurement raised. The bench now
  asks for the crossing time alone (``conversions(wave, require_sense=False)``), which keeps the
  latch's crossing and leaves SENSE's crossing out. Every other bench still requires it.
- The comparator deck searched the static trip point by a secant from 1.19 V and 1.21 V and gave no
  figures when the trip lay outside that bracket. It now bisects from 1.0 V to 1.4 V in 16 halvings
  (6 uV), which costs about 4 s more and finds the faulty trip point at 1.075 V.

With both changes the fault reads ``crossing_error_pct`` of 74% at tt on the extracted core.
