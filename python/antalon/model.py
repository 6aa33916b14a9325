import argparse
import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from antalon.conversion import generated_conversions
from antalon.power import CANCEL_PARAMETER, mode_deck
from antalon.power import cancel_mode as cancel_requested
from antalon.record import RunError, figures, run_decks, signoff_deck
from antalon.waveform import MeasureError, read_wrdata

PERIOD = 250e-9
FULL_COUNT = 4095
PIN_CAPACITANCE = 5e-12
VCM_SOURCE_OHM = 1e3
VCM_PIN_CAPACITANCE = 10e-12
PRECHARGE_CYCLES = {False: 16, True: 192}
AUTOZERO_CYCLES = {False: 64, True: 512}
AGREEMENT_SENSOR = 22e-12
CANCEL_GUARD = 50e-12      # Cg and C_L of tb/model/cancel_conversion.spice
CANCEL_LOAD = 33e-12
CALIBRATION_REFERENCE = 3.3e-9
CALIBRATION_SENSORS = (1.5e-9, 2.2e-9)
CORES = 3

RANGES = {False: "low", True: "high"}


class ModelError(RunError):
    pass


# PARAMETERS

@dataclass(frozen=True)
class Curve:
    """A quantity against the SENSE voltage, linear between points and held flat outside them."""
    voltages: tuple
    values: tuple

    def __post_init__(self):
        if len(self.voltages) != len(self.values) or not self.voltages:
            raise ModelError("a curve needs as many values as voltages, and at least one")
        if any(b <= a for a, b in zip(self.voltages, self.voltages[1:])):
            raise ModelError("a curve's voltages must rise")
        if not all(math.isfinite(value) for value in (*self.voltages, *self.values)):
            raise ModelError("a curve holds a value that is not a number")

    def at(self, voltage):
        return np.interp(voltage, self.voltages, self.values)

    @classmethod
    def constant(cls, value):
        return cls((0.0,), (float(value),))


@dataclass(frozen=True)
class Settling:
    start_level: float        # SENSE when precharge begins
    precharge_ohm: float      # sw_pre
    fb_small_ohm: float
    fb_large_ohm: float
    gm: float                 # follower transconductance
    source_limit: float       # OTA output current limits, A
    sink_limit: float
    vcm_source_ohm: float = VCM_SOURCE_OHM
    vcm_pin_capacitance: float = VCM_PIN_CAPACITANCE


@dataclass(frozen=True)
class Guard:
    """The driven shield of the cancel mode and the guard that it drives."""
    capacitance: float        # Cg, SENSE to SHIELD
    load: float               # C_L, SHIELD to ground
    gm: float                 # buffer transconductance
    gain: float               # SHIELD over SENSE at DC
    source_limit: float       # buffer output current limits, A
    sink_limit: float

    def __post_init__(self):
        values = (self.capacitance, self.load, self.gm, self.gain, self.source_limit, self.sink_limit)
        if not all(math.isfinite(value) for value in values):
            raise ModelError("a guard parameter is not a number")
        if self.capacitance < 0 or min(self.load, self.gm, self.gain, self.source_limit, self.sink_limit) <= 0:
            raise ModelError("the guard needs Cg of at least 0 and a positive load, gm, gain and current limits")


@dataclass(frozen=True)
class Parameters:
    vcm: float
    vth: float
    pin_capacitance: float
    current: dict             # range -> Curve of the charge current, A
    macro_capacitance: dict   # range -> Curve of the macro's own capacitance on SENSE, F
    kick_charge: dict         # range -> charge put into SENSE at the charge start, C
    delay_slopes: tuple = ()  # V/s
    delays: tuple = ()        # s, comparator delay at each slope
    settling: Settling = None
    guard: Guard = None       # cancel mode when set
    source: str = ""


def nominal_parameters():
    # design values of the specification and the plan, not a simulation
    return Parameters(vcm=0.9, vth=1.2, pin_capacitance=PIN_CAPACITANCE,
                      current={False: Curve.constant(0.25e-6), True: Curve.constant(2e-6)},
                      macro_capacitance={False: Curve.constant(0.0), True: Curve.constant(0.0)},
                      kick_charge={False: 0.0, True: 0.0}, source="design values")


# SETTLING

def precharge_residue(settling, vcm, capacitance, cycles):
    """SENSE less VCM after precharge: VCM's source resistance and pin capacitance, then sw_pre into C."""
    source, pin, switch = settling.vcm_source_ohm, settling.vcm_pin_capacitance, settling.precharge_ohm
    matrix = np.array([[-(1 / source + 1 / switch) / pin, 1 / (switch * pin)],
                       [1 / (switch * capacitance), -1 / (switch * capacitance)]])
    rates, vectors = np.linalg.eig(matrix)
    start = np.array([0.0, settling.start_level - vcm])
    weights = np.linalg.solve(vectors, start)
    end = vectors @ (weights * np.exp(rates * cycles * PERIOD))
    return float(np.real(end[1]))


def follow(error, capacitance, gm, limit, fb_ohm, duration):
    """Follower error after a time: slewing at the OTA's current limit, then one time constant."""
    linear = limit / gm
    size = abs(error)
    if size > linear:
        slewing = capacitance * (size - linear) / limit
        if slewing >= duration:
            return math.copysign(size - limit * duration / capacitance, error)
        duration -= slewing
        size = linear
    # the plan's series form C (1/gm + R_fb), which errs long for an OTA whose output is a current
    tau = capacitance * (1 / gm + fb_ohm)
    return math.copysign(size * math.exp(-duration / tau), error)


def autozero_residue(settling, capacitance, error, high_range):
    """Follower error at the end of auto-zero, from the error that precharge left."""
    cycles = AUTOZERO_CYCLES[high_range]
    limit = settling.sink_limit if error > 0 else settling.source_limit
    small = settling.fb_small_ohm
    if not high_range:
        return follow(error, capacitance, settling.gm, limit, small, cycles * PERIOD)
    both = 1 / (1 / small + 1 / settling.fb_large_ohm)
    error = follow(error, capacitance, settling.gm, limit, both, (cycles - 1) * PERIOD)
    limit = settling.sink_limit if error > 0 else settling.source_limit
    return follow(error, capacitance, settling.gm, limit, small, PERIOD)


def residue(parameters, capacitance, high_range):
    """What precharge and auto-zero leave of the step, SENSE less VCM and its stored offset."""
    settling = parameters.settling
    if settling is None:
        return 0.0
    total = capacitance + parameters.pin_capacitance + float(parameters.macro_capacitance[high_range].at(parameters.vcm))
    if parameters.guard is not None:
        total += parameters.guard.capacitance * (1 - parameters.guard.gain)
    error = precharge_residue(settling, parameters.vcm, total, PRECHARGE_CYCLES[high_range])
    return autozero_residue(settling, total, error, high_range)


# CROSSING TIME

def comparator_delay(parameters, slope):
    """Delay against ramp slope, straight between measured points on log axes and beyond them."""
    if not parameters.delay_slopes:
        return 0.0
    slopes = np.log(np.asarray(parameters.delay_slopes))
    delays = np.log(np.asarray(parameters.delays))
    order = np.argsort(slopes)
    slopes, delays = slopes[order], delays[order]
    if len(slopes) == 1:
        return float(np.exp(delays[0]))
    x = math.log(slope)
    k = int(np.clip(np.searchsorted(slopes, x) - 1, 0, len(slopes) - 2))
    fraction = (x - slopes[k]) / (slopes[k + 1] - slopes[k])
    return float(np.exp(delays[k] + fraction * (delays[k + 1] - delays[k])))


def ramp_time(parameters, capacitance, high_range, start, stop, points=601):
    """Integral of C_total dV / I(V) over the ramp."""
    if stop <= start:
        return 0.0
    levels = np.linspace(start, stop, points)
    total = capacitance + parameters.pin_capacitance + parameters.macro_capacitance[high_range].at(levels)
    current = parameters.current[high_range].at(levels)
    if np.any(current <= 0):
        raise ModelError("the charge current must be positive over the ramp")
    return float(np.trapezoid(total / current, levels))


def trip_slope(parameters, capacitance, high_range):
    """Ramp slope at the trip point, I(VTH) / C_total(VTH)."""
    total = capacitance + parameters.pin_capacitance + float(parameters.macro_capacitance[high_range].at(parameters.vth))
    return float(parameters.current[high_range].at(parameters.vth)) / total


def guarded_ramp(parameters, capacitance, high_range, start, stop, steps=20000):
    """Ramp time and slope at its end with the guard driven by the buffer.

    SENSE takes the charge current into its own capacitance Cs and into Cg, and SHIELD takes the
    buffer's current gm (A Vs - Vh), within its limits, into C_L and Cg:

        (Cs + Cg) dVs/dt - Cg dVh/dt = I(Vs)
        -Cg dVs/dt + (C_L + Cg) dVh/dt = i_buffer

    SHIELD starts settled at A times SENSE. Backward Euler, because a fast buffer makes the pair stiff,
    with I(Vs) and Cs(Vs) taken at the start of each step; it keeps the steady lag C_L S / gm exact.
    """
    guard = parameters.guard
    current = parameters.current[high_range]
    macro = parameters.macro_capacitance[high_range]
    fixed = capacitance + parameters.pin_capacitance
    cg, load, gm, gain = guard.capacitance, guard.load, guard.gm, guard.gain
    estimate = (fixed + float(macro.at(start)) + cg) * (stop - start) / float(current.at(start))
    step = estimate / steps
    sense, shield, elapsed = start, gain * start, 0.0
    for _ in range(50 * steps):
        own = fixed + float(macro.at(sense))
        charge = step * float(current.at(sense))
        # unclipped: the buffer's current at the step's end
        a11, a12 = own + cg, -cg
        a21, a22 = -cg - step * gm * gain, load + cg + step * gm
        b2 = step * gm * (gain * sense - shield)
        determinant = a11 * a22 - a12 * a21
        rise = (charge * a22 - a12 * b2) / determinant
        lift = (a11 * b2 - a21 * charge) / determinant
        drive = gm * (gain * (sense + rise) - (shield + lift))
        if not -guard.sink_limit <= drive <= guard.source_limit:
            drive = min(max(drive, -guard.sink_limit), guard.source_limit)
            determinant = (own + cg) * (load + cg) - cg * cg
            rise = (charge * (load + cg) + cg * step * drive) / determinant
            lift = ((own + cg) * step * drive + cg * charge) / determinant
        if sense + rise >= stop:
            return elapsed + step * (stop - sense) / rise, rise / step
        sense, shield, elapsed = sense + rise, shield + lift, elapsed + step
    raise ModelError("SENSE does not reach the threshold with the guard driven")


def crossing_time(parameters, capacitance, high_range):
    """Seconds from the charge start to the latch output, for a sensor capacitance without the pin."""
    high_range = bool(high_range)
    start = parameters.vcm + residue(parameters, capacitance, high_range)
    if parameters.guard is None:
        ramp = ramp_time(parameters, capacitance, high_range, start, parameters.vth)
        slope = trip_slope(parameters, capacitance, high_range)
    else:
        ramp, slope = guarded_ramp(parameters, capacitance, high_range, start, parameters.vth)
    kick = -parameters.kick_charge[high_range] / float(parameters.current[high_range].at(start))
    return ramp + kick + comparator_delay(parameters, slope)


def count_of(crossing):
    """COUNT and OVF for a crossing time: the whole periods before it, valid from 2 to 4094."""
    if not math.isfinite(crossing):
        return FULL_COUNT, True
    count = math.floor(crossing / PERIOD)
    if count < 2 or count >= FULL_COUNT:
        return FULL_COUNT, True
    return count, False


# CALIBRATION

@dataclass(frozen=True)
class Trim:
    empty: int
    farads_per_count: float

    def reading(self, count):
        return (count - self.empty) * self.farads_per_count


def trim(count_one, count_two, reference_capacitance):
    """Empty-pin and one-point trim from two counts, in either order: the smaller is the empty pin."""
    empty, reference = sorted((count_one, count_two))
    if reference == empty:
        raise ModelError("the empty pin and the reference read the same count")
    if reference_capacitance <= 0:
        raise ModelError("the reference capacitance must be positive")
    return Trim(empty, reference_capacitance / (reference - empty))


def calibration(parameters):
    """High-range readings after the empty-pin and 3.3 nF trim, and each one's error in %."""
    counts = {}
    for capacitance in (0.0, CALIBRATION_REFERENCE, *CALIBRATION_SENSORS):
        count, overflow = count_of(crossing_time(parameters, capacitance, True))
        if overflow:
            raise ModelError(f"the model overflows at {capacitance * 1e12:g} pF on the high range")
        counts[capacitance] = count
    fit = trim(counts[0.0], counts[CALIBRATION_REFERENCE], CALIBRATION_REFERENCE)
    rows = []
    for capacitance in CALIBRATION_SENSORS:
        reading = fit.reading(counts[capacitance])
        rows.append((capacitance, counts[capacitance], reading, 100.0 * (reading / capacitance - 1.0)))
    return counts, rows


# THREE-TERM CALIBRATION
# The guard's lag adds a charge Cg S tau that falls as the sensor grows, so its crossing time
# carries a term in 1 / C besides the line. With x = C + C0:
#
#     t = alpha x + beta / x,  so  t x = alpha x^2 + beta
#
# t x is a quadratic in C whose second divided difference over the references is alpha, and whose
# first divided difference over the first two is alpha (C1 + C2 + 2 C0). With a and b the second
# divided differences of t C and t, and p and q the first ones of t C and t:
#
#     alpha = a + b C0,  p + q C0 = alpha (C1 + C2 + 2 C0)
#     2 b C0^2 + (2 a + b (C1 + C2) - q) C0 + a (C1 + C2) - p = 0
#
# A reading solves alpha x^2 - t x + beta = 0 on the rising side of t(x), above x = sqrt(beta / alpha).
# The empty pin can sit below that when SHIELD slews (high range, large guard), and then reads
# wrongly, but it is never read.

def divided_differences(points, values):
    """First divided difference over the first two points and second over all three."""
    (c1, c2, c3), (f1, f2, f3) = points, values
    first = (f2 - f1) / (c2 - c1)
    return first, ((f3 - f2) / (c3 - c2) - first) / (c3 - c1)


def checked_references(references, times):
    references, times = tuple(float(c) for c in references), tuple(float(t) for t in times)
    if len(references) != 3 or len(times) != 3:
        raise ModelError("a calibration takes exactly three references and three crossing times")
    if not all(math.isfinite(value) for value in (*references, *times)):
        raise ModelError("a calibration reference or time is not a number")
    if references[0] < 0 or any(b <= a for a, b in zip(references, references[1:])):
        raise ModelError("the references must rise from the empty pin (0) or above, none equal")
    if times[0] <= 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise ModelError("the crossing times must be positive and rise with the references")
    return references, times


@dataclass(frozen=True)
class GuardFit:
    alpha: float     # s/F
    beta: float      # s F
    offset: float    # C0, F

    def time(self, capacitance):
        x = capacitance + self.offset
        return self.alpha * x + self.beta / x

    def reading(self, time):
        discriminant = time * time - 4 * self.alpha * self.beta
        if discriminant < 0:
            raise ModelError(f"a crossing of {time * 1e6:.4f} us is below the calibration's least time")
        return (time + math.sqrt(discriminant)) / (2 * self.alpha) - self.offset


def guard_fit(references, times):
    """t = alpha (C + C0) + beta / (C + C0) through three references, the empty pin being 0."""
    references, times = checked_references(references, times)
    p, a = divided_differences(references, [c * t for c, t in zip(references, times)])
    q, b = divided_differences(references, times)
    span = references[0] + references[1]
    square, linear, constant = 2 * b, 2 * a + b * span - q, a * span - p
    discriminant = linear * linear - 4 * square * constant
    if discriminant < 0 or linear == 0:
        raise ModelError("the references fit no t = alpha (C + C0) + beta / (C + C0)")

    # The root near -constant / linear, because b is small and the other root runs off to infinity
    # as b goes to zero.
    offset = -2 * constant / (linear + math.copysign(math.sqrt(discriminant), linear))
    alpha = a + b * offset
    lowest = references[0] + offset
    if alpha <= 0 or lowest <= 0:
        raise ModelError("the three-term fit gives no positive slope or C + C0")
    beta = lowest * (times[0] - alpha * lowest)
    fit = GuardFit(alpha, beta, offset)
    if any(abs(fit.time(c) / t - 1) > 1e-9 for c, t in zip(references, times)):
        raise ModelError("the three-term fit does not pass through its references")
    return fit


@dataclass(frozen=True)
class InverseFit:
    """C = a + b t + c / t, a first-order inverse of the same form."""
    constant: float
    slope: float
    inverse: float

    def reading(self, time):
        return self.constant + self.slope * time + self.inverse / time


def inverse_fit(references, times):
    references, times = checked_references(references, times)
    matrix = np.array([[1.0, t, 1.0 / t] for t in times])
    scale = np.array([1.0, 1.0 / times[-1], times[0]])
    scaled = matrix * scale
    if np.linalg.cond(scaled) > 1e12:
        raise ModelError("the references fit no C = a + b t + c / t")
    solution = np.linalg.solve(scaled, np.array(references)) * scale
    return InverseFit(*(float(value) for value in solution))


@dataclass(frozen=True)
class TimeTrim:
    """The empty pin subtracted and the gain trimmed at one reference, on crossing times."""
    empty: float
    seconds_per_farad: float

    def reading(self, time):
        return (time - self.empty) / self.seconds_per_farad


def time_trim(empty, reference_time, reference):
    if not all(math.isfinite(value) for value in (empty, reference_time, reference)):
        raise ModelError("a trim time or reference is not a number")
    if reference <= 0 or not 0 < empty < reference_time:
        raise ModelError("the trim needs a positive reference whose crossing comes after the empty pin's")
    return TimeTrim(empty, (reference_time - empty) / reference)


# BLOCK DECK OUTPUTS

def current_curve(path):
    """Charge current against SENSE from a DC sweep written by the isrc bench."""
    try:
        wave = read_wrdata(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if set(wave) != {"v-sweep", "i(vsense)"}:
        raise ModelError(f"{path}: expected the columns v-sweep and i(vsense), found {', '.join(sorted(wave))}")
    voltages, currents = wave["v-sweep"], wave["i(vsense)"]
    if np.any(currents <= 0):
        raise ModelError(f"{path}: the charge current is not positive at every point")
    return Curve(tuple(voltages), tuple(currents))


def capacitance_curve(path, grid, largest=5e-12):
    """Capacitance on SENSE from a triangle: the current rising is I(V) - C dV/dt into the source,
    falling I(V) + C dV/dt, so C is their difference over twice the slope."""
    try:
        wave = read_wrdata(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if not {"time", "sense", "i(vsense)"} <= set(wave):
        raise ModelError(f"{path}: expected time, sense and i(vsense)")
    time_axis, sense, current = wave["time"], wave["sense"], wave["i(vsense)"]
    bottom = int(np.argmin(sense))
    top = bottom + int(np.argmax(sense[bottom:]))
    if not bottom < top < len(sense) - 2:
        raise ModelError(f"{path}: no triangle of SENSE after the hold")
    low, high = sense[bottom], sense[top]
    if low > grid[0] or high < grid[-1]:
        raise ModelError(f"{path}: the triangle spans {low:.3f} V to {high:.3f} V, short of the ramp")
    slope = (high - low) / (time_axis[top] - time_axis[bottom])
    rising = np.interp(grid, sense[bottom:top + 1], current[bottom:top + 1])
    falling_sense, falling_current = sense[top:][::-1], current[top:][::-1]
    if np.any(np.diff(falling_sense) <= 0) or np.any(np.diff(sense[bottom:top + 1]) <= 0):
        raise ModelError(f"{path}: SENSE does not move steadily along the triangle")
    falling = np.interp(grid, falling_sense, falling_current)
    capacitance = (falling - rising) / (2 * slope)
    if np.any(capacitance <= 0) or np.any(capacitance > largest):
        raise ModelError(f"{path}: the capacitance on SENSE reads {capacitance.min() * 1e15:.0f} fF to "
                         f"{capacitance.max() * 1e15:.0f} fF, outside 0 to {largest * 1e12:g} pF")
    return Curve(tuple(grid), tuple(capacitance))


def delay_table(found):
    slopes, delays = [], []
    index = 1
    while f"slope_{index}_v_per_s" in found:
        if f"delay_{index}_ns" not in found:
            raise ModelError(f"comparator: slope {index} has no delay")
        slopes.append(found[f"slope_{index}_v_per_s"])
        delays.append(found[f"delay_{index}_ns"] * 1e-9)
        index += 1
    if len(slopes) < 2:
        raise ModelError("comparator: fewer than two delays against slope")
    if min(slopes) <= 0 or min(delays) <= 0:
        raise ModelError("comparator: a slope or a delay is not positive")
    return tuple(slopes), tuple(delays)


def guard_parameters(text, capacitance=CANCEL_GUARD, load=CANCEL_LOAD):
    """The driven shield from the shield deck's log, with the guard and load that a bench puts on it.

    The single-stage buffer can source or sink at most its pair's current, which the shield deck
    gives from a copy steered wholly to one side. The tail's diode branch is in the supply current
    but never reaches SHIELD, so the pair's current stands for both limits.
    """
    found = figures(text, ("gm_us", "gain_ramp", "pair_ua"), "shield")
    limit = found["pair_ua"] * 1e-6
    return Guard(capacitance=capacitance, load=load, gm=found["gm_us"] * 1e-6, gain=found["gain_ramp"],
                 source_limit=limit, sink_limit=limit)


def block_parameters(folder, texts, corner, cancel=False):
    """The model's parameters from the block decks' logs and files in folder.

    In cancel mode the charge deck's cancel run (floor capacitor switched on, the buffer driving its
    load) gives the own capacitance and kick, the pin's parasitic is all on the guard, and the shield
    deck gives the buffer's figures.
    """
    folder = Path(folder)
    charge_run = CANCEL_CHARGE if cancel else "charge"
    grid = np.linspace(0.9, 1.2, 61)
    comparator = figures(texts["comparator"], ("trip_point_v", "slope_", "delay_"), "comparator")
    switches = figures(texts["switches"], ("sw_pre_ohm", "sw_fb_small_ohm", "sw_fb_large_ohm", "follower_gm_us",
                                           "slew_source_ua", "slew_sink_ua"), "switches")
    charge = figures(texts[charge_run], ("kick_low_fc", "kick_high_fc"), charge_run)
    figures(texts["isrc"], ("current_ratio",), "isrc")
    slopes, delays = delay_table(comparator)
    largest = 10e-12 if cancel else 5e-12
    for name, value in switches.items():
        if value <= 0:
            raise ModelError(f"switches: {name} is not positive")
    vcm, vth = 0.9, 1.2  # the decks' pin sources
    settling = Settling(start_level=vth, precharge_ohm=switches["sw_pre_ohm"],
                        fb_small_ohm=switches["sw_fb_small_ohm"], fb_large_ohm=switches["sw_fb_large_ohm"],
                        gm=switches["follower_gm_us"] * 1e-6, source_limit=switches["slew_source_ua"] * 1e-6,
                        sink_limit=switches["slew_sink_ua"] * 1e-6)
    parameters = Parameters(
        vcm=vcm, vth=vth, pin_capacitance=PIN_CAPACITANCE,
        current={False: current_curve(folder / "isrc_low.txt"), True: current_curve(folder / "isrc_high.txt")},
        macro_capacitance={False: capacitance_curve(folder / f"{charge_run}_low.txt", grid, largest),
                           True: capacitance_curve(folder / f"{charge_run}_high.txt", grid, largest)},
        kick_charge={False: charge["kick_low_fc"] * 1e-15, True: charge["kick_high_fc"] * 1e-15},
        delay_slopes=slopes, delays=delays, settling=settling,
        source=f"block simulations at {corner}")
    if cancel:
        parameters = replace(parameters, pin_capacitance=0.0, guard=guard_parameters(texts["shield"]))
    return parameters, comparator["trip_point_v"]


# DECKS

BLOCK_DECKS = {
    "isrc": "tb/isrc.spice",
    "comparator": "tb/model/comparator.spice",
    "charge": "tb/model/charge.spice",
    "switches": "tb/model/switches.spice",
}
CONVERSION_DECKS = {"conversion": "tb/model/conversion.spice", "cancel_conversion": "tb/model/cancel_conversion.spice"}
SHIELD_DECK = "tb/shield.spice"
CANCEL_CHARGE = "charge_cancel"   # the charge deck's run in cancel mode


def task_decks(task):
    """Name, path and mode of every deck a task runs, longest first, so that three at a time pack well.

    The bench takes both modes from one set of runs: only the charge deck declares the mode, so it
    alone runs twice.
    """
    normal = [("comparator", BLOCK_DECKS["comparator"], False), ("charge", BLOCK_DECKS["charge"], False),
              ("isrc", BLOCK_DECKS["isrc"], False), ("switches", BLOCK_DECKS["switches"], False)]
    cancel = [("comparator", BLOCK_DECKS["comparator"], False), ("shield", SHIELD_DECK, False),
              (CANCEL_CHARGE, BLOCK_DECKS["charge"], True), ("isrc", BLOCK_DECKS["isrc"], False),
              ("switches", BLOCK_DECKS["switches"], False)]
    if task == "bench":
        return [("cancel_conversion", CONVERSION_DECKS["cancel_conversion"], True),
                ("comparator", BLOCK_DECKS["comparator"], False),
                ("conversion", CONVERSION_DECKS["conversion"], False),
                ("shield", SHIELD_DECK, False), (CANCEL_CHARGE, BLOCK_DECKS["charge"], True),
                ("charge", BLOCK_DECKS["charge"], False), ("isrc", BLOCK_DECKS["isrc"], False),
                ("switches", BLOCK_DECKS["switches"], False)]
    if task in CANCEL_TASKS:
        return cancel
    return normal


def block_deck(path, root, header, netlist, cancel):
    """A block deck composed for signoff, with its .param cancel line, where it has one, set to the mode."""
    if CANCEL_PARAMETER.search(Path(path).read_text()):
        return mode_deck(path, root, header, netlist, cancel)
    return signoff_deck(path, root, header, netlist)


def transistor_crossing(folder, name="conversion"):
    try:
        found = generated_conversions(read_wrdata(folder / f"{name}.txt"), require_sense=False)
    except MeasureError as error:
        raise ModelError(f"{name}: {error}") from None
    if len(found) != 1:
        raise ModelError(f"{name}: {len(found)} conversions ran, one was planned")
    return found[0]


# REPORTS

def parameter_lines(parameters, trip_point):
    settling = parameters.settling
    lines = []
    for high_range, name in RANGES.items():
        levels = np.linspace(parameters.vcm, parameters.vth, 61)
        lines += [f"{name}_current_ua = {1e6 * float(np.mean(parameters.current[high_range].at(levels))):.5f}",
                  f"macro_capacitance_{name}_ff = "
                  f"{1e15 * float(np.mean(parameters.macro_capacitance[high_range].at(levels))):.2f}",
                  f"kick_{name}_fc = {1e15 * parameters.kick_charge[high_range]:.2f}"]
    lines += [f"trip_point_v = {trip_point:.6f}",
              f"delay_points = {len(parameters.delay_slopes)}",
              f"sw_pre_ohm = {settling.precharge_ohm:.1f}",
              f"sw_fb_small_ohm = {settling.fb_small_ohm:.1f}",
              f"sw_fb_large_ohm = {settling.fb_large_ohm:.1f}",
              f"follower_gm_us = {1e6 * settling.gm:.2f}",
              f"slew_source_ua = {1e6 * settling.source_limit:.3f}",
              f"slew_sink_ua = {1e6 * settling.sink_limit:.3f}"]
    return lines


def bench_lines(parameters, trip_point, measured, corner):
    model = crossing_time(parameters, AGREEMENT_SENSOR, False)
    model_count, _ = count_of(model)
    counts, rows = calibration(parameters)
    worst = max(abs(error) for _, _, _, error in rows)
    lines = [f"crossing_error_pct = {100.0 * abs(model / measured.crossing - 1.0):.4f}",
             f"calibrated_error_pct = {worst:.4f}",
             f"model_crossing_us = {model * 1e6:.5f}",
             f"transistor_crossing_us = {measured.crossing * 1e6:.5f}",
             f"model_count = {model_count}",
             f"model_delay_ns = {comparator_delay(parameters, trip_slope(parameters, AGREEMENT_SENSOR, False)) * 1e9:.1f}"]
    if math.isfinite(measured.sense_crossing):
        lines.append(f"transistor_delay_ns = {(measured.crossing - measured.sense_crossing) * 1e9:.1f}")
    for capacitance, count, reading, error in rows:
        lines += [f"reading_{capacitance * 1e12:.0f}pf = {reading * 1e12:.2f}",
                  f"reading_error_{capacitance * 1e12:.0f}pf_pct = {error:.4f}"]
    lines += [f"count_empty_high = {counts[0.0]}", f"count_reference_high = {counts[CALIBRATION_REFERENCE]}"]
    lines += parameter_lines(parameters, trip_point)
    lines.append(f"note: crossing_error_pct and calibrated_error_pct come from the model with parameters from "
                 f"block simulations at {corner}; crossing_error_pct compares it with the transistor conversion "
                 f"of 22 pF on the low range in the same run")
    if not math.isfinite(measured.sense_crossing):
        lines.append("note: the transistor conversion tripped before SENSE reached VTH plus its stored offset, "
                     "so it has no comparator delay")
    return lines


def cancel_bench_lines(parameters, measured, corner):
    """The 22 pF crossing time in cancel mode against the transistors, with the guard's parameters."""
    model = crossing_time(parameters, AGREEMENT_SENSOR, False)
    unguarded = crossing_time(replace(parameters, guard=replace(parameters.guard, capacitance=0.0)), AGREEMENT_SENSOR, False)
    guard = parameters.guard
    levels = np.linspace(parameters.vcm, parameters.vth, 61)
    residual = (100.0 * (model - unguarded) * float(parameters.current[False].at(parameters.vth))
                / (parameters.vth - parameters.vcm) / guard.capacitance)
    return [f"cancel_crossing_error_pct = {100.0 * abs(model / measured.crossing - 1.0):.4f}",
            f"cancel_model_crossing_us = {model * 1e6:.5f}",
            f"cancel_transistor_crossing_us = {measured.crossing * 1e6:.5f}",
            f"cancel_model_count = {count_of(model)[0]}",
            f"cancel_model_residual_pct = {residual:.4f}",
            f"shield_gm_us = {guard.gm * 1e6:.2f}",
            f"shield_gain = {guard.gain:.5f}",
            f"shield_source_ua = {guard.source_limit * 1e6:.3f}",
            f"shield_sink_ua = {guard.sink_limit * 1e6:.3f}",
            f"macro_capacitance_cancel_ff = {1e15 * float(np.mean(parameters.macro_capacitance[False].at(levels))):.2f}",
            f"kick_cancel_fc = {1e15 * parameters.kick_charge[False]:.2f}",
            f"note: the cancel_ figures come from the model with parameters from block simulations at {corner} "
            f"in cancel mode, {guard.capacitance * 1e12:g} pF guard and {guard.load * 1e12:g} pF load, against "
            "the transistor conversion of 22 pF on the low range in the same run"]


def transfer_rows(parameters):
    """Crossing time, count and ratio error from the empty pin to the first overflow, both ranges.

    The ratio error is that of the crossing time with the empty pin subtracted, against the 10 pF
    (low range) or 100 pF (high range) reading.
    """
    rows = []
    for high_range, (reference, step) in {False: (10e-12, 10e-12), True: (100e-12, 100e-12)}.items():
        empty = crossing_time(parameters, 0.0, high_range)
        scale = (crossing_time(parameters, reference, high_range) - empty) / reference
        capacitance = 0.0
        while True:
            crossing = crossing_time(parameters, capacitance, high_range)
            count, overflow = count_of(crossing)
            error = 100.0 * ((crossing - empty) / (scale * capacitance) - 1.0) if capacitance else 0.0
            rows.append((RANGES[high_range], capacitance, crossing, count, overflow, error))
            if overflow:
                break
            capacitance += step
    return rows


def write_transfer(parameters, path, corner):
    rows = transfer_rows(parameters)
    lines = [f"# generated by python/antalon/model.py transfer: model with parameters from block simulations at {corner}",
             "range,capacitance_pf,crossing_us,count,overflow,ratio_error_pct"]
    lines += [f"{name},{capacitance * 1e12:.1f},{crossing * 1e6:.4f},{count},{int(overflow)},{error:.4f}"
              for name, capacitance, crossing, count, overflow, error in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    figures_out = [f"transfer_points = {len(rows)}"]
    spans = {"low": (10e-12, 255e-12), "high": (100e-12, 4e-9)}
    for name, (smallest, largest) in spans.items():
        valid = [row for row in rows if row[0] == name and not row[4]]
        inside = [abs(row[5]) for row in valid if smallest <= row[1] <= largest + 1e-15]
        figures_out += [f"full_scale_{name}_pf = {valid[-1][1] * 1e12:.1f}",
                        f"ratio_error_{name}_pct = {max(inside):.4f}"]
    figures_out.append(f"note: model with parameters from block simulations at {corner}; ratio errors are the "
                       "worst inside the accurate spans, 10 pF to 255 pF and 100 pF to 4 nF")
    return figures_out


def write_calibration(parameters, path, corner):
    counts, rows = calibration(parameters)
    lines = [f"# generated by python/antalon/model.py calibration: model with parameters from block simulations at {corner}",
             "corner,capacitance_pf,count,empty_count,reference_count,reading_pf,error_pct"]
    lines += [f"{corner},{capacitance * 1e12:.0f},{count},{counts[0.0]},{counts[CALIBRATION_REFERENCE]},"
              f"{reading * 1e12:.3f},{error:.4f}" for capacitance, count, reading, error in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    worst = max(abs(row[3]) for row in rows)
    figures_out = [f"calibrated_error_pct = {worst:.4f}"]
    figures_out += [f"reading_{capacitance * 1e12:.0f}pf = {reading * 1e12:.2f}" for capacitance, _, reading, _ in rows]
    figures_out.append(f"note: model with parameters from block simulations at {corner}, high range, empty pin and "
                       "3.3 nF trim")
    return figures_out


SWEEP_GUARDS = (0.0, 2e-12, 5e-12, 10e-12, 20e-12, 50e-12)
SWEEP_LOADS = (10e-12, 33e-12)
SWEEP_SENSORS = ((False, 10e-12), (False, 22e-12), (True, 220e-12))


def cancel_residual(parameters, capacitance, high_range):
    """What the guard adds to a sensor, as capacitance: the crossing time's change over its slope in C."""
    unguarded = replace(parameters, guard=replace(parameters.guard, capacitance=0.0))
    base = crossing_time(unguarded, capacitance, high_range)
    slope = (crossing_time(unguarded, capacitance + 1e-12, high_range) - base) / 1e-12
    return (crossing_time(parameters, capacitance, high_range) - base) / slope


def write_cancel_sweep(parameters, path, corner):
    rows = []
    for load in SWEEP_LOADS:
        for guard in SWEEP_GUARDS:
            swept = replace(parameters, guard=replace(parameters.guard, capacitance=guard, load=load))
            for high_range, sensor in SWEEP_SENSORS:
                extra = cancel_residual(swept, sensor, high_range)
                share = 100.0 * extra / guard if guard else 0.0
                rows.append((RANGES[high_range], sensor, guard, load, extra, share))
    lines = [f"# generated by python/antalon/model.py cancel-sweep: model with parameters from block simulations at {corner}",
             "range,sensor_pf,guard_pf,load_pf,residual_pf,residual_pct"]
    lines += [f"{name},{sensor * 1e12:g},{guard * 1e12:g},{load * 1e12:g},{extra * 1e12:.4f},{share:.4f}"
              for name, sensor, guard, load, extra, share in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    worst = max(abs(row[5]) for row in rows)
    return [f"cancel_sweep_points = {len(rows)}", f"cancel_residual_pct = {worst:.4f}",
            f"shield_gm_us = {parameters.guard.gm * 1e6:.2f}", f"shield_gain = {parameters.guard.gain:.5f}",
            f"note: model with parameters from block simulations at {corner} in cancel mode; the residual is the "
            "crossing time's change with the guard, over its slope in sensor capacitance, as a share of the guard"]


CALIBRATION_GUARDS = (5e-12, 10e-12, 50e-12)
CALIBRATION_POINTS = {
    "low": (10e-12, 15e-12, 22e-12, 33e-12, 47e-12, 68e-12, 100e-12, 150e-12, 220e-12, 250e-12),
    "high": (100e-12, 150e-12, 220e-12, 330e-12, 470e-12, 680e-12, 1e-9, 1.5e-9, 2.2e-9, 3.3e-9, 4e-9),
}
CALIBRATION_REFERENCES = {
    "low": ((0.0, 10e-12, 100e-12), (10e-12, 47e-12, 220e-12)),
    "high": ((0.0, 220e-12, 1e-9),),
}
FORMS = ("three_term", "inverse", "trim")


def picofarads(capacitance):
    return f"{capacitance * 1e12:g}"


def reference_name(references):
    return "/".join(picofarads(c) for c in references)


def calibration_readers(references, times, empty):
    """The three forms fitted on one set of references; the trim takes the empty pin and the last one."""
    fit = guard_fit(references, [times[c] for c in references])
    inverse = inverse_fit(references, [times[c] for c in references])
    trimmed = time_trim(empty, times[references[-1]], references[-1])
    return {"three_term": fit.reading, "inverse": inverse.reading, "trim": trimmed.reading}


def reading_errors(readers, times, points):
    """Each form's reading error in % at every point, from crossing times."""
    return {form: [100.0 * (reader(times[c]) / c - 1.0) for c in points] for form, reader in readers.items()}


def cancel_calibration_times(parameters):
    """Model crossing times in cancel mode: (range, guard) -> capacitance -> seconds, empty pin at 0."""
    found = {}
    for name, points in CALIBRATION_POINTS.items():
        high_range = name == "high"
        wanted = sorted({0.0, *points, *(c for references in CALIBRATION_REFERENCES[name] for c in references)})
        for guard in CALIBRATION_GUARDS:
            guarded = replace(parameters, guard=replace(parameters.guard, capacitance=guard, load=CANCEL_LOAD))
            found[name, guard] = {c: crossing_time(guarded, c, high_range) for c in wanted}
    return found


def calibration_summary(times, fitted=None):
    """Worst reading error of each form over the range's span, per range, guard and reference set.

    times maps (range, guard) to capacitance and seconds. With fitted, the forms are fitted on those
    times (another corner's) and read on these, which carries a fit to another corner.
    """
    fitted = fitted or times
    rows = []
    for name, points in CALIBRATION_POINTS.items():
        for guard in CALIBRATION_GUARDS:
            own, trimmed = times[name, guard], fitted[name, guard]
            for references in CALIBRATION_REFERENCES[name]:
                readers = calibration_readers(references, trimmed, trimmed[0.0])
                errors = reading_errors(readers, own, points)
                rows.append((name, guard, references, {form: max(errors[form], key=abs) for form in FORMS}))
    return rows


def write_cancel_calibration(parameters, path, corner):
    times = cancel_calibration_times(parameters)
    lines = [f"# generated by python/antalon/model.py cancel-calibration: model with parameters from block "
             f"simulations at {corner}, cancel mode, {picofarads(CANCEL_LOAD)} pF guard load",
             "corner,range,guard_pf,references_pf,capacitance_pf,crossing_us,three_term_pct,inverse_pct,trim_pct"]
    for name, points in CALIBRATION_POINTS.items():
        for guard in CALIBRATION_GUARDS:
            own = times[name, guard]
            for references in CALIBRATION_REFERENCES[name]:
                errors = reading_errors(calibration_readers(references, own, own[0.0]), own, points)
                for index, capacitance in enumerate((0.0, *points)):
                    values = ",".join(f"{errors[form][index - 1]:.5f}" if index else "" for form in FORMS)
                    lines.append(f"{corner},{name},{picofarads(guard)},{reference_name(references)},"
                                 f"{picofarads(capacitance)},{own[capacitance] * 1e6:.7f},{values}")
    Path(path).write_text("\n".join(lines) + "\n")

    figures_out = [f"cancel_calibration_points = {len(lines) - 2}"]
    worst = {}
    for name, guard, references, errors in calibration_summary(times):
        for form in FORMS:
            key = f"{name}_{reference_name(references).replace('/', '_')}_{form}_pct"
            worst[key] = max(worst.get(key, 0.0), abs(errors[form]))
    figures_out += [f"{key} = {value:.4f}" for key, value in worst.items()]
    figures_out += [f"shield_gm_us = {parameters.guard.gm * 1e6:.2f}", f"shield_gain = {parameters.guard.gain:.5f}",
                    f"shield_source_ua = {parameters.guard.source_limit * 1e6:.3f}",
                    f"note: model with parameters from block simulations at {corner} in cancel mode, guards of 5, "
                    "10 and 50 pF with 33 pF of load; each figure is the worst reading error over the guards, from "
                    "crossing times (no count quantisation), fitted and read at this corner"]
    return figures_out


def calibration_records(records):
    """(corner, range, guard) -> capacitance -> seconds, from the rows of the cancel-calibration CSV."""
    # the CSV's picofarads back to the planned values, so that they key the same points
    planned = {}
    for name, points in CALIBRATION_POINTS.items():
        for capacitance in (0.0, *points, *(c for references in CALIBRATION_REFERENCES[name] for c in references)):
            planned[name, picofarads(capacitance)] = capacitance
    guards = {picofarads(guard): guard for guard in CALIBRATION_GUARDS}
    times = {}
    for record in records:
        try:
            guard = guards[picofarads(float(record["guard_pf"]) * 1e-12)]
            capacitance = planned[record["range"], picofarads(float(record["capacitance_pf"]) * 1e-12)]
        except (KeyError, ValueError):
            raise ModelError(f"a calibration row has no planned range, guard or capacitance: {record}") from None
        key = (record["corner"], record["range"], guard)
        seconds = float(record["crossing_us"]) * 1e-6
        known = times.setdefault(key, {})
        if capacitance in known and known[capacitance] != seconds:
            raise ModelError(f"{key[0]} {key[1]} range, {picofarads(key[2])} pF guard: two times at "
                             f"{picofarads(capacitance)} pF")
        known[capacitance] = seconds
    corners = {}
    for (corner, name, guard), found in times.items():
        corners.setdefault(corner, {})[name, guard] = found
    return corners


def buffer_drift_times(parameters, fitted_corner="tt"):
    """Crossing times of the fitted corner's model with each other corner's buffer (gm, gain, pair
    current) in place of its own, which moves the lag alone."""
    if fitted_corner not in parameters:
        raise ModelError(f"no {fitted_corner} parameters to carry a fit from")
    base = parameters[fitted_corner]
    return {corner: cancel_calibration_times(replace(base, guard=found.guard))
            for corner, found in parameters.items() if corner != fitted_corner}


def calibration_drift_rows(records, buffers=None, fitted_corner="tt"):
    """Per corner and case: each form's worst error fitted and read at that corner, the forms fitted
    at fitted_corner and read there, and, where buffers holds the corner's times from
    buffer_drift_times, the forms fitted at fitted_corner and read with that corner's buffer alone."""
    corners = calibration_records(records)
    if fitted_corner not in corners:
        raise ModelError(f"the calibration record has no {fitted_corner} rows")
    fitted = corners[fitted_corner]
    order = [fitted_corner] + [corner for corner in corners if corner != fitted_corner]
    rows = []
    for corner in order:
        times = corners[corner]
        own = calibration_summary(times)
        carried = calibration_summary(times, fitted)
        if buffers is None:
            moved = [None] * len(own)
        elif corner == fitted_corner:
            moved = [errors for _, _, _, errors in own]
        else:
            if corner not in buffers:
                raise ModelError(f"no buffer-only times for {corner}")
            moved = [errors for _, _, _, errors in calibration_summary(buffers[corner], fitted)]
        for (name, guard, references, errors), (_, _, _, across), alone in zip(own, carried, moved):
            rows.append((corner, name, guard, references, errors, across, alone))
    return rows


TASKS = ("bench", "transfer", "calibration", "cancel-sweep", "cancel-calibration")
CANCEL_TASKS = ("cancel-sweep", "cancel-calibration")


def main_options(argv):
    parser = argparse.ArgumentParser(description="the converter's model with parameters from block decks")
    parser.add_argument("task", nargs="?", default="bench", choices=TASKS)
    return parser.parse_args(argv)


def main(argv=None):
    args = main_options(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Every task picks its own modes, so a row that sets cancel would be judged on the wrong run.
    try:
        if cancel_requested(os.environ):
            print("model: SIGNOFF_CANCEL is 1, but every task sets its own modes; drop cancel from the row",
                  file=sys.stderr)
            return 1
    except RunError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    root = Path.cwd()
    try:
        texts = run_decks({name: block_deck(root / path, root, header, netlist, cancel)
                           for name, path, cancel in task_decks(args.task)}, folder, CORES)
        if args.task in CANCEL_TASKS:
            parameters, _ = block_parameters(folder, texts, corner, cancel=True)
        else:
            parameters, trip_point = block_parameters(folder, texts, corner)
        if args.task == "bench":
            guarded, _ = block_parameters(folder, texts, corner, cancel=True)
            lines = bench_lines(parameters, trip_point, transistor_crossing(folder), corner)
            lines += cancel_bench_lines(guarded, transistor_crossing(folder, "cancel_conversion"), corner)
        elif args.task == "transfer":
            lines = write_transfer(parameters, folder / "transfer.csv", corner)
        elif args.task == "calibration":
            lines = write_calibration(parameters, folder / "calibration.csv", corner)
        elif args.task == "cancel-sweep":
            lines = write_cancel_sweep(parameters, folder / "cancel_sweep.csv", corner)
        else:
            lines = write_cancel_calibration(parameters, folder / "cancel_calibration.csv", corner)
    except (RunError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
