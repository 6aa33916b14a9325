import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from antalon.waveform import MeasureError, crossings, first_after, read_wrdata, value_at

PERIOD = 250e-9
RIPPLE_PERIOD = 1 / 13e6
STEP = 0.3
RATIO_HIGH = 8.0
FLOOR = 4.7e-12       # design value of the floor capacitor in cancel mode
CANCEL_ITEM = re.compile(r"([LH])(\d+(?:\.\d+)?)([gn])(\d+(?:\.\d+)?)(m?)")
RATIO_SENSORS = {"L": (10.0, 22.0, ""), "H": (100.0, 220.0, "_high")}  # small, large, figure suffix
RESIDUAL_SENSORS = {"L": (10.0, 22.0), "H": (220.0,)}
PHASE_TOLERANCE = 3.0  # degrees
VECTORS = ("clk", "fb", "chg", "trip", "done", "ovf", "sense", "vcm", "vth", "count")
GENERATED_VECTORS = ("fb", "chg", "trip", "sense", "vcm", "vth")
FALLING_EDGE = 126e-9   # the bench clock's falling edge crosses VDD/2 this far into each period
HALF = 0.9              # VDD/2 of a generated deck's controls, whose clock is absent


@dataclass
class Conversion:
    start: float          # clock edge that starts the charge
    crossing: float       # latch output through vdd/2, from start
    sense_crossing: float # SENSE through VTH plus the stored offset, from start
    offset: float         # SENSE less VCM when the follower opens
    count: int
    overflow: bool

    @property
    def count_error(self):
        return self.count - self.crossing / PERIOD

    @property
    def sense_error(self):
        return self.count - self.sense_crossing / PERIOD


def conversions(wave, require_sense=True):
    """Every conversion of a run. Without require_sense, a trip that comes before SENSE reaches VTH
    plus the offset keeps its crossing time and gets no SENSE crossing (nan)."""
    missing = [name for name in ("time", *VECTORS) if name not in wave]
    if missing:
        raise MeasureError(f"waveform lacks {', '.join(missing)}")
    time = wave["time"]
    half = 0.5 * float(np.max(wave["clk"]))
    if half < 0.5:
        raise MeasureError("the clock never rose")
    clock_falls = crossings(time, wave["clk"], half, "fall")
    starts = crossings(time, wave["chg"], half, "rise")
    follower_opens = crossings(time, wave["fb"], half, "fall")
    trips = crossings(time, wave["trip"], half, "rise")
    dones = crossings(time, wave["done"], half, "rise")
    found = []
    for k, charge in enumerate(starts):
        stop = starts[k + 1] if k + 1 < len(starts) else np.inf
        edges = clock_falls[(clock_falls <= charge) & (clock_falls > charge - PERIOD / 2)]
        if not len(edges):
            raise MeasureError(f"charge {k + 1} at {charge * 1e6:.3f} us follows no falling clock edge")
        start = float(edges[-1])
        opened = follower_opens[follower_opens < charge]
        if not len(opened):
            raise MeasureError(f"charge {k + 1} had no auto-zero before it")
        offset = value_at(time, wave["sense"], opened[-1]) - value_at(time, wave["vcm"], opened[-1])
        trip = first_after(trips, start, stop)
        done = first_after(dones, start, stop)
        if done is None:
            raise MeasureError(f"conversion {k + 1} never finished")
        count = value_at(time, wave["count"], done + 20e-9)
        if abs(count - round(count)) > 0.05:
            raise MeasureError(f"conversion {k + 1}: COUNT reads {count:.3f}, not an integer")
        overflow = value_at(time, wave["ovf"], done + 20e-9) > half
        if trip is None or overflow:
            found.append(Conversion(start, np.nan, np.nan, offset, int(round(count)), True))
            continue
        window = (time > start) & (time < trip + 2e-6)
        above = wave["sense"][window] - wave["vth"][window] - offset
        if not np.any(above >= 0):
            if require_sense:
                raise MeasureError(f"conversion {k + 1}: SENSE never reached VTH plus the offset")
            found.append(Conversion(start, trip - start, np.nan, offset, int(round(count)), False))
            continue
        rise = crossings(time[window], above, 0.0, "rise")
        sense_time = float(rise[0]) if len(rise) else float(time[window][np.argmax(above >= 0)])
        found.append(Conversion(start, trip - start, sense_time - start, offset, int(round(count)), False))
    return found


def generated_conversions(wave, require_sense=True):
    """Every conversion of a deck whose controls come from a run of the RTL, with no clock. Without
    require_sense, a trip before SENSE reaches VTH plus the offset keeps its crossing time and gets no
    SENSE crossing (nan).

    The charge starts on the falling edge of the bench clock's grid that precedes CHG's rise. The
    charge is not stopped by the trip here, so a trip after CHG falls means that the generated
    sequence cut the ramp short.
    """
    missing = [name for name in ("time", *GENERATED_VECTORS) if name not in wave]
    if missing:
        raise MeasureError(f"waveform lacks {', '.join(missing)}")
    time = wave["time"]
    rises = crossings(time, wave["chg"], HALF, "rise")
    falls = crossings(time, wave["chg"], HALF, "fall")
    follower_opens = crossings(time, wave["fb"], HALF, "fall")
    trips = crossings(time, wave["trip"], HALF, "rise")
    if not len(rises):
        raise MeasureError("no charge started")
    found = []
    for k, charge in enumerate(rises):
        start = FALLING_EDGE + PERIOD * np.floor((charge - FALLING_EDGE) / PERIOD)
        if charge - start > 10e-9:
            raise MeasureError(f"charge {k + 1} at {charge * 1e6:.4f} us lies off the clock's falling edges")
        end = first_after(falls, charge)
        end = float(time[-1]) if end is None else end
        following = rises[k + 1] if k + 1 < len(rises) else np.inf
        opened = follower_opens[follower_opens < charge]
        if not len(opened):
            raise MeasureError(f"charge {k + 1} had no auto-zero before it")
        offset = value_at(time, wave["sense"], opened[-1]) - value_at(time, wave["vcm"], opened[-1])
        trip = first_after(trips, start, following)
        if trip is None:
            raise MeasureError(f"conversion {k + 1} never tripped")
        if trip > end:
            raise MeasureError(f"conversion {k + 1} tripped at {trip * 1e6:.4f} us, after its generated charge "
                               f"ended at {end * 1e6:.4f} us")
        window = (time > start) & (time < trip + 2e-6)
        above = wave["sense"][window] - wave["vth"][window] - offset
        rise = crossings(time[window], above, 0.0, "rise")
        if not len(rise) and require_sense:
            raise MeasureError(f"conversion {k + 1}: SENSE never reached VTH plus the offset")
        sense_time = float(rise[0]) - start if len(rise) else np.nan
        found.append(Conversion(start, trip - start, sense_time, offset, None, False))
    return found


def crossing_report(found, plan):
    """Crossing figures of each conversion, for decks that run without the logic and so give no count."""
    if len(found) != len(plan):
        raise MeasureError(f"{len(found)} conversions ran, the plan has {len(plan)}")
    lines = []
    for k, one in enumerate(found, 1):
        lines += [f"crossing_{k}_us = {one.crossing * 1e6:.5f}", f"sense_crossing_{k}_us = {one.sense_crossing * 1e6:.5f}",
                  f"stored_offset_{k}_mv = {one.offset * 1e3:.4f}",
                  f"comparator_delay_{k}_ns = {(one.crossing - one.sense_crossing) * 1e9:.1f}"]
    return lines


def ratio_error_pct(empty, small, large, c_small, c_large):
    """Crossing-time ratio against the capacitance ratio, empty pin subtracted."""
    measured = (large - empty) / (small - empty)
    return 100.0 * abs(measured / (c_large / c_small) - 1.0)


def trim_carry(low_empty, low_reference, c_reference, high_empty, high_counts, capacitances):
    """High-range readings with the low range's empty pin and gain trim carried over.

    Returns each reading's error and the allowance: the current ratio's 2% plus the
    quantisation of the counts that form it (half a count on each of the four counts).
    """
    pf_per_count = c_reference / (low_reference - low_empty)
    result = []
    for count, capacitance in zip(high_counts, capacitances):
        reading = (count - high_empty) * pf_per_count * RATIO_HIGH
        error = 100.0 * abs(reading / capacitance - 1.0)
        quantisation = 100.0 * (1.0 / (count - high_empty) + 1.0 / (low_reference - low_empty))
        result.append((reading, error, 2.0 + quantisation))
    return result


def ripple_phase(wave, start):
    """Time since the ripple's last rising edge before start, in degrees of its period."""
    time, supply = wave["time"], wave["vdd"]
    during = (time > start - 40 * RIPPLE_PERIOD) & (time < start)
    if np.ptp(supply[during]) < 0.05:
        raise MeasureError(f"no ripple on vdd before the charge at {start * 1e6:.3f} us")
    middle = 0.5 * (np.max(supply[during]) + np.min(supply[during]))
    edges = crossings(time[during], supply[during], middle, "rise")
    if not len(edges):
        raise MeasureError(f"no rising ripple edge before the charge at {start * 1e6:.3f} us")
    phase = 360.0 * ((start - edges[-1]) / RIPPLE_PERIOD % 1.0)
    if phase > 359.99:
        phase = max(phase - 360.0, 0.0)   # an edge placed exactly at the charge start, as the generated decks place it
    return phase


def ripple_shift(found, wave):
    """Second crossing against the first, and the ripple's phase at the second charge start."""
    if len(found) != 2:
        raise MeasureError(f"a shift needs two conversions, {len(found)} ran")
    if "vdd" not in wave:
        raise MeasureError("waveform lacks vdd, so the ripple phase can't be read")
    quiet, rippled = found
    return 100.0 * (rippled.crossing / quiet.crossing - 1.0), ripple_phase(wave, rippled.start)


def ripple_shifts(found, wave):
    """Each later crossing against the first, quiet one, with the ripple's phase at its charge start.

    The supply must stay flat up to the quiet conversion's trip, so that a schedule that lets the ripple
    or the centre step reach it fails instead of moving the reference.
    """
    if len(found) < 2:
        raise MeasureError(f"a shift needs a quiet and a rippled conversion, {len(found)} ran")
    if "vdd" not in wave:
        raise MeasureError("waveform lacks vdd, so the ripple phase can't be read")
    quiet = found[0]
    time = wave["time"]
    charge = time <= quiet.start + quiet.crossing
    if np.ptp(wave["vdd"][charge]) > 5e-3:
        raise MeasureError(f"vdd moves by {np.ptp(wave['vdd'][charge]) * 1e3:.1f} mV during the quiet conversion")
    return [(100.0 * (one.crossing / quiet.crossing - 1.0), ripple_phase(wave, one.start)) for one in found[1:]]


def phase_distance(one, other):
    return abs((one - other + 180.0) % 360.0 - 180.0)


def ripple_report(shifts, phases):
    """Worst shift over the rippled conversions, each one's shift and phase; the phases seen must be
    the ones asked for, in order."""
    if len(shifts) != len(phases):
        raise MeasureError(f"{len(shifts)} rippled conversions ran, {len(phases)} phases were asked for")
    lines = []
    for k, ((shift, seen), wanted) in enumerate(zip(shifts, phases), 2):
        lines += [f"shift_{k}_pct = {shift:.4f}", f"ripple_phase_{k}_deg = {seen:.1f}"]
        if phase_distance(seen, wanted) > PHASE_TOLERANCE:
            raise MeasureError(f"conversion {k} saw the ripple at {seen:.1f} degrees, not {wanted:g}")
    worst = max(shifts, key=lambda pair: abs(pair[0]))[0]
    lines += [f"shift_pct = {abs(worst):.4f}", f"signed_shift_pct = {worst:.4f}"]
    return lines


def parse_phases(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise MeasureError(f"phases {text!r} are not degrees separated by commas") from None


def check_starts(wave):
    """Every START must find the conversion before it finished, or the sequencer ignores it."""
    missing = [name for name in ("time", "clk", "start", "chg", "done") if name not in wave]
    if missing:
        raise MeasureError(f"waveform lacks {', '.join(missing)}")
    time = wave["time"]
    half = 0.5 * float(np.max(wave["clk"]))
    starts = crossings(time, wave["start"], half, "rise")
    dones = crossings(time, wave["done"], half, "rise")
    charges = crossings(time, wave["chg"], half, "rise")
    if not len(starts):
        raise MeasureError("START never rose")
    for k in range(1, len(starts)):
        if first_after(dones, starts[k - 1], starts[k]) is not None:
            continue
        problem = f"conversion {k} (START at {starts[k - 1] * 1e6:.3f} us) had not finished at the next START at {starts[k] * 1e6:.3f} us"
        if value_at(time, wave["chg"], starts[k]) > half:
            began = charges[charges < starts[k]]
            problem += f", its charge from {began[-1] * 1e6:.3f} us still running" if len(began) else ", with CHG high"
        raise MeasureError(problem)


def parse_plan(text):
    plan = []
    for item in text.split(","):
        item = item.strip()
        if len(item) < 2 or item[0] not in "LH":
            raise MeasureError(f"plan item {item!r} is not L<pF> or H<pF>")
        plan.append((item[0], float(item[1:])))
    return plan


def report(found, plan):
    if len(found) != len(plan):
        raise MeasureError(f"{len(found)} conversions ran, the plan has {len(plan)}")
    lines = []
    for k, ((range_name, capacitance), one) in enumerate(zip(plan, found), 1):
        lines += [f"count_{k} = {one.count}", f"overflow_{k} = {int(one.overflow)}"]
        if one.overflow:
            raise MeasureError(f"conversion {k} ({range_name}, {capacitance:g} pF) overflowed")
        lines += [f"crossing_{k}_us = {one.crossing * 1e6:.5f}", f"sense_crossing_{k}_us = {one.sense_crossing * 1e6:.5f}",
                  f"stored_offset_{k}_mv = {one.offset * 1e3:.4f}",
                  f"comparator_delay_{k}_ns = {(one.crossing - one.sense_crossing) * 1e9:.1f}",
                  f"count_error_{k}_periods = {one.count_error:.4f}",
                  f"count_error_sense_{k}_periods = {one.sense_error:.4f}"]
    for range_name in "LH":
        picked = [(c, one) for (r, c), one in zip(plan, found) if r == range_name]
        if not picked:
            continue
        suffix = "" if range_name == plan[-1][0] else "_low"
        errors = [one.count_error for _, one in picked]
        sense_errors = [one.sense_error for _, one in picked]
        lines.append(f"count_error{suffix}_periods = {max(abs(e) for e in errors):.4f}")
        lines.append(f"count_error_sense{suffix}_periods = {max(abs(e) for e in sense_errors):.4f}")
        if len(picked) == 3 and suffix == "":
            (c0, empty), (c1, small), (c2, large) = picked
            if c0 != 0:
                raise MeasureError("the first conversion of a range must be the empty pin")
            lines.append(f"ratio_error_pct = {ratio_error_pct(empty.crossing, small.crossing, large.crossing, c1, c2):.4f}")
            lines.append(f"count_ratio_error_pct = {ratio_error_pct(empty.count, small.count, large.count, c1, c2):.4f}")
    low = [(c, one) for (r, c), one in zip(plan, found) if r == "L"]
    high = [(c, one) for (r, c), one in zip(plan, found) if r == "H"]
    if len(low) == 2 and len(high) == 3:
        carried = trim_carry(low[0][1].count, low[1][1].count, low[1][0], high[0][1].count,
                             [one.count for _, one in high[1:]], [c for c, _ in high[1:]])
        worst = 0.0
        for (capacitance, _), (reading, error, allowance) in zip(high[1:], carried):
            lines.append(f"trim_reading_{capacitance:g}pf = {reading:.3f}")
            lines.append(f"trim_error_{capacitance:g}pf_pct = {error:.3f}")
            worst = max(worst, error / allowance)
        lines.append(f"trim_error_fraction = {worst:.4f}")
    return lines


# CANCEL MODE

@dataclass(frozen=True)
class CancelItem:
    range_name: str
    sensor: float
    guard: float
    cancel: bool      # False: CANCEL = 0, the guard on the pulled-down SHIELD
    changed: bool     # first conversion after a change of CANCEL

    @property
    def key(self):
        return self.range_name, self.sensor, self.guard, self.cancel

    def describe(self):
        mode = "cancel mode" if self.cancel else "CANCEL = 0"
        return f"{self.range_name}, {self.sensor:g} pF, guard {self.guard:g} pF, {mode}"


def parse_cancel_plan(text):
    """Items R<pF>g<pF>[m] in cancel mode or R<pF>n<pF>[m] with CANCEL = 0: range, sensor, guard, and m
    for the first conversion after a change of CANCEL."""
    plan = []
    for item in text.split(","):
        match = CANCEL_ITEM.fullmatch(item.strip())
        if not match:
            raise MeasureError(f"plan item {item!r} is not R<pF>g<pF> or R<pF>n<pF> (R is L or H), with m after a mode change")
        range_name, sensor, mode, guard, changed = match.groups()
        plan.append(CancelItem(range_name, float(sensor), float(guard), mode == "g", changed == "m"))
    return plan


def farads_per_second(range_name, held):
    """Capacitance per second of crossing time on one range, from unguarded conversions in cancel mode.

    Two sensors give it without the macro's own capacitance; a single one is taken with the floor's
    design value and no other own capacitance, which errs by their share of the sensor.
    """
    plain = sorted((sensor, one.crossing) for (r, sensor, guard, cancel), one in held.items()
                   if r == range_name and guard == 0 and cancel)
    if len(plain) >= 2:
        (small, t_small), (large, t_large) = plain[0], plain[-1]
        return (large - small) * 1e-12 / (t_large - t_small)
    if len(plain) == 1 and plain[0][0] > 0:
        sensor, crossing = plain[0]
        return (sensor * 1e-12 + FLOOR) / crossing
    raise MeasureError(f"no unguarded sensor on the {range_name} range to scale the residual")


def cancel_report(found, plan):
    """Residual of each guard as a share of it, the guarded ratio errors, and each conversion after a
    change of CANCEL against the same conversion held."""
    if len(found) != len(plan):
        raise MeasureError(f"{len(found)} conversions ran, the plan has {len(plan)}")
    counted = all(one.count is not None for one in found)
    lines, held = [], {}
    for k, (item, one) in enumerate(zip(plan, found), 1):
        if one.overflow:
            raise MeasureError(f"conversion {k} ({item.describe()}) overflowed")
        if counted:
            lines.append(f"count_{k} = {one.count}")
        lines += [f"crossing_{k}_us = {one.crossing * 1e6:.5f}", f"sense_crossing_{k}_us = {one.sense_crossing * 1e6:.5f}"]
        if not item.changed:
            held.setdefault(item.key, one)
    if counted:
        lines.append(f"count_error_periods = {max(abs(one.count_error) for one in found):.4f}")
        lines.append(f"count_error_sense_periods = {max(abs(one.sense_error) for one in found):.4f}")

    # RESIDUAL
    residuals = []
    for (range_name, sensor, guard, cancel), one in held.items():
        if guard == 0 or sensor == 0 or not cancel:
            continue
        if sensor not in RESIDUAL_SENSORS[range_name]:
            if sensor in RATIO_SENSORS[range_name][:2]:
                continue
            raise MeasureError(f"{range_name} {sensor:g} pF with a {guard:g} pF guard is neither a residual nor a ratio point")
        reference = held.get((range_name, sensor, 0.0, True))
        if reference is None:
            raise MeasureError(f"{range_name} {sensor:g} pF with a {guard:g} pF guard has no unguarded conversion")
        extra = (one.crossing - reference.crossing) * farads_per_second(range_name, held)
        residual = 100.0 * extra / (guard * 1e-12)
        residuals.append(abs(residual))
        lines.append(f"residual_{range_name}{sensor:g}_g{guard:g}_pct = {residual:.4f}")
    if residuals:
        lines.append(f"cancel_residual_pct = {max(residuals):.4f}")

    # GUARDED RATIOS
    for range_name, (small, large, suffix) in RATIO_SENSORS.items():
        for guard in sorted({guard for (r, _, guard, cancel) in held if r == range_name and guard > 0 and cancel}):
            trio = [held.get((range_name, sensor, guard, True)) for sensor in (0.0, small, large)]
            if all(trio):
                empty, first, second = (one.crossing for one in trio)
                error = ratio_error_pct(empty, first, second, small, large)
                lines.append(f"ratio_error_g{guard:g}{suffix}_pct = {error:.4f}")

    # MODE CHANGES
    crossing_changes, sense_changes, count_changes = [], [], []
    for k, (item, one) in enumerate(zip(plan, found)):
        if not item.changed:
            continue
        if k + 1 == len(plan) or plan[k + 1].key != item.key or plan[k + 1].changed:
            raise MeasureError(f"conversion {k + 1} after a mode change is not followed by the same conversion held")
        again = found[k + 1]
        difference = (one.crossing - again.crossing) / PERIOD
        crossing_changes.append(abs(difference))
        sense_changes.append(abs(one.sense_crossing - again.sense_crossing) / PERIOD)
        if counted:
            count_changes.append(abs(one.count - again.count))
        else:
            count_changes.append(abs(whole_periods(one.crossing) - whole_periods(again.crossing)))
        lines.append(f"mode_change_{k + 1}_crossing_periods = {difference:.4f}")
    if crossing_changes:
        lines.append(f"mode_change_crossing_periods = {max(crossing_changes):.4f}")
        lines.append(f"mode_change_sense_periods = {max(sense_changes):.4f}")
        lines.append(f"mode_change_counts = {max(count_changes)}")
        if not counted:
            lines.append("note: this deck runs without the logic, so its counts are the whole periods of each "
                         "crossing time, as the logic counts them")
    return lines


def whole_periods(crossing):
    """The count that the logic gives for a crossing time: the falling edges passed before it."""
    return int(np.floor(crossing / PERIOD))


def main(argv=None):
    parser = argparse.ArgumentParser(description="count and crossing-time figures of a conversion bench")
    parser.add_argument("plan", help="conversions in order, for example L0,L10,L22")
    parser.add_argument("--file", default="conversion.txt")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--shift", action="store_true", help="later conversions against the first, under ripple")
    parser.add_argument("--phases", help="ripple phases the rippled conversions must see, in degrees, for example 0,90,180,270")
    parser.add_argument("--cancel", action="store_true", help="a cancel-mode plan of R<pF>g<pF>[m] and R<pF>n<pF>[m] items")
    parser.add_argument("--generated", action="store_true", help="a deck run from generated controls, without the clock")
    args = parser.parse_args(argv)
    try:
        wave = read_wrdata(Path(args.dir) / args.file)
        if (args.cancel or args.phases) and not args.generated:
            check_starts(wave)
        found = generated_conversions(wave) if args.generated else conversions(wave)
        if args.generated and not args.cancel:
            lines = crossing_report(found, parse_plan(args.plan))
        elif args.cancel:
            plan = parse_cancel_plan(args.plan)
            lines = cancel_report(found, plan)
        else:
            lines = report(found, parse_plan(args.plan))
        if args.phases:
            lines += ripple_report(ripple_shifts(found, wave), parse_phases(args.phases))
        elif args.shift:
            shift, phase = ripple_shift(found, wave)
            lines += [f"shift_pct = {abs(shift):.4f}", f"signed_shift_pct = {shift:.4f}",
                      f"ripple_phase_seen_deg = {phase:.1f}"]
    except MeasureError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
