Kick-tail record deck without the guard buffer's pins
=====================================================

``make kick-tail`` stopped at every corner with ngspice's "Too few parameters for subcircuit type
antalon_afe" (instance xxafe). ``tb/runs/kick_tail.spice`` instantiates antalon_afe with the 17
nodes that it had before antalon_shield joined it, without SHIELD and shield_on, so the record in
``doc/runs/kick-tail.md`` is still the one made on the front end without the guard buffer, with
0.54 pF of own capacitance on SENSE for the empty pin.

Not fixed yet. The fix is to wire SHIELD to a guard load and shield_on low, as
``tb/runs/powerup.spice`` does, to take the empty pin's own capacitance from the model bench's
charge deck, and to rerun the record. Until then the datasheet says that its kick figures come from
the earlier front end.
