import math
from pathlib import Path

import pytest

from antalon import logic_bench, trip_table

PERIOD = 250e-9


# STAND-IN RULE
# C = I t / 0.3 V with the 5 pF pin, and the count the whole periods before the trip
def parameters(scale=1.0):
    return {"low": 0.25e-6 * scale, "high": 2e-6 * scale}


def crossing_time(values, capacitance, high_range):
    return (capacitance + 5e-12) * 0.3 / values["high" if high_range else "low"]


def count_of(time):
    count = math.floor(time / PERIOD)
    return min(count, 4095), count > 4094


def known_answer_holds(table):
    return [trip_table.line(row) for row in table] == ["low 22 32400.000 129 0 129", "high 221 33900.000 135 0 135"]


# TABLE GENERATOR
# 221 pF on the high range trips at 135.6 periods, clear of a falling edge
@pytest.mark.parametrize("scale, holds", [(1.0, True), (2.0, False), (0.5, False)])
def test_known_answer_catches_a_factor_of_two_in_the_current(scale, holds):
    table = trip_table.rows([(False, 22e-12), (True, 221e-12)], parameters(scale), crossing_time, count_of)
    assert known_answer_holds(table) == holds


def test_ranges_are_not_swapped():
    table = trip_table.rows([(True, 22e-12), (False, 221e-12)], parameters(), crossing_time, count_of)
    assert not known_answer_holds(table)


def test_overflow_line():
    (row,) = trip_table.rows([(False, 1e-9)], parameters(), crossing_time, count_of)
    assert trip_table.line(row) == "low 1000 1206000.000 4095 1 4095"


@pytest.mark.parametrize("periods, count, other", [(130.5, 130, 130), (129.99, 129, 130), (130.01, 130, 129),
                                                   (130.06, 130, 130), (129.94, 129, 129)])
def test_neighbour_near_a_falling_edge(periods, count, other):
    assert trip_table.neighbour(periods * PERIOD, count, False) == other


def test_no_neighbour_on_overflow():
    assert trip_table.neighbour(4095.0 * PERIOD, 4095, True) == 4095


@pytest.mark.parametrize("time", [0.0, -1e-6, float("nan"), float("inf")])
def test_model_without_a_crossing_fails(time):
    with pytest.raises(ValueError):
        trip_table.rows([(False, 22e-12)], parameters(), lambda *_: time, count_of)


def test_sensors_that_the_bench_needs():
    sensors = set(trip_table.SENSORS)
    for needed in [(False, 22e-12), (False, 10e-12), (False, 220e-12), (True, 220e-12), (True, 100e-12)]:
        assert needed in sensors
    assert (False, 0.0) in sensors and (True, 3.995e-9) in sensors


# BENCH OUTPUT
def test_figure_is_read():
    text = "low 22 pF: COUNT 130 OVF 0\nsensors = 21\nfailures = 3\n"
    assert logic_bench.figure(text, "failures", "bench") == 3
    assert logic_bench.figure(text, "sensors", "bench") == 21


@pytest.mark.parametrize("text", [
    "sensors = 21\n",
    "failures = x\n",
    "failures = 3 extra\n",
    "failures = -1\n",
    "failures =\n",
    "failures = 0\nfailures = 0\n",
    "failures = 0\nfailures = 2\n",
])
def test_missing_garbled_or_repeated_figure_fails(text):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.figure(text, "failures", "bench")


def test_time_out_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.check_finished("low 22 pF: COUNT 130 OVF 0\ntime-out\nfailures = 1\n", "bench")
    logic_bench.check_finished("failures = 0\n", "bench")


def test_missing_tool_fails():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.tool("iverilog-not-installed")


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main() != 0
    assert "failures" not in capsys.readouterr().out


# SELF-CHECK
# The bench must count a miss when the table's count is off by a factor of 2 on one sensor.
TABLE = """# range capacitance_pf trip_ns count ovf neighbour
low 10 18100.000 72 0 72
low 22 32400.000 {count} 0 {count}
low 220 270100.000 1080 0 1080
high 100 15850.000 63 0 63
high 220 33850.000 135 0 135
"""


@pytest.mark.parametrize("count, missed", [(129, False), (65, True)])
def test_bench_counts_a_wrong_table_entry(tmp_path, count, missed):
    table = tmp_path / "table.txt"
    table.write_text(TABLE.format(count=count))
    root = Path(__file__).resolve().parents[1]
    sources = [logic_bench.FRONT_END, logic_bench.BENCH, *logic_bench.RTL]
    text = logic_bench.simulate(root, tmp_path, "antalon_logic_bench", sources, [f"+table={table}"])
    failures = logic_bench.figure(text, "failures", "bench")
    assert (failures > 0) == missed, text
    assert ("low 22 pF: COUNT 129 OVF 0, expected 65 and 0" in text) == missed
