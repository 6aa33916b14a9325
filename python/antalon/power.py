import os
import re
import sys
from pathlib import Path

from antalon.record import RunError, figures, inline, run_decks, signoff_deck

PERIOD = 250e-9
PRECHARGE_CYCLES = 192
AUTOZERO_CYCLES = 512
CHARGE_TAIL = 2.5          # periods from the last counted edge to DONE, synchroniser included
OTHER_CYCLES_MAX = 8       # START synchroniser and the two gaps, about 4.3 periods
WINDOW_CYCLES = 8
PHASES = ("precharge", "autozero", "charge", "done")
FLAGS = {"precharge": 1, "autozero": 2 + 4, "charge": 8 + 16, "done": 32}   # pre fb fbl chg arm done ovf shield_on
SHIELD_FLAG = 128
# Steps of COUNT and the flags after the latch sets at 2.56 us, read at 3.4 us. The charge stops one
# step later, once the falling-edge flop and then the rising-edge flop of TRIP have seen it.
AFTER_TRIP = {"precharge": (3, 1), "autozero": (3, 2 + 4), "charge": (1, 32), "done": (0, 32)}
LOGIC_FIGURES = ("logic_current_ua", "count_start", "count_end", "flags_end", "count_after_trip", "flags_after_trip")

# REGISTER STATE OF EACH WINDOW
# Flops of the synthesised netlist by the net on Q. Yosys names the outputs of the reset and TRIP
# synchronisers after the submodule ports that they feed. Counting phases start well clear of their end.
COMMON = {"reset_meta": 1, "counter_rst_n": 1, "start_meta": 0, "start_sync": 0, "start_last": 0,
          "cancel_meta": 0, "cancel_sync": 0, "trip_meta": 0, "sequencer_trip": 0, "sequencer_range_held": 1,
          "sequencer_settle": 0, "sequencer_release_gap": 0, "pre": 0, "fb": 0, "fbl": 0, "sequencer_charging": 0,
          "sequencer_late": 0, "sequencer_drive": 0, "sequencer_armed": 0, "shield_on": 0,
          "sequencer_mode_moved": 0, "done": 0, "ovf": 0}
STATES = {
    "precharge": dict(COMMON, pre=1, count=4096 - PRECHARGE_CYCLES + 20),
    "autozero": dict(COMMON, fb=1, fbl=1, count=4096 - AUTOZERO_CYCLES + 200),
    "charge": dict(COMMON, sequencer_charging=1, sequencer_late=1, sequencer_drive=1, sequencer_armed=1, count=40),
    "done": dict(COMMON, done=1, count=135),
}

# In cancel mode the CANCEL synchroniser and the buffer enable are high through every window.
CANCEL_MODE = {"cancel_meta": 1, "cancel_sync": 1, "shield_on": 1}
MODES = (False, True)
ANALOG_DECKS = {False: "power_analog", True: "power_analog_cancel"}
ANALOG_FIGURES = ("analog_current_ua", "conversion_us", "count")

# Storage nodes of the kit's flops with the clock low: the slave of a rising-edge flop holds, and
# a falling-edge flop's master holds while its slave follows.
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": (("a_1108_47#", 1), ("a_1283_21#", 0)),
    "sky130_fd_sc_hd__dfstp_1": (("a_1032_413#", 1), ("a_1182_261#", 0)),
    "sky130_fd_sc_hd__dfrtn_1": (("a_761_289#", 1), ("a_543_47#", 0), ("a_1108_47#", 1), ("a_1283_21#", 0)),
}

class PowerError(RunError):
    pass


def flops(netlist_text):
    """Cell type of every flop in the generated netlist, by the net on its Q."""
    found = {}
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xflop_"):
            found[words[0][len("xflop_"):]] = words[-1]
    if not found:
        raise PowerError("the logic netlist holds no flops")
    return found


def window_state(phase, cancel):
    return dict(STATES[phase], **(CANCEL_MODE if cancel else {}))


def state_lines(flop_types, vdd, phase, cancel=False):
    """.ic lines that put every flop of the copy in the state of one phase window."""
    state = window_state(phase, cancel)
    count = state.pop("count")
    state.update({f"count{bit}": (count >> bit) & 1 for bit in range(12)})
    unknown = sorted(set(flop_types) - set(state))
    absent = sorted(set(state) - set(flop_types))
    if unknown or absent:
        raise PowerError(f"flops and window states disagree: no state for {unknown}, no flop for {absent}")
    lines = [f"* {phase.upper()}{', CANCEL MODE' if cancel else ''}"]
    for name in sorted(flop_types):
        kind = flop_types[name]
        if kind not in STORAGE:
            raise PowerError(f"no storage nodes known for {kind}")
        for node, polarity in STORAGE[kind]:
            level = vdd if state[name] == polarity else 0.0
            lines.append(f".ic v(xcopy.xlogic.xflop_{name}.{node})={level:g}")
    return "\n".join(lines) + "\n"


def check_state(phase, found, cancel=False):
    """The copy must hold its phase and mode through the window, count as that phase does, and react to the trip."""
    source = f"power_logic {phase}"
    shield = SHIELD_FLAG if cancel else 0
    for name in LOGIC_FIGURES[1:]:
        if abs(found[name] - round(found[name])) > 0.05:
            raise PowerError(f"{source}: {name} reads {found[name]:.3f}, not a settled logic level")
    start, end, after = (round(found[name]) for name in ("count_start", "count_end", "count_after_trip"))
    preset = STATES[phase]["count"]
    steps = 0 if phase == "done" else WINDOW_CYCLES
    if round(found["flags_end"]) != FLAGS[phase] + shield:
        raise PowerError(f"{source}: the window ends with flags {round(found['flags_end'])}, not {FLAGS[phase] + shield}")
    if not preset <= start <= preset + 2 or end - start != steps:
        raise PowerError(f"{source}: counted {start} to {end}, expected {steps} steps from about {preset}")
    more, flags = AFTER_TRIP[phase]
    flags += shield
    if after - end != more or round(found["flags_after_trip"]) != flags:
        raise PowerError(f"{source}: after the trip COUNT is {after} and the flags {round(found['flags_after_trip'])}, "
                         f"expected {end + more} and {flags}")


def logic_current(currents, count, conversion):
    """Average logic current over a conversion, from the window currents and the phase lengths."""
    if count < 1 or count >= 4095:
        raise PowerError(f"the conversion counted {count}, not a valid reading")
    times = {"precharge": PRECHARGE_CYCLES * PERIOD, "autozero": AUTOZERO_CYCLES * PERIOD,
             "charge": (count + CHARGE_TAIL) * PERIOD}
    other = conversion - sum(times.values())
    if not 0 <= other <= OTHER_CYCLES_MAX * PERIOD:
        raise PowerError(f"a conversion of {conversion * 1e6:.3f} us does not fit count {count} "
                         f"({other / PERIOD:.2f} periods outside the phases)")
    times["done"] = other
    return sum(currents[phase] * times[phase] for phase in PHASES) / conversion


CANCEL_PARAMETER = re.compile(r"^\.param\s+cancel\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)


def mode_deck(path, root, header, netlist, cancel):
    """The deck composed as signoff_deck does, with its own .param cancel line set to the mode of this run.

    signoff's header carries the same parameter when the row sets it, so that line is set too.
    """
    found = len(CANCEL_PARAMETER.findall("\n".join(inline(path, root))))
    if found != 1:
        raise PowerError(f"{Path(path).name}: {found} .param cancel lines, expected one")
    return CANCEL_PARAMETER.sub(f".param cancel={int(cancel)}", signoff_deck(path, root, header, netlist))


def cancel_mode(environment):
    """SIGNOFF_CANCEL, 0 when unset."""
    text = environment.get("SIGNOFF_CANCEL", "0")
    try:
        value = float(text)
    except ValueError:
        raise PowerError(f"SIGNOFF_CANCEL is {text!r}, not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise PowerError(f"SIGNOFF_CANCEL is {text!r}, not 0 or 1")
    return value == 1.0


def run(root, folder, header, netlist, vdd):
    """An analog deck for each mode and the four logic windows, each its own ngspice run, all side by side."""
    cells = root / "build" / "antalon_logic_cells.spice"
    if not cells.is_file():
        raise PowerError(f"no {cells}; build it with make -f mk/logic.mk synth")
    flop_types = flops(cells.read_text())

    # One logic copy a run, because ngspice sets up four copies of the kit's cells many times slower
    # than one. Each window's flop states go into its own deck as .ic lines.
    analog_deck = root / "tb" / "power_analog.spice"
    decks = {ANALOG_DECKS[cancel]: mode_deck(analog_deck, root, header, netlist, cancel) for cancel in MODES}

    # Both modes share one set of windows, held in cancel mode. The normal mode's windows would differ
    # only in the static levels of the CANCEL synchroniser and SHIELD_ON.
    for phase in PHASES:
        states = state_lines(flop_types, vdd, phase, cancel=True)
        decks[f"power_logic_{phase}"] = mode_deck(root / "tb" / "power_logic.spice", root,
                                                  header.rstrip() + "\n" + states, "", True)

    texts = run_decks(decks, folder)

    logic = {}
    for phase in PHASES:
        logic[phase] = figures(texts[f"power_logic_{phase}"], LOGIC_FIGURES, f"power_logic {phase}")
        check_state(phase, logic[phase], cancel=True)
    analog = {cancel: figures(texts[ANALOG_DECKS[cancel]], ANALOG_FIGURES, ANALOG_DECKS[cancel]) for cancel in MODES}
    return analog, {phase: found["logic_current_ua"] for phase, found in logic.items()}


def mode_power(analog, currents, vdd, source):
    """Analog and logic power of one mode's conversion, in uW."""
    count = analog["count"]
    if abs(count - round(count)) > 1e-6:
        raise PowerError(f"{source}: count {count} is not an integer")
    if analog["analog_current_ua"] <= 0 or analog["conversion_us"] <= 0:
        raise PowerError(f"{source}: current and conversion time must be positive")
    average = logic_current(currents, int(round(count)), analog["conversion_us"] * 1e-6)
    return vdd * analog["analog_current_ua"], vdd * average * 1e6


def report(analog, logic, vdd):
    missing = [ANALOG_DECKS[cancel] for cancel in MODES if cancel not in analog]
    if missing:
        raise PowerError(f"no figures from {', '.join(missing)}")
    currents = {phase: logic[phase] * 1e-6 for phase in PHASES}
    for phase, current in currents.items():
        if current <= 0:
            raise PowerError(f"power_logic: the {phase} window drew {current * 1e6:.4f} uA")
    analog_power, logic_power = mode_power(analog[False], currents, vdd, ANALOG_DECKS[False])
    cancel_analog, cancel_logic = mode_power(analog[True], currents, vdd, ANALOG_DECKS[True])
    conversions = ", ".join(f"{name} count {int(round(analog[cancel]['count']))} in {analog[cancel]['conversion_us']:.3f} us"
                            for cancel, name in ((False, "normal mode"), (True, "cancel mode")))
    return [
        f"supply_power_uw = {analog_power + logic_power:.4f}",
        f"analog_power_uw = {analog_power:.4f}",
        f"logic_power_uw = {logic_power:.4f}",
        f"cancel_power_uw = {cancel_analog + cancel_logic:.4f}",
        f"cancel_analog_power_uw = {cancel_analog:.4f}",
        f"cancel_logic_power_uw = {cancel_logic:.4f}",
        *(f"logic_current_{phase}_ua = {currents[phase] * 1e6:.4f}" for phase in PHASES),
        "note: the logic power of each mode is scaled from transistor-level windows of each phase by the "
        f"phase lengths of that mode's conversion ({conversions})",
        "note: the windows hold the cancel mode's flags (CANCEL synchroniser and SHIELD_ON high), so the "
        "normal-mode figure uses windows that differ from the normal mode's own only in those static levels",
    ]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"power: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    if "SIGNOFF_CANCEL" in os.environ:
        print("power: SIGNOFF_CANCEL is set, but the bench runs both modes itself and prints each", file=sys.stderr)
        return 1
    try:
        analog, logic = run(Path.cwd(), folder, header, netlist, vdd)
        lines = report(analog, logic, vdd)
    except (RunError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
