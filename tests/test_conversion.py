import numpy as np
import pytest

from antalon import conversion
from antalon.conversion import PERIOD, MeasureError
from antalon.waveform import crossings, read_wrdata

VDD = 1.8


def synthetic(charges, step=1e-9):
    """Conversions with known answers: (charge start edge index, trip delay, sense delay, count, offset)."""
    end = max(edge * PERIOD + delay for edge, delay, *_ in charges) + 40 * PERIOD
    time = np.arange(0.0, end, step)
    phase = np.mod(time, PERIOD)
    wave = {"time": time, "clk": np.where(phase < PERIOD / 2, VDD, 0.0)}
    for name in ("fb", "chg", "trip", "done", "ovf", "count"):
        wave[name] = np.zeros_like(time)
    wave["vcm"] = np.full_like(time, 0.9)
    wave["vth"] = np.full_like(time, 1.2)
    wave["sense"] = np.full_like(time, 0.9)
    for edge, trip_delay, sense_delay, count, offset in charges:
        start = edge * PERIOD + PERIOD / 2
        wave["fb"][(time > start - 3 * PERIOD) & (time < start - PERIOD)] = VDD
        wave["sense"][(time > start - 3 * PERIOD) & (time <= start)] = 0.9 + offset
        ramp = (time > start) & (time < start + sense_delay + 4 * PERIOD)
        wave["sense"][ramp] = 0.9 + offset + 0.3 * (time[ramp] - start) / sense_delay
        wave["chg"][(time > start + 2e-9) & (time < start + trip_delay + PERIOD)] = VDD
        wave["trip"][(time > start + trip_delay) & (time < start + trip_delay + 4 * PERIOD)] = VDD
        done = start + trip_delay + 2 * PERIOD
        wave["done"][(time > done) & (time < done + 8 * PERIOD)] = VDD
        wave["count"][time > done - 5e-9] = count
    return wave


def test_crossings_interpolate_and_keep_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, value, 1.0, "rise") == pytest.approx([0.5])
    assert crossings(time, value, 1.0, "fall") == pytest.approx([2.5])


def test_known_conversion():
    wave = synthetic([(20, 2.0e-6, 1.9e-6, 8, 3e-3)])
    (one,) = conversion.conversions(wave)
    assert one.start == pytest.approx(20 * PERIOD + PERIOD / 2, abs=2e-9)
    assert one.crossing == pytest.approx(2.0e-6, abs=2e-9)
    assert one.sense_crossing == pytest.approx(1.9e-6, abs=2e-9)
    assert one.offset == pytest.approx(3e-3, abs=1e-6)
    assert one.count == 8
    assert one.count_error == pytest.approx(0.0, abs=0.02)
    assert one.sense_error == pytest.approx(0.4, abs=0.02)


def test_charge_start_is_the_falling_edge():
    # a count of 8 against a crossing of 8 periods from the falling edge; from the rising edge it would read 8.5
    wave = synthetic([(20, 2.0e-6, 1.9e-6, 8, 0.0)])
    (one,) = conversion.conversions(wave)
    assert (one.start / PERIOD) % 1 == pytest.approx(0.5, abs=0.01)


def test_worst_count_error_either_order():
    charges = [(20, 2.0e-6, 2.0e-6, 8, 0.0), (80, 4.0e-6, 4.0e-6, 16, 0.0), (140, 6.0e-6, 6.0e-6, 24, 0.0)]
    counts = [8, 17, 24]
    forward = [c[:3] + (n, c[4]) for c, n in zip(charges, counts)]
    backward = [c[:3] + (n, c[4]) for c, n in zip(charges, counts[::-1])]
    plan = conversion.parse_plan("L0,L10,L22")
    first = dict(line.split(" = ") for line in conversion.report(conversion.conversions(synthetic(forward)), plan))
    second = dict(line.split(" = ") for line in conversion.report(conversion.conversions(synthetic(backward)), plan))
    assert float(first["count_error_periods"]) == pytest.approx(1.0, abs=0.02)
    assert float(second["count_error_periods"]) == pytest.approx(16.0, abs=0.02)


def test_signed_count_errors_of_each_conversion():
    # 8 counts against 8.6 periods to the latch and 8.2 to SENSE, then 17 against 16
    charges = [(20, 2.15e-6, 2.05e-6, 8, 0.0), (80, 4.0e-6, 4.0e-6, 17, 0.0)]
    lines = conversion.report(conversion.conversions(synthetic(charges)), conversion.parse_plan("L10,L22"))
    found = dict(line.split(" = ") for line in lines)
    assert float(found["count_error_1_periods"]) == pytest.approx(-0.6, abs=0.02)
    assert float(found["count_error_sense_1_periods"]) == pytest.approx(-0.2, abs=0.02)
    assert float(found["count_error_2_periods"]) == pytest.approx(1.0, abs=0.02)
    assert float(found["count_error_periods"]) == pytest.approx(1.0, abs=0.02)


def test_ratio_error_known_answer():
    assert conversion.ratio_error_pct(1.0, 2.0, 3.2, 10, 22) == pytest.approx(0.0)
    assert conversion.ratio_error_pct(1.0, 2.0, 3.42, 10, 22) == pytest.approx(10.0)
    assert conversion.ratio_error_pct(1.0, 2.0, 2.98, 10, 22) == pytest.approx(10.0)
    # a factor of 2 in the current cancels, a doubled empty pin does not
    assert conversion.ratio_error_pct(2.0, 4.0, 6.4, 10, 22) == pytest.approx(0.0)
    assert conversion.ratio_error_pct(2.0, 2.0 + 1.0, 2.0 + 2.2, 10, 22) == pytest.approx(0.0)
    assert conversion.ratio_error_pct(2.0, 2.0 + 1.0, 2.0 + 1.1, 10, 22) == pytest.approx(50.0)


def test_trim_carry_catches_a_high_range_at_the_low_current():
    # low range: 22 pF over 106 counts; high range at 8 times the current: 100 pF over 60 counts
    good = conversion.trim_carry(24, 130, 22.0, 3, [63, 135], [100.0, 220.0])
    assert all(error < allowance for _, error, allowance in good)
    assert good[0][0] == pytest.approx(60 * 22.0 / 106 * 8)
    # the seven outer units stay on the dump: eight times the counts
    bad = conversion.trim_carry(24, 130, 22.0, 3, [3 + 8 * 60, 3 + 8 * 132], [100.0, 220.0])
    assert all(error > allowance for _, error, allowance in bad)


def test_trim_fraction_reported():
    plan = conversion.parse_plan("L0,L22,H0,H100,H220")
    # counts chosen to give 22 pF per 106 counts low, 100 pF per 60.6 counts high
    charges = [(20, 6e-6, 6e-6, 24, 0.0), (80, 32.5e-6, 32.5e-6, 130, 0.0), (250, 0.75e-6, 0.75e-6, 3, 0.0),
               (300, 15.9e-6, 15.9e-6, 64, 0.0), (420, 34e-6, 34e-6, 136, 0.0)]
    lines = dict(line.split(" = ") for line in conversion.report(conversion.conversions(synthetic(charges)), plan))
    assert "count_error_periods" in lines and "count_error_low_periods" in lines
    assert float(lines["trim_error_fraction"]) < 1.0


def test_overflow_fails_the_report():
    wave = synthetic([(20, 2.0e-6, 1.9e-6, 4095, 0.0)])
    wave["ovf"][:] = VDD
    found = conversion.conversions(wave)
    assert found[0].overflow
    with pytest.raises(MeasureError):
        conversion.report(found, conversion.parse_plan("L0"))


def test_missing_vector_fails():
    wave = synthetic([(20, 2.0e-6, 1.9e-6, 8, 0.0)])
    del wave["trip"]
    with pytest.raises(MeasureError):
        conversion.conversions(wave)


def test_unfinished_conversion_fails():
    wave = synthetic([(20, 2.0e-6, 1.9e-6, 8, 0.0)])
    wave["done"][:] = 0.0
    with pytest.raises(MeasureError):
        conversion.conversions(wave)


def test_trip_before_sense_reaches_the_threshold():
    wave = synthetic([(20, 2.0e-6, 1.9e-6, 8, 0.0)])
    wave["sense"] = np.minimum(wave["sense"], 1.1)
    with pytest.raises(MeasureError):
        conversion.conversions(wave)
    (one,) = conversion.conversions(wave, require_sense=False)
    assert one.crossing == pytest.approx(2.0e-6, abs=2e-9)
    assert np.isnan(one.sense_crossing)


def test_plan_count_must_match():
    wave = synthetic([(20, 2.0e-6, 1.9e-6, 8, 0.0)])
    with pytest.raises(MeasureError):
        conversion.report(conversion.conversions(wave), conversion.parse_plan("L0,L10"))


def test_garbled_plan_fails():
    with pytest.raises(MeasureError):
        conversion.parse_plan("L0,X10")


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(clk)\n0 0\n1e-9 garbage\n2e-9 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(bad)
    short = tmp_path / "short.txt"
    short.write_text("time v(clk) v(fb)\n0 0\n1e-9 1\n2e-9 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(short)


def test_main_exit_codes(tmp_path, capsys):
    assert conversion.main(["L0", "--dir", str(tmp_path)]) == 1
    good = tmp_path / "conversion.txt"
    wave = synthetic([(20, 2.0e-6, 1.9e-6, 8, 0.0)])
    names = ["time", "clk", "fb", "chg", "trip", "done", "ovf", "sense", "vcm", "vth", "count"]
    header = " ".join(["time"] + [f"v({n})" if n != "count" else n for n in names[1:]])
    rows = np.column_stack([wave[n] for n in names])
    good.write_text(header + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows[::7]) + "\n")
    assert conversion.main(["L0", "--dir", str(tmp_path)]) == 0
    assert "count_1 = 8" in capsys.readouterr().out


def rippled(charges, phase_deg, step=1e-9):
    wave = synthetic(charges, step)
    start = charges[1][0] * PERIOD + PERIOD / 2
    period = conversion.RIPPLE_PERIOD
    since_edge = np.mod(wave["time"] - start + phase_deg / 360 * period, period)
    wave["vdd"] = np.where(wave["time"] > start - 30 * period, np.where(since_edge < period / 2, VDD + 0.05, VDD - 0.05), VDD)
    return wave


def test_ripple_shift_known_answer_and_sign():
    slower = [(20, 2.0e-6, 2.0e-6, 8, 0.0), (80, 2.02e-6, 2.02e-6, 8, 0.0)]
    faster = [(20, 2.0e-6, 2.0e-6, 8, 0.0), (80, 1.96e-6, 1.96e-6, 8, 0.0)]
    wave = rippled(slower, 90.0)
    shift, phase = conversion.ripple_shift(conversion.conversions(wave), wave)
    assert shift == pytest.approx(1.0, abs=0.01)
    assert phase == pytest.approx(90.0, abs=6.0)
    wave = rippled(faster, 270.0)
    shift, phase = conversion.ripple_shift(conversion.conversions(wave), wave)
    assert shift == pytest.approx(-2.0, abs=0.01)
    assert phase == pytest.approx(270.0, abs=6.0)


def test_ripple_shift_needs_ripple_and_two_conversions():
    charges = [(20, 2.0e-6, 2.0e-6, 8, 0.0), (80, 2.02e-6, 2.02e-6, 8, 0.0)]
    wave = synthetic(charges)
    wave["vdd"] = np.full_like(wave["time"], VDD)
    with pytest.raises(MeasureError):
        conversion.ripple_shift(conversion.conversions(wave), wave)
    del wave["vdd"]
    with pytest.raises(MeasureError):
        conversion.ripple_shift(conversion.conversions(wave), wave)
    wave = rippled(charges, 0.0)
    with pytest.raises(MeasureError):
        conversion.ripple_shift(conversion.conversions(wave)[:1], wave)


def test_comparator_delay_known_answer_and_sign():
    plan = conversion.parse_plan("L0,L10")
    late = [(20, 2.0e-6, 1.8e-6, 8, 0.0), (80, 4.0e-6, 3.9e-6, 16, 0.0)]
    lines = dict(line.split(" = ") for line in conversion.report(conversion.conversions(synthetic(late)), plan))
    assert float(lines["comparator_delay_1_ns"]) == pytest.approx(200.0, abs=3)
    assert float(lines["comparator_delay_2_ns"]) == pytest.approx(100.0, abs=3)
    # a latch that fires before SENSE crosses reads negative
    early = [(20, 1.8e-6, 2.0e-6, 7, 0.0), (80, 4.0e-6, 4.0e-6, 16, 0.0)]
    lines = dict(line.split(" = ") for line in conversion.report(conversion.conversions(synthetic(early)), plan))
    assert float(lines["comparator_delay_1_ns"]) == pytest.approx(-200.0, abs=3)


# CANCEL MODE

def made(crossing_us, count=None, sense_lead_us=0.15):
    crossing = crossing_us * 1e-6
    count = round(crossing / PERIOD) if count is None else count
    return conversion.Conversion(0.0, crossing, crossing - sense_lead_us * 1e-6, 0.0, count, False)


# 0.25 uA into 10 pF and 22 pF plus 5.3 pF of floor and own capacitance, 1.2 us per pF
PLAN = "L0g50m,L0g50,L22g50m,L22g50,L10g50,L10g0,L22g0,L0g5,L10g5,L22g5"


def cancel_conversions(residual_50=0.02, residual_5=0.04, ratio_shift_us=0.0, change_us=0.0):
    us_per_pf = 1.2
    own = 5.3
    def at(sensor, guard, residual):
        return (sensor + own + residual * guard) * us_per_pf
    return [made(at(0, 50, residual_50) + change_us), made(at(0, 50, residual_50)),
            made(at(22, 50, residual_50) + change_us), made(at(22, 50, residual_50)),
            made(at(10, 50, residual_50)), made(at(10, 0, 0)), made(at(22, 0, 0)),
            made(at(0, 5, residual_5)), made(at(10, 5, residual_5)), made(at(22, 5, residual_5) + ratio_shift_us)]


def figures_of(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_cancel_residual_known_answer_and_worst():
    found = figures_of(conversion.cancel_report(cancel_conversions(), conversion.parse_cancel_plan(PLAN)))
    assert found["residual_L10_g50_pct"] == pytest.approx(2.0, rel=1e-6)
    assert found["residual_L22_g5_pct"] == pytest.approx(4.0, rel=1e-6)
    assert found["cancel_residual_pct"] == pytest.approx(4.0, rel=1e-6)
    swapped = figures_of(conversion.cancel_report(cancel_conversions(residual_50=0.04, residual_5=0.02),
                                                  conversion.parse_cancel_plan(PLAN)))
    assert swapped["cancel_residual_pct"] == pytest.approx(4.0, rel=1e-6)
    assert swapped["residual_L22_g50_pct"] == pytest.approx(4.0, rel=1e-6)
    negative = figures_of(conversion.cancel_report(cancel_conversions(residual_50=-0.03, residual_5=0.01),
                                                   conversion.parse_cancel_plan(PLAN)))
    assert negative["residual_L10_g50_pct"] == pytest.approx(-3.0, rel=1e-6)
    assert negative["cancel_residual_pct"] == pytest.approx(3.0, rel=1e-6)


def test_cancel_ratio_error_uses_the_guarded_empty_pin():
    exact = figures_of(conversion.cancel_report(cancel_conversions(), conversion.parse_cancel_plan(PLAN)))
    assert exact["ratio_error_g5_pct"] == pytest.approx(0.0, abs=1e-9)
    # 22 pF reads 0.12 us long: 0.1 pF over 22 pF
    shifted = figures_of(conversion.cancel_report(cancel_conversions(ratio_shift_us=0.12),
                                                  conversion.parse_cancel_plan(PLAN)))
    assert shifted["ratio_error_g5_pct"] == pytest.approx(100 * 0.1 / 22, abs=1e-4)


def test_mode_change_counts_against_the_held_conversion():
    found = figures_of(conversion.cancel_report(cancel_conversions(change_us=0.6), conversion.parse_cancel_plan(PLAN)))
    assert found["mode_change_counts"] in (2, 3)
    assert found["mode_change_1_crossing_periods"] == pytest.approx(2.4, rel=1e-6)
    assert found["mode_change_crossing_periods"] == pytest.approx(2.4, rel=1e-6)
    held = figures_of(conversion.cancel_report(cancel_conversions(), conversion.parse_cancel_plan(PLAN)))
    assert held["mode_change_counts"] == 0
    assert held["mode_change_crossing_periods"] == pytest.approx(0.0, abs=1e-9)


def test_cancel_plan_faults_fail():
    with pytest.raises(MeasureError):
        conversion.parse_cancel_plan("L22g50,L22")
    with pytest.raises(MeasureError):
        conversion.cancel_report(cancel_conversions()[:-1], conversion.parse_cancel_plan(PLAN))
    # a mode change must be followed by the same conversion held
    with pytest.raises(MeasureError):
        conversion.cancel_report(cancel_conversions(), conversion.parse_cancel_plan(PLAN.replace("L0g50m,L0g50", "L0g50m,L0g5")))
    # a guarded sensor needs its unguarded twin
    with pytest.raises(MeasureError):
        conversion.cancel_report(cancel_conversions(), conversion.parse_cancel_plan(PLAN.replace("L10g0", "L15g0")))
    overflowed = cancel_conversions()
    overflowed[4] = conversion.Conversion(0.0, np.nan, np.nan, 0.0, 4095, True)
    with pytest.raises(MeasureError):
        conversion.cancel_report(overflowed, conversion.parse_cancel_plan(PLAN))


def test_single_sensor_scale_takes_the_floor():
    found = [made(225.3e-12 * 0.3 / 2e-6 * 1e6), made((225.3e-12 + 0.03 * 50e-12) * 0.3 / 2e-6 * 1e6)]
    lines = figures_of(conversion.cancel_report(found, conversion.parse_cancel_plan("H220g0,H220g50")))
    # the floor's design value 4.7 pF against 5.3 pF of own capacitance errs by 0.6 pF in 225 pF
    assert lines["residual_H220_g50_pct"] == pytest.approx(3.0 * 224.7 / 225.3, abs=1e-4)


# GENERATED DECKS

def generated(charges, step=1e-9, end_extra=40 * PERIOD):
    """A run without the clock: (charge start edge index, trip delay, sense delay, charge length, offset)."""
    end = max(edge * PERIOD + length for edge, _, _, length, _ in charges) + end_extra
    time = np.arange(0.0, end, step)
    wave = {"time": time}
    for name in ("fb", "chg", "trip"):
        wave[name] = np.zeros_like(time)
    wave["vcm"] = np.full_like(time, 0.9)
    wave["vth"] = np.full_like(time, 1.2)
    wave["sense"] = np.full_like(time, 0.9)
    for edge, trip_delay, sense_delay, length, offset in charges:
        start = edge * PERIOD + conversion.FALLING_EDGE
        wave["fb"][(time > start - 3 * PERIOD) & (time < start - PERIOD)] = VDD
        wave["sense"][(time > start - 3 * PERIOD) & (time <= start)] = 0.9 + offset
        ramp = (time > start) & (time < start + length)
        wave["sense"][ramp] = 0.9 + offset + 0.3 * (time[ramp] - start) / sense_delay
        wave["chg"][(time > start + 2.4e-9) & (time < start + length)] = VDD
        wave["trip"][(time > start + trip_delay) & (time < start + length)] = VDD
    return wave


def test_generated_conversion_from_the_clock_grid():
    wave = generated([(20, 2.0e-6, 1.9e-6, 3.0e-6, 2e-3), (60, 4.0e-6, 3.8e-6, 5.0e-6, -1e-3)])
    first, second = conversion.generated_conversions(wave)
    assert first.start == pytest.approx(20 * PERIOD + 126e-9, abs=1e-12)
    assert first.crossing == pytest.approx(2.0e-6, abs=2e-9)
    assert second.crossing == pytest.approx(4.0e-6, abs=2e-9)
    assert second.sense_crossing == pytest.approx(3.8e-6, abs=2e-9)
    assert first.offset == pytest.approx(2e-3, abs=1e-6)
    assert second.offset == pytest.approx(-1e-3, abs=1e-6)
    assert first.count is None


def test_generated_trip_after_the_charge_end_fails():
    wave = generated([(20, 2.0e-6, 1.9e-6, 3.0e-6, 0.0)])
    wave["trip"][:] = 0.0
    wave["trip"][wave["time"] > 20 * PERIOD + 126e-9 + 3.2e-6] = VDD
    with pytest.raises(MeasureError, match="after its generated charge"):
        conversion.generated_conversions(wave)


def test_generated_charge_running_at_the_end_keeps_its_trip():
    wave = generated([(20, 2.0e-6, 1.9e-6, 3.0e-6, 0.0)], end_extra=0.0)
    (one,) = conversion.generated_conversions(wave)
    assert one.crossing == pytest.approx(2.0e-6, abs=2e-9)


def test_generated_charge_off_the_grid_or_vectors_missing_fail():
    wave = generated([(20, 2.0e-6, 1.9e-6, 3.0e-6, 0.0)])
    shifted = dict(wave, chg=np.roll(wave["chg"], 60))
    with pytest.raises(MeasureError, match="off the clock"):
        conversion.generated_conversions(shifted)
    del wave["trip"]
    with pytest.raises(MeasureError, match="lacks trip"):
        conversion.generated_conversions(wave)


# CHANGES OF CANCEL BOTH WAYS, HIGH-RANGE RATIO

FALLING_PLAN = "L0g50m,L0g50,L22n50m,L22n50,L22g50m,L22g50,L10g50,L10g0,L22g0,L0g5,L10g5,L22g5"


def falling_conversions(rise_us=0.0, fall_us=0.0):
    """The cancel conversions with a falling pair (22 pF, 50 pF guard to ground, 0.5 pF own) before the rising one."""
    rest = cancel_conversions()
    normal = (22 + 50 + 0.5) * 1.2
    return rest[:2] + [made(normal + fall_us), made(normal)] + [made(rest[2].crossing * 1e6 + rise_us)] + rest[3:]


def test_cancel_plan_reads_both_modes():
    plan = conversion.parse_cancel_plan("L22n50m, H100g5")
    assert (plan[0].range_name, plan[0].sensor, plan[0].guard, plan[0].cancel, plan[0].changed) == ("L", 22.0, 50.0, False, True)
    assert (plan[1].range_name, plan[1].sensor, plan[1].guard, plan[1].cancel, plan[1].changed) == ("H", 100.0, 5.0, True, False)
    for garbled in ("L22x50", "L22n", "L22g50mm", "X22g50"):
        with pytest.raises(MeasureError):
            conversion.parse_cancel_plan(garbled)


def test_mode_change_crossing_takes_the_worst_pair_either_way():
    plan = conversion.parse_cancel_plan(FALLING_PLAN)
    # 0.05 period late after the rise, 0.2 period early after the fall, then the other way round
    first = figures_of(conversion.cancel_report(falling_conversions(rise_us=0.0125, fall_us=-0.05), plan))
    second = figures_of(conversion.cancel_report(falling_conversions(rise_us=0.05, fall_us=0.0125), plan))
    assert first["mode_change_3_crossing_periods"] == pytest.approx(-0.2, abs=1e-6)
    assert first["mode_change_5_crossing_periods"] == pytest.approx(0.05, abs=1e-6)
    assert first["mode_change_crossing_periods"] == pytest.approx(0.2, abs=1e-6)
    assert second["mode_change_crossing_periods"] == pytest.approx(0.2, abs=1e-6)


def test_guard_with_cancel_off_stays_out_of_the_residual():
    # the falling pair's 50 pF guard to ground adds 60 us; read as a residual it would be 100%
    lines = figures_of(conversion.cancel_report(falling_conversions(), conversion.parse_cancel_plan(FALLING_PLAN)))
    assert lines["cancel_residual_pct"] == pytest.approx(4.0, rel=1e-6)
    assert lines["ratio_error_g50_pct"] == pytest.approx(0.0, abs=1e-9)
    # the falling pair alone is not a mode change followed by its held twin
    with pytest.raises(MeasureError):
        conversion.cancel_report(falling_conversions(), conversion.parse_cancel_plan(FALLING_PLAN.replace("L22n50,", "L22g50,", 1)))


def high_conversions(lag_100_us=0.0):
    us_per_pf = 0.15
    own = 5.3
    return [made((own + 2.0) * us_per_pf), made((100 + own + 2.0) * us_per_pf + lag_100_us),
            made((220 + own + 2.0) * us_per_pf), made((220 + own) * us_per_pf)]


def test_high_range_guarded_ratio_known_answer():
    plan = conversion.parse_cancel_plan("H0g50,H100g50,H220g50,H220g0")
    exact = figures_of(conversion.cancel_report(high_conversions(), plan))
    assert exact["ratio_error_g50_high_pct"] == pytest.approx(0.0, abs=1e-9)
    assert "ratio_error_g50_pct" not in exact
    # 100 pF reading 1.5 us long is 10 pF more: 220 over 110 against 2.2
    slow = figures_of(conversion.cancel_report(high_conversions(lag_100_us=1.5), plan))
    assert slow["ratio_error_g50_high_pct"] == pytest.approx(100 * (1 - 2.0 / 2.2), abs=1e-4)
    assert slow["residual_H220_g50_pct"] == pytest.approx(exact["residual_H220_g50_pct"], rel=1e-9)
    with pytest.raises(MeasureError):
        conversion.cancel_report(high_conversions()[:3], plan)
    # a guarded sensor that forms neither figure
    with pytest.raises(MeasureError):
        conversion.cancel_report(high_conversions(), conversion.parse_cancel_plan("H0g50,H150g50,H220g50,H220g0"))


# STARTS DURING A CONVERSION

def with_starts(charges, extra=()):
    """START pulses 21 periods before each charge, and any extra START edges given in seconds."""
    wave = synthetic(charges)
    time = wave["time"]
    wave["start"] = np.zeros_like(time)
    edges = [edge * PERIOD + PERIOD / 2 - 21 * PERIOD for edge, *_ in charges] + list(extra)
    for edge in edges:
        wave["start"][(time > edge) & (time < edge + 1e-6)] = VDD
    return wave


def test_starts_after_each_done_pass():
    conversion.check_starts(with_starts([(30, 2.0e-6, 1.9e-6, 8, 0.0), (80, 4.0e-6, 3.9e-6, 16, 0.0)]))


def test_start_during_a_charge_names_the_conversion():
    charges = [(30, 2.0e-6, 1.9e-6, 8, 0.0), (80, 4.0e-6, 3.9e-6, 16, 0.0)]
    # a third START 1 us into the second charge, and one before the first has finished
    late = with_starts(charges, extra=[80 * PERIOD + PERIOD / 2 + 1e-6])
    with pytest.raises(MeasureError, match=r"conversion 2 .*charge from 20\.12\d us still running"):
        conversion.check_starts(late)
    early = with_starts(charges, extra=[30 * PERIOD + PERIOD / 2 - 2e-6])
    with pytest.raises(MeasureError, match="conversion 1 "):
        conversion.check_starts(early)
    del late["start"]
    with pytest.raises(MeasureError):
        conversion.check_starts(late)


# FOUR RIPPLE PHASES IN ONE RUN

def four_phases(crossings_us, first_phase=0.0):
    """A quiet charge at edge 20 and four rippled ones 41 periods apart, 41 being 1 mod 4."""
    edges = [20, 80, 121, 162, 203]
    charges = [(edge, t * 1e-6, t * 1e-6, 8, 0.0) for edge, t in zip(edges, crossings_us)]
    return rippled(charges, first_phase, step=0.2e-9)


def test_four_phases_known_answer_and_worst_either_order():
    wave = four_phases([2.0, 2.01, 1.98, 2.0, 2.004])
    shifts = conversion.ripple_shifts(conversion.conversions(wave), wave)
    assert [shift for shift, _ in shifts] == pytest.approx([0.5, -1.0, 0.0, 0.2], abs=0.02)
    lines = figures_of(conversion.ripple_report(shifts, [0, 90, 180, 270]))
    assert lines["ripple_phase_3_deg"] == pytest.approx(90.0, abs=2.0)
    assert lines["ripple_phase_5_deg"] == pytest.approx(270.0, abs=2.0)
    assert lines["shift_pct"] == pytest.approx(1.0, abs=0.02)
    assert lines["signed_shift_pct"] == pytest.approx(-1.0, abs=0.02)
    wave = four_phases([2.0, 1.98, 2.01, 2.0, 2.004])
    lines = figures_of(conversion.ripple_report(conversion.ripple_shifts(conversion.conversions(wave), wave), [0, 90, 180, 270]))
    assert lines["shift_pct"] == pytest.approx(1.0, abs=0.02)
    assert lines["shift_2_pct"] == pytest.approx(-1.0, abs=0.02)


def test_wrong_phases_or_a_rippled_reference_fail():
    wave = four_phases([2.0, 2.0, 2.0, 2.0, 2.0], first_phase=45.0)
    shifts = conversion.ripple_shifts(conversion.conversions(wave), wave)
    with pytest.raises(MeasureError, match=r"conversion 2 saw the ripple at 4[45]\.\d degrees, not 0"):
        conversion.ripple_report(shifts, [0, 90, 180, 270])
    assert figures_of(conversion.ripple_report(shifts, [45, 135, 225, 315]))["shift_pct"] == pytest.approx(0.0, abs=0.02)
    with pytest.raises(MeasureError):
        conversion.ripple_report(shifts[:3], [0, 90, 180, 270])
    # 0 degrees read as 359 still counts as 0
    assert conversion.phase_distance(359.0, 0.0) == pytest.approx(1.0)
    stepped = four_phases([2.0, 2.0, 2.0, 2.0, 2.0])
    stepped["vdd"][(stepped["time"] > 6e-6) & (stepped["time"] < 6.5e-6)] -= 0.05
    with pytest.raises(MeasureError, match="quiet"):
        conversion.ripple_shifts(conversion.conversions(stepped), stepped)


def test_generated_cancel_report_counts_whole_periods_of_the_crossings():
    counted = cancel_conversions(change_us=0.3)
    uncounted = [conversion.Conversion(one.start, one.crossing, one.sense_crossing, one.offset, None, False)
                 for one in counted]
    plan = conversion.parse_cancel_plan(PLAN)
    lines = conversion.cancel_report(uncounted, plan)
    found = figures_of([line for line in lines if not line.startswith("note:")])
    assert not any(name.startswith("count") for name in found)
    assert any(line.startswith("note:") for line in lines)
    assert found["mode_change_crossing_periods"] == pytest.approx(0.3e-6 / PERIOD, rel=1e-6)
    assert found["mode_change_sense_periods"] == pytest.approx(0.3e-6 / PERIOD, rel=1e-6)
    expected = max(abs(conversion.whole_periods(counted[k].crossing) - conversion.whole_periods(counted[k + 1].crossing))
                   for k in (0, 2))
    assert found["mode_change_counts"] == expected
    assert conversion.whole_periods(2.6 * PERIOD) == 2 and conversion.whole_periods(2.4 * PERIOD) == 2
