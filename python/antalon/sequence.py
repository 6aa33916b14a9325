import argparse
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from antalon.model import crossing_time, nominal_parameters

ROOT = Path(__file__).resolve().parents[2]
BRIDGE_DELAY = 0.2e-9      # adc_bridge delay of the cosim wrapper
EDGE = 2e-9                # dac_bridge t_rise and t_fall
OUTPUT_DELAY = 1.6e-9      # about the middle of the 1.0 ns to 2.4 ns by which the cosim outputs follow an RTL event
CONTROLS = ("pre", "fb", "fbl", "ref", "chg", "chgh", "cmp", "arm", "shield_on")
RECORDED = (*CONTROLS, "done", "ovf", "trip")
PINS = ("rst_n", "start", "range", "cancel")
CANCEL_ITEM = re.compile(r"([LH])(\d+(?:\.\d+)?)(?:([gn])(\d+(?:\.\d+)?)m?)?")

# TRIP PLACEMENT
# Each charge ends on a trip that the RTL sees later than the transistors can: the design-value model's
# crossing with margins for the macro's own capacitance, the kick and the comparator's delay at every
# corner, and for the guard's residual. In cancel mode the guard may add what its 5% limit allows at
# the reference sensor, growing as one over the sensor with the pin (the buffer's lag), up to half of
# itself; on the pulled-down SHIELD it loads SENSE whole.
MARGIN = 1.5e-12
LATE = 0.5e-6
RESIDUAL_LIMIT = 0.05
RESIDUAL_REFERENCE = {False: 10e-12, True: 220e-12}
RESIDUAL_CAP = 0.5
PIN = 5.2e-12              # the pin or the floor, with the macro's own capacitance

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum]?)[a-z]*$", re.IGNORECASE)


class SequenceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conversion:
    high_range: bool
    sensor: float     # F
    guard: float      # F
    cancel: bool      # the guard sits on a driven SHIELD


# DECK SCHEDULE

def value(word, vdd=1.0):
    """A SPICE number, or {vdd}, which the logic's bridges see as a high level."""
    word = word.strip()
    if word.lower() == "{vdd}":
        return vdd
    match = NUMBER.match(word)
    if not match:
        raise SequenceError(f"unparsed value {word!r}")
    mantissa, suffix = match.groups()
    scale = 1e6 if suffix.lower() == "meg" else SUFFIX[suffix.lower()]
    return float(mantissa) * scale


def source_lines(text):
    """Element lines with their + continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def waveform(text, node):
    """(time, level) corners of the source that drives NODE_source, levels as shares of VDD."""
    for line in source_lines(text):
        words = line.split(None, 3)
        if len(words) >= 4 and words[0].lower().startswith("v") and words[1] == f"{node}_source" and words[2] == "0":
            body = words[3].strip()
            match = re.fullmatch(r"pwl\s*\((.*)\)", body, re.IGNORECASE | re.DOTALL)
            if match:
                numbers = match.group(1).split()
                if len(numbers) % 2 or not numbers:
                    raise SequenceError(f"the pwl of {node} has an odd number of values")
                points = [(value(numbers[k]), value(numbers[k + 1])) for k in range(0, len(numbers), 2)]
                if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
                    raise SequenceError(f"the pwl of {node} does not run forward in time")
                return points
            return [(0.0, value(body))]
    raise SequenceError(f"no source drives {node}_source")


def edges(points, node):
    """Bridge events of one pin: the half-level crossings, delayed as the input bridge delays them."""
    level = int(points[0][1] > 0.5)
    found = [(0.0, node, level)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 > 0.5) != (v1 > 0.5):
            crossing = t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0)
            level = int(v1 > 0.5)
            found.append((crossing + BRIDGE_DELAY, node, level))
    return found


def pin_events(deck_text, clock_text):
    events = []
    for pin in PINS:
        events += edges(waveform(clock_text if pin == "rst_n" else deck_text, pin.replace("rst_n", "rst")), pin)
    return sorted(events)


# CONVERSION PLAN

def bench_plan(config_text, bench):
    """The conversions that a bench's post names, from its command line in the sign-off configuration."""
    config = tomllib.loads(config_text)
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            words = shlex.split(entry.get("post", ""))
            if "antalon.conversion" not in words:
                raise SequenceError(f"bench {bench} has no conversion post")
            after = words[words.index("antalon.conversion") + 1:]
            plans = [word for word in after if not word.startswith("-")]
            if not plans:
                raise SequenceError(f"bench {bench}: its post names no conversions")
            return parse_plan(plans[0])
    raise SequenceError(f"no bench {bench} in the configuration")


def parse_plan(text):
    """L22, L22g50 (cancel mode) or L22n50 (the guard on the pulled-down SHIELD), with m after a change of mode."""
    plan = []
    for item in text.split(","):
        match = CANCEL_ITEM.fullmatch(item.strip())
        if not match:
            raise SequenceError(f"plan item {item!r} is not R<pF>, R<pF>g<pF>[m] or R<pF>n<pF>[m]")
        range_name, sensor, mode, guard = match.groups()
        plan.append(Conversion(range_name == "H", float(sensor) * 1e-12, float(guard or 0) * 1e-12, mode == "g"))
    return plan


def guard_allowance(conversion):
    """Capacitance that a guard may add to the crossing before its limit is broken."""
    if not conversion.cancel:
        return conversion.guard
    share = RESIDUAL_LIMIT * (RESIDUAL_REFERENCE[conversion.high_range] + PIN) / (conversion.sensor + PIN)
    return conversion.guard * min(share, RESIDUAL_CAP)


def trip_delay(conversion):
    """Seconds from the charge start at which the RTL sees the trip."""
    capacitance = conversion.sensor + guard_allowance(conversion) + MARGIN
    return crossing_time(nominal_parameters(), capacitance, conversion.high_range) + LATE


# RTL RUN

def run_rtl(events, delays, stop, folder, vvp):
    folder.mkdir(parents=True, exist_ok=True)
    events_path, trips_path, out_path = folder / "events.txt", folder / "trips.txt", folder / "changes.txt"
    events_path.write_text("".join(f"{time * 1e9:.4f} {pin} {level}\n" for time, pin, level in events))
    trips_path.write_text("".join(f"{delay * 1e9:.4f}\n" for delay in delays))
    command = ["vvp", "-n", str(vvp), f"+events={events_path}", f"+trips={trips_path}",
               f"+out={out_path}", f"+stop={stop * 1e9:.4f}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    complaints = [line for line in result.stdout.splitlines() if line.startswith("sequence:") or "error" in line.lower()]
    if result.returncode or complaints:
        raise SequenceError("the RTL run failed: " + "; ".join(complaints or [result.stderr.strip()]))
    return changes(out_path.read_text())


def changes(text):
    """Each recorded signal's (time, level) steps, and the count of charges begun."""
    steps = {name: [] for name in RECORDED}
    charges = None
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3:
            raise SequenceError(f"unparsed RTL record {line!r}")
        time = float(words[0]) * 1e-9
        if words[1] == "end":
            charges = int(words[2])
            continue
        if words[1] not in steps or words[2] not in ("0", "1"):
            raise SequenceError(f"unknown or unknown-valued signal in {line!r}")
        level = int(words[2])
        if steps[words[1]] and steps[words[1]][-1][1] == level:
            continue
        steps[words[1]].append((time, level))
    if charges is None:
        raise SequenceError("the RTL run stopped before its end")
    for name, found in steps.items():
        if not found or found[0][0] != 0.0:
            raise SequenceError(f"{name} has no level at time zero")
    return steps, charges


def ignored_starts(events, steps):
    """A START that rises while a conversion still runs is ignored by the sequencer: name each one."""
    begun = [time for time, level in steps["pre"] if level]
    charges = [time for time, level in steps["chg"] if level]
    found = []
    for time, pin, level in events:
        if pin != "start" or not level or time == 0.0:
            continue
        if not any(time < began < time + 5 * 250e-9 for began in begun):
            running = [charge for charge in charges if charge < time]
            found.append(f"START at {time * 1e6:.3f} us came while a conversion ran"
                         + (f" (its charge from {running[-1] * 1e6:.3f} us)" if running else ""))
    return found


# SPICE SOURCES

def pwl(steps):
    """Corners of a 2 ns ramp at every change, starting where the dac bridge starts its ramp."""
    corners = [(0.0, steps[0][1])]
    for time, level in steps[1:]:
        if time < corners[-1][0] + EDGE:
            raise SequenceError(f"two changes closer than an edge at {time * 1e6:.4f} us")
        corners += [(time + OUTPUT_DELAY, 1 - level), (time + OUTPUT_DELAY + EDGE, level)]
    return " ".join(f"{time:.6g} {'{vdd}' if level else '0'}" for time, level in corners)


def spice(steps, bench):
    lines = [f"* antalon_sequence: generated by antalon.sequence from tb/{bench}.spice and the logic's RTL, not edited",
             ".subckt antalon_sequence pre fb fbl ref chg chgh cmp arm shield_on done vdd vss"]
    for name in CONTROLS:
        lines.append(f"v{name} {name}_cell vss pwl({pwl(steps[name])})")
    lines.append(f"vdone done vss pwl({pwl(steps['done'])})")
    lines.append("* the kit's buf_2 on the macro's own supply, as behind the cosim bridges")
    for name in CONTROLS:
        lines.append(f"x{name} {name}_cell vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += [".ends antalon_sequence", "",
              "* the latch output that the RTL saw, for the comparison with the cosim logic",
              ".subckt antalon_sequence_trip trip vss",
              f"vtrip trip vss pwl({pwl(steps['trip'])})",
              ".ends antalon_sequence_trip", ""]
    return "\n".join(lines)


def stop_time(deck_text):
    for line in source_lines(deck_text):
        words = line.split()
        if words[0].lower() == "tran" and len(words) >= 3:
            return value(words[2])
    raise SequenceError("the deck has no tran line")


def generate(bench, out, root=ROOT, vvp=None, plan_text=None):
    """Controls of tb/BENCH.spice, its conversions from the plan given or its post in the configuration."""
    deck_text = (root / "tb" / f"{bench}.spice").read_text()
    clock_text = (root / "tb" / "clock.spice").read_text()
    plan = parse_plan(plan_text) if plan_text else bench_plan((root / "signoff" / "antalon.toml").read_text(), bench)
    delays = [trip_delay(conversion) for conversion in plan]
    vvp = vvp or root / "build" / "antalon_sequence_tb.vvp"
    events = pin_events(deck_text, clock_text)
    steps, charges = run_rtl(events, delays, stop_time(deck_text), Path(out).parent / f"{Path(bench).name}_rtl", vvp)
    ignored = ignored_starts(events, steps)
    if ignored:
        raise SequenceError(f"{bench}: " + "; ".join(ignored))
    if charges != len(plan):
        raise SequenceError(f"{bench}: the RTL ran {charges} charges, the plan has {len(plan)}")
    Path(out).write_text(spice(steps, bench))
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description="front-end controls of a bench from a run of the logic's RTL")
    parser.add_argument("bench", help="the deck under tb/, without .spice")
    parser.add_argument("out")
    parser.add_argument("--plan", help="its conversions, where no sign-off bench posts them, for example L22")
    args = parser.parse_args(argv)
    try:
        generate(args.bench, args.out, plan_text=args.plan)
    except (SequenceError, OSError, subprocess.SubprocessError) as error:
        print(f"sequence: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
