import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from antalon import model
from antalon.record import RunError
from antalon.model import (PERIOD, Curve, ModelError, Settling, count_of, crossing_time, nominal_parameters,
                           trim)


def plain(current=0.25e-6, vcm=0.9, vth=1.2):
    """Design values with a chosen current and step: C times the step over I, nothing else."""
    parameters = nominal_parameters()
    return dataclasses.replace(parameters, vcm=vcm, vth=vth,
                               current={False: Curve.constant(current), True: Curve.constant(8 * current)})


def write_sweep(path, voltages, currents, names=("v-sweep", "i(vsense)")):
    lines = [" ".join(names)] + [f"{v:.6e} {i:.6e}" for v, i in zip(voltages, currents)]
    path.write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS

def test_crossing_is_c_times_the_step_over_the_current():
    parameters = nominal_parameters()
    assert crossing_time(parameters, 22e-12, False) == pytest.approx(27e-12 * 0.3 / 0.25e-6, rel=1e-9)
    assert crossing_time(parameters, 220e-12, True) == pytest.approx(225e-12 * 0.3 / 2e-6, rel=1e-9)
    assert crossing_time(parameters, 22e-12, False) == pytest.approx(32.4e-6, rel=1e-9)


def test_a_factor_of_two_in_current_or_step_is_seen():
    base = crossing_time(plain(), 22e-12, False)
    assert crossing_time(plain(current=0.5e-6), 22e-12, False) == pytest.approx(base / 2, rel=1e-9)
    assert crossing_time(plain(vth=1.5), 22e-12, False) == pytest.approx(base * 2, rel=1e-9)
    assert crossing_time(plain(), 22e-12, True) == pytest.approx(base / 8, rel=1e-9)


def test_current_against_voltage_is_integrated():
    # I = I0 (1 + k (V - VCM)) gives t = C / (I0 k) ln(1 + 0.3 k)
    voltages = tuple(np.linspace(0.9, 1.2, 301))
    k = 0.5
    currents = tuple(0.25e-6 * (1 + k * (v - 0.9)) for v in voltages)
    parameters = dataclasses.replace(plain(), current={False: Curve(voltages, currents), True: Curve.constant(2e-6)})
    expected = 27e-12 / (0.25e-6 * k) * math.log(1 + 0.3 * k)
    assert crossing_time(parameters, 22e-12, False) == pytest.approx(expected, rel=1e-6)


def test_fixed_charge_and_own_capacitance_add_their_terms():
    parameters = dataclasses.replace(plain(), kick_charge={False: 25e-15, True: 0.0},
                                     macro_capacitance={False: Curve.constant(0.5e-12), True: Curve.constant(0.0)})
    expected = 27.5e-12 * 0.3 / 0.25e-6 - 25e-15 / 0.25e-6
    assert crossing_time(parameters, 22e-12, False) == pytest.approx(expected, rel=1e-9)


def test_delay_follows_the_slope_between_and_beyond_the_points():
    # two points on delay = k / sqrt(slope), which is a straight line on log axes
    k = 1e-5
    slopes = (1e3, 1e5)
    parameters = dataclasses.replace(plain(), delay_slopes=slopes, delays=tuple(k / math.sqrt(s) for s in slopes))
    for slope in (1e4, 300.0, 4e5):
        assert model.comparator_delay(parameters, slope) == pytest.approx(k / math.sqrt(slope), rel=1e-9)
    slope = 0.25e-6 / 27e-12
    expected = 27e-12 * 0.3 / 0.25e-6 + k / math.sqrt(slope)
    assert crossing_time(parameters, 22e-12, False) == pytest.approx(expected, rel=1e-9)


# SETTLING

def settling(**changes):
    values = dict(start_level=1.2, precharge_ohm=400.0, fb_small_ohm=15e3, fb_large_ohm=800.0, gm=120e-6,
                  source_limit=5e-6, sink_limit=4e-6)
    values.update(changes)
    return Settling(**values)


def test_precharge_is_one_time_constant_without_the_pin_capacitance():
    one = settling(precharge_ohm=500.0, vcm_pin_capacitance=1e-18)
    residue = model.precharge_residue(one, 0.9, 1e-9, 2)
    expected = 0.3 * math.exp(-2 * PERIOD / ((1e3 + 500.0) * 1e-9))
    assert residue == pytest.approx(expected, rel=1e-6)


def test_follower_slews_then_settles():
    capacitance, gm, limit = 1e-9, 100e-6, 5e-6
    # 0.2 V slews at 5 uA into 1 nF down to limit / gm = 50 mV in 30 us, then settles
    slewing = capacitance * (0.2 - 0.05) / limit
    tau = capacitance * (1 / gm + 1e3)
    error = model.follow(0.2, capacitance, gm, limit, 1e3, slewing + tau)
    assert error == pytest.approx(0.05 * math.exp(-1), rel=1e-9)
    assert model.follow(-0.2, capacitance, gm, limit, 1e3, slewing / 2) == pytest.approx(-0.125, rel=1e-9)
    assert model.follow(0.01, capacitance, gm, limit, 1e3, tau) == pytest.approx(0.01 * math.exp(-1), rel=1e-9)


def test_settling_leaves_a_short_step_when_the_phases_are_too_short():
    parameters = dataclasses.replace(plain(), settling=settling(precharge_ohm=50e3, gm=1e-6))
    # 16 cycles through 51 kOhm into 27 pF leave 16 mV, and a 1 uS follower takes back only half
    assert model.residue(parameters, 22e-12, False) > 1e-3
    assert crossing_time(parameters, 22e-12, False) < crossing_time(plain(), 22e-12, False)
    settled = dataclasses.replace(plain(), settling=settling())
    assert abs(model.residue(settled, 22e-12, False)) < 1e-9


# COUNT

@pytest.mark.parametrize("periods, count", [(10.3, 10), (10.7, 10), (11.02, 11), (129.8, 129), (135.2, 135), (2.1, 2),
                                            (4094.4, 4094), (4094.96, 4094)])
def test_count_is_the_whole_periods_before_the_trip(periods, count):
    assert count_of(periods * PERIOD) == (count, False)


@pytest.mark.parametrize("periods", [0.3, 1.2, 1.6, 1.95, 4095.04, 5000.0, math.inf, math.nan])
def test_early_late_and_missing_trips_overflow(periods):
    assert count_of(periods * PERIOD) == (4095, True)


# CALIBRATION

def test_trim_in_either_order():
    first = trim(3, 1983, 3.3e-9)
    second = trim(1983, 3, 3.3e-9)
    assert first == second
    assert first.reading(903) == pytest.approx(3.3e-9 * 900 / 1980, rel=1e-12)
    assert trim(3, 1983, 3.3e-9).reading(1983) == pytest.approx(3.3e-9, rel=1e-12)


def test_trim_of_equal_counts_or_no_reference_fails():
    with pytest.raises(ModelError):
        trim(500, 500, 3.3e-9)
    with pytest.raises(ModelError):
        trim(3, 1983, 0.0)


def test_calibration_of_the_design_values_reads_within_quantisation():
    counts, rows = model.calibration(nominal_parameters())
    assert counts[0.0] == 3 and counts[3.3e-9] == 1983
    for capacitance, count, reading, error in rows:
        assert abs(error) < 100.0 / (count - 3)


def test_calibration_catches_a_gain_that_moves_with_capacitance():
    # 192 cycles through 21 kOhm leave 0.15 V on 3.3 nF, which the follower slews and settles only
    # in part, so 3.3 nF sees a shorter step than 1.5 nF and the trim carries the difference
    parameters = dataclasses.replace(nominal_parameters(), settling=settling(precharge_ohm=20e3))
    _, rows = model.calibration(parameters)
    assert max(abs(row[3]) for row in rows) > 0.5


# BLOCK DECK OUTPUTS

def test_delay_table_needs_two_positive_points():
    found = {"slope_1_v_per_s": 5e3, "delay_1_ns": 150.0, "slope_2_v_per_s": 5e2, "delay_2_ns": 400.0}
    slopes, delays = model.delay_table(found)
    assert slopes == (5e3, 5e2) and delays == pytest.approx((150e-9, 400e-9), rel=1e-12)
    with pytest.raises(ModelError):
        model.delay_table({"slope_1_v_per_s": 5e3, "delay_1_ns": 150.0})
    with pytest.raises(ModelError):
        model.delay_table({**found, "delay_2_ns": -1.0})
    with pytest.raises(ModelError):
        model.delay_table({"slope_1_v_per_s": 5e3, "delay_1_ns": 150.0, "slope_2_v_per_s": 5e2})


def test_current_sweep_read_and_bad_files_fail(tmp_path):
    path = tmp_path / "isrc_low.txt"
    write_sweep(path, [0.9, 1.0, 1.1, 1.2], [2.51e-7, 2.509e-7, 2.508e-7, 2.507e-7])
    curve = model.current_curve(path)
    assert float(curve.at(1.05)) == pytest.approx(2.5085e-7, rel=1e-9)
    with pytest.raises(ModelError):
        model.current_curve(tmp_path / "absent.txt")
    write_sweep(path, [0.9, 1.0, 1.1], [2.51e-7, -1e-9, 2.5e-7])
    with pytest.raises(ModelError):
        model.current_curve(path)
    path.write_text("v-sweep i(vsense)\n0.9 2.5e-7\n1.0 garbled\n1.1 2.5e-7\n")
    with pytest.raises(ModelError):
        model.current_curve(path)
    write_sweep(path, [0.9, 1.0, 1.1], [2.5e-7] * 3, names=("v-sweep", "i(vother)"))
    with pytest.raises(ModelError):
        model.current_curve(path)


def triangle(path, capacitance, current=2.5e-7, slope=85e3):
    up = np.linspace(0.88, 1.22, 400)
    down = up[::-1][1:]
    sense = np.concatenate([np.full(50, 0.9), up, down])
    times = np.concatenate([np.linspace(0, 21e-6, 50), 21.2e-6 + (up - 0.88) / slope,
                            21.2e-6 + 0.34 / slope + (1.22 - down) / slope])
    rising = np.concatenate([np.full(50, current), current - capacitance(up) * slope])
    falling = current + capacitance(down) * slope
    lines = ["time v(sense) i(vsense)"] + [f"{t:.9e} {v:.9e} {i:.9e}"
                                          for t, v, i in zip(times, sense, np.concatenate([rising, falling]))]
    path.write_text("\n".join(lines) + "\n")


def test_capacitance_is_read_from_a_triangle(tmp_path):
    path = tmp_path / "charge_low.txt"
    grid = np.linspace(0.9, 1.2, 31)
    triangle(path, lambda v: 0.3e-12 + 0.4e-12 * (v - 0.9))
    curve = model.capacitance_curve(path, grid)
    assert np.allclose(curve.values, 0.3e-12 + 0.4e-12 * (grid - 0.9), rtol=1e-3)
    triangle(path, lambda v: -0.3e-12 + 0 * v)
    with pytest.raises(ModelError):
        model.capacitance_curve(path, grid)
    path.write_text("time v(sense)\n0 0.9\n1e-6 0.9\n2e-6 0.9\n")
    with pytest.raises(ModelError):
        model.capacitance_curve(path, grid)
    with pytest.raises(ModelError):
        model.capacitance_curve(tmp_path / "absent.txt", grid)


def test_block_parameters_fail_on_a_missing_file(tmp_path):
    texts = {"comparator": "trip_point_v = 1.2\nslope_1_v_per_s = 5e3\ndelay_1_ns = 150\n"
                           "slope_2_v_per_s = 5e2\ndelay_2_ns = 400\n",
             "switches": "sw_pre_ohm = 400\nsw_fb_small_ohm = 15e3\nsw_fb_large_ohm = 800\nfollower_gm_us = 120\n"
                         "slew_source_ua = 5\nslew_sink_ua = 5\n",
             "charge": "kick_low_fc = 10\nkick_high_fc = 100\n",
             "isrc": "current_ratio = 8.0\n"}
    for name in ("isrc_low.txt", "isrc_high.txt"):
        write_sweep(tmp_path / name, [0.9, 1.05, 1.25], [2.5e-7, 2.5e-7, 2.5e-7])
    triangle(tmp_path / "charge_low.txt", lambda v: 0.3e-12 + 0 * v)
    with pytest.raises(ModelError):
        model.block_parameters(tmp_path, texts, "tt")
    triangle(tmp_path / "charge_high.txt", lambda v: 0.4e-12 + 0 * v)
    parameters, trip_point = model.block_parameters(tmp_path, texts, "tt")
    assert trip_point == 1.2 and parameters.kick_charge[True] == pytest.approx(100e-15)
    garbled = dict(texts, switches=texts["switches"].replace("follower_gm_us = 120", "follower_gm_us = x"))
    with pytest.raises(RunError):
        model.block_parameters(tmp_path, garbled, "tt")
    missing = dict(texts, charge="kick_low_fc = 10\n")
    with pytest.raises(RunError):
        model.block_parameters(tmp_path, missing, "tt")


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1


# CANCEL MODE

def guarded(capacitance=50e-12, load=33e-12, gm=100e-6, gain=1.0, limit=10e-6):
    guard = model.Guard(capacitance=capacitance, load=load, gm=gm, gain=gain, source_limit=limit, sink_limit=limit)
    return dataclasses.replace(plain(), pin_capacitance=0.0, guard=guard)


def test_a_perfect_buffer_takes_the_guard_out():
    # SHIELD follows SENSE exactly, so Cg carries no charge and the sensor alone is timed
    parameters = guarded(gm=1.0)
    assert crossing_time(parameters, 22e-12, False) == pytest.approx(22e-12 * 0.3 / 0.25e-6, rel=1e-5)


def test_gain_error_adds_a_fixed_share_of_the_guard():
    parameters = guarded(gm=1.0, gain=0.98)
    expected = (22e-12 + 50e-12 * 0.02) * 0.3 / 0.25e-6
    assert crossing_time(parameters, 22e-12, False) == pytest.approx(expected, rel=1e-5)


def test_the_lag_charges_the_guard_by_c_l_over_gm_times_the_slope():
    # a steady ramp S = I / C leaves SHIELD C_L S / gm behind SENSE, and Cg holds Cg times that
    slow = guarded(gm=100e-6)
    slope = 0.25e-6 / 220e-12
    expected = (220e-12 * 0.3 + 50e-12 * 33e-12 * slope / 100e-6) / 0.25e-6
    assert crossing_time(slow, 220e-12, False) == pytest.approx(expected, rel=2e-4)
    halved = guarded(gm=50e-6)
    extra = crossing_time(halved, 220e-12, False) - 220e-12 * 0.3 / 0.25e-6
    assert extra == pytest.approx(2 * (expected - 220e-12 * 0.3 / 0.25e-6), rel=1e-3)


def test_a_slew_limited_buffer_leaves_the_guard_behind():
    stuck = guarded(gm=1.0, limit=1e-15)
    assert crossing_time(stuck, 22e-12, False) == pytest.approx(
        (22e-12 + 50e-12 * 33e-12 / 83e-12) * 0.3 / 0.25e-6, rel=1e-3)


def test_a_guard_without_gm_or_load_fails():
    with pytest.raises(ModelError):
        model.Guard(capacitance=5e-12, load=33e-12, gm=0.0, gain=1.0, source_limit=1e-6, sink_limit=1e-6)
    with pytest.raises(ModelError):
        model.Guard(capacitance=5e-12, load=math.nan, gm=1e-4, gain=1.0, source_limit=1e-6, sink_limit=1e-6)


def test_guard_parameters_from_the_shield_deck():
    # the pair's current bounds the slew, not the supply current with the tail's diode branch
    text = "gm_us = 120\ngain_ramp = 0.995\nsupply_on_ua = 9.73\npair_ua = 9.25\n"
    guard = model.guard_parameters(text)
    assert (guard.gm, guard.gain, guard.source_limit, guard.sink_limit) == pytest.approx((120e-6, 0.995, 9.25e-6, 9.25e-6))
    assert (guard.capacitance, guard.load) == (model.CANCEL_GUARD, model.CANCEL_LOAD)
    with pytest.raises(RunError):
        model.guard_parameters(text.replace("gain_ramp = 0.995\n", ""))
    with pytest.raises(RunError):
        model.guard_parameters(text.replace("pair_ua = 9.25\n", ""))
    with pytest.raises(ModelError):
        model.guard_parameters(text.replace("gm_us = 120", "gm_us = -120"))


def test_block_decks_take_the_mode_where_they_declare_it(tmp_path):
    (tmp_path / "declared.spice").write_text("* declared\n.param cancel=0\nvon on 0 {cancel*vdd}\n.end\n")
    (tmp_path / "plain.spice").write_text("* plain\nvon on 0 0\n.end\n")
    assert ".param cancel=1" in model.block_deck(tmp_path / "declared.spice", tmp_path, "* header\n", "", True)
    assert ".param cancel=0" in model.block_deck(tmp_path / "declared.spice", tmp_path, "* header\n", "", False)
    assert "cancel" not in model.block_deck(tmp_path / "plain.spice", tmp_path, "* header\n", "", True)


def test_the_bench_runs_every_block_deck_once_and_the_charge_deck_in_both_modes():
    decks = model.task_decks("bench")
    names = [name for name, _, _ in decks]
    assert len(names) == len(set(names)) == 8
    modes = {name: cancel for name, _, cancel in decks}
    assert modes["charge"] is False and modes[model.CANCEL_CHARGE] is True
    assert {path for name, path, _ in decks if name.startswith("charge")} == {model.BLOCK_DECKS["charge"]}
    assert {"conversion", "cancel_conversion", "shield", "isrc", "comparator", "switches"} <= set(names)
    for task in model.CANCEL_TASKS:
        assert dict((name, cancel) for name, _, cancel in model.task_decks(task))[model.CANCEL_CHARGE] is True
    assert all(not cancel for _, _, cancel in model.task_decks("transfer"))


def test_the_charge_deck_writes_each_mode_to_its_own_files():
    deck = (Path(__file__).resolve().parents[1] / "tb/model/charge.spice").read_text()
    for run in ("charge", model.CANCEL_CHARGE):
        assert f"wrdata {run}_low.txt" in deck and f"wrdata {run}_high.txt" in deck


def test_a_row_that_sets_cancel_is_refused(tmp_path, monkeypatch, capsys):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "h", "SIGNOFF_NETLIST": tmp_path / "n",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_CANCEL": "1"}.items():
        monkeypatch.setenv(name, str(value))
    (tmp_path / "h").write_text("* header\n")
    (tmp_path / "n").write_text("")
    assert model.main(["bench"]) == 1
    assert "SIGNOFF_CANCEL" in capsys.readouterr().err


def test_cancel_decks_carry_the_guard_the_model_assumes():
    deck = (Path(__file__).resolve().parents[1] / "tb/model/cancel_conversion.spice").read_text()
    assert f"cguard sense shield {model.CANCEL_GUARD * 1e12:g}p" in deck
    assert f"cload shield 0 {model.CANCEL_LOAD * 1e12:g}p" in deck


def test_cancel_residual_is_the_lag_share_of_the_guard(tmp_path):
    # 0.25 uA into 10 pF: S = 25 mV/us, lag C_L S / gm = 8.25 mV, so Cg holds 2.75% of its 0.3 V step
    parameters = guarded(gm=100e-6)
    extra = model.cancel_residual(parameters, 10e-12, False)
    assert extra / 50e-12 == pytest.approx(33e-12 * 0.25e-6 / 10e-12 / 100e-6 / 0.3, rel=0.05)
    lines = model.write_cancel_sweep(parameters, tmp_path / "sweep.csv", "tt")
    rows = (tmp_path / "sweep.csv").read_text().splitlines()
    assert rows[0].startswith("# generated by") and len(rows) == 2 + 36
    assert any(line.startswith("cancel_residual_pct = ") for line in lines)


# THREE-TERM CALIBRATION

def lagging(beta=None, offset=5.2e-12, k=13e-24):
    """A synthetic t(C) = alpha (C + C0) + beta / (C + C0), 1.2 us a pF, with beta = alpha k."""
    alpha = 1.2e-6 / 1e-12
    beta = alpha * k if beta is None else beta
    return lambda capacitance: alpha * (capacitance + offset) + beta / (capacitance + offset)


@pytest.mark.parametrize("references", [(0.0, 10e-12, 100e-12), (10e-12, 47e-12, 220e-12), (0.0, 220e-12, 1e-9)])
def test_the_three_term_fit_inverts_a_known_curve(references):
    curve = lagging()
    fit = model.guard_fit(references, [curve(c) for c in references])
    assert (fit.alpha, fit.beta, fit.offset) == pytest.approx((1.2e-6 / 1e-12, 1.2e-6 / 1e-12 * 13e-24, 5.2e-12), rel=1e-9)
    for capacitance in (5e-12, 10e-12, 22e-12, 47e-12, 250e-12, 4e-9):
        assert fit.reading(curve(capacitance)) == pytest.approx(capacitance, rel=1e-6)


def test_the_three_term_fit_holds_a_negative_lag_and_none():
    for beta in (-1.2e6 * 5e-24, 0.0):
        curve = lagging(beta=beta)
        fit = model.guard_fit((0.0, 10e-12, 100e-12), [curve(c) for c in (0.0, 10e-12, 100e-12)])
        assert fit.reading(curve(22e-12)) == pytest.approx(22e-12, rel=1e-6)
        assert fit.offset == pytest.approx(5.2e-12, rel=1e-6)


def test_the_first_order_inverse_leaves_the_lag_that_the_three_term_fit_removes():
    # the design review's case: k = 13 pF^2, C0 = 5.2 pF, fitted through 0, 10 and 250 pF
    curve = lagging()
    references = (0.0, 10e-12, 250e-12)
    inverse = model.inverse_fit(references, [curve(c) for c in references])
    assert 100 * (inverse.reading(curve(22e-12)) / 22e-12 - 1) == pytest.approx(1.08, abs=0.02)
    assert inverse.inverse / (1.2e-6 / 1e-12) == pytest.approx(-24.7e-24, rel=0.02)
    fit = model.guard_fit(references, [curve(c) for c in references])
    assert abs(fit.reading(curve(22e-12)) - 22e-12) < 1e-17


def test_a_plain_trim_reads_the_lag_as_gain():
    curve = lagging()
    trimmed = model.time_trim(curve(0.0), curve(100e-12), 100e-12)
    assert trimmed.reading(curve(100e-12)) == pytest.approx(100e-12, rel=1e-12)
    assert trimmed.reading(curve(10e-12)) < 0.9 * 10e-12


def test_garbled_references_fail():
    curve = lagging()
    good = (0.0, 10e-12, 100e-12)
    times = [curve(c) for c in good]
    for references, found in [((0.0, 100e-12, 10e-12), times), ((10e-12, 10e-12, 100e-12), times),
                              (good, times[::-1]), (good, [times[0], times[0], times[2]]),
                              ((-1e-12, 10e-12, 100e-12), times), (good, times[:2]),
                              (good, [times[0], math.nan, times[2]]), (good, [0.0, times[1], times[2]])]:
        with pytest.raises(ModelError):
            model.guard_fit(references, found)
        with pytest.raises(ModelError):
            model.inverse_fit(references, found)
    with pytest.raises(ModelError):
        model.time_trim(times[2], times[0], 100e-12)
    with pytest.raises(ModelError):
        model.time_trim(times[0], times[2], 0.0)


def test_a_reading_below_the_curve_fails():
    fit = model.GuardFit(alpha=1.2e6, beta=1.2e6 * 13e-24, offset=5.2e-12)
    with pytest.raises(ModelError):
        fit.reading(0.5 * 2 * math.sqrt(fit.alpha * fit.beta))


def test_drift_rows_fit_at_tt_and_read_elsewhere():
    # tt and a corner whose lag is twice as large: fitted there the three-term form reads exactly,
    # fitted at tt it does not
    rows = []
    for corner, k in (("tt", 13e-24), ("ff_hot", 26e-24)):
        curve = lagging(k=k)
        for name, points in model.CALIBRATION_POINTS.items():
            for guard in model.CALIBRATION_GUARDS:
                wanted = sorted({0.0, *points, *(c for refs in model.CALIBRATION_REFERENCES[name] for c in refs)})
                rows += [{"corner": corner, "range": name, "guard_pf": f"{guard * 1e12:g}",
                          "capacitance_pf": f"{c * 1e12:.6g}", "crossing_us": f"{curve(c) * 1e6:.9f}"} for c in wanted]
    drift = model.calibration_drift_rows(rows)
    assert len(drift) == 2 * 3 * 3
    for corner, name, guard, references, errors, carried, alone in drift:
        assert alone is None
        assert abs(errors["three_term"]) < 1e-3
        if corner == "tt":
            assert carried == errors
        elif name == "low" and references[0] == 0.0:
            assert abs(carried["three_term"]) > 0.5
    with pytest.raises(ModelError):
        model.calibration_drift_rows([row for row in rows if row["corner"] != "tt"])


def test_the_record_table_has_a_row_per_corner_range_guard_and_reference_set():
    from antalon import records
    curve = lagging()
    rows = []
    for corner in ("tt", "ss_cold"):
        for name, points in model.CALIBRATION_POINTS.items():
            for guard in model.CALIBRATION_GUARDS:
                wanted = sorted({0.0, *points, *(c for refs in model.CALIBRATION_REFERENCES[name] for c in refs)})
                rows += [{"corner": corner, "range": name, "guard_pf": f"{guard * 1e12:g}",
                          "capacitance_pf": f"{c * 1e12:g}", "crossing_us": f"{curve(c) * 1e6:.9f}"} for c in wanted]
    lines = records.cancel_calibration_table(rows)
    assert len(lines) == 2 + 2 * 3 * 3 + 2
    assert lines[2].startswith("| tt | low | 5 | 0/10/100 | ")
    assert lines[2].endswith(" |  |")
