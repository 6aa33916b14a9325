* pins: the analog pins, the clock and reset
.include $ROOT/tb/analog_pins.spice
.include $ROOT/tb/clock.spice
