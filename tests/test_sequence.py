import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from antalon import record, sequence
from antalon.sequence import Conversion, SequenceError
from antalon.waveform import crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
GENERATED = re.search(r"^SEQUENCED\s*:=\s*(.+)$", (ROOT / "mk" / "logic.mk").read_text(), re.MULTILINE).group(1).split()


# DECK SCHEDULE

def test_values_and_suffixes():
    assert sequence.value("2.062u") == pytest.approx(2.062e-6)
    assert sequence.value("10n") == pytest.approx(1e-8)
    assert sequence.value("1meg") == pytest.approx(1e6)
    assert sequence.value("{vdd}") == 1.0
    with pytest.raises(SequenceError):
        sequence.value("vdd")


def test_pwl_schedule_gives_delayed_half_crossings():
    deck = "vstart start_source 0 pwl(0 0 2u 0 2.002u {vdd}\n+ 3u {vdd} 3.004u 0)\n"
    events = sequence.edges(sequence.waveform(deck, "start"), "start")
    assert events[0] == (0.0, "start", 0)
    assert events[1][0] == pytest.approx(2.001e-6 + 0.2e-9) and events[1][2] == 1
    assert events[2][0] == pytest.approx(3.002e-6 + 0.2e-9) and events[2][2] == 0


def test_dc_source_and_a_missing_one():
    assert sequence.waveform("vrange range_source 0 {vdd}\n", "range") == [(0.0, 1.0)]
    with pytest.raises(SequenceError):
        sequence.waveform("vrange range_source 0 0\n", "cancel")
    with pytest.raises(SequenceError):
        sequence.waveform("vstart start_source 0 pwl(0 0 2u)\n", "start")
    with pytest.raises(SequenceError):
        sequence.waveform("vstart start_source 0 pwl(0 0 2u 1 1u 0)\n", "start")


# CONVERSION PLAN

def test_plan_items():
    plan = sequence.parse_plan("L22,H220g50,L0g50m,L22n50")
    assert [(one.high_range, one.cancel) for one in plan] == [(False, False), (True, True), (False, True), (False, False)]
    assert [one.sensor for one in plan] == pytest.approx([22e-12, 220e-12, 0.0, 22e-12])
    assert [one.guard for one in plan] == pytest.approx([0.0, 50e-12, 50e-12, 50e-12])
    with pytest.raises(SequenceError):
        sequence.parse_plan("L22,X5")
    with pytest.raises(SequenceError):
        sequence.parse_plan("L22g")


def test_plan_from_the_configuration():
    config = '[[bench]]\nname = "ripple"\ndeck = "tb/ripple.spice"\npost = "python3 -m antalon.conversion L22,L10 --shift"\n'
    assert [one.sensor for one in sequence.bench_plan(config, "ripple")] == pytest.approx([22e-12, 10e-12])
    with pytest.raises(SequenceError):
        sequence.bench_plan(config, "conv_low")


def test_trips_come_after_the_design_crossing_and_grow_with_the_guard():
    plain = sequence.trip_delay(Conversion(False, 22e-12, 0.0, False))
    assert plain > 27e-12 * 0.3 / 0.25e-6
    cancel = sequence.trip_delay(Conversion(False, 22e-12, 50e-12, True))
    grounded = sequence.trip_delay(Conversion(False, 22e-12, 50e-12, False))
    assert plain < cancel < grounded
    assert sequence.trip_delay(Conversion(True, 100e-12, 0.0, False)) < plain


# RTL RECORD AND SOURCES

def test_a_start_while_running_is_named():
    steps = {"pre": [(0.0, 0), (2.75e-6, 1), (6.75e-6, 0)], "chg": [(0.0, 0), (23.1e-6, 1), (60e-6, 0)]}
    events = [(0.0, "start", 0), (2.06e-6, "start", 1), (50e-6, "start", 1)]
    (message,) = sequence.ignored_starts(events, steps)
    assert "50.000 us" in message and "23.100 us" in message
    assert sequence.ignored_starts(events[:2], steps) == []


def test_changes_and_pwl_corners():
    steps, charges = sequence.changes("".join(f"0.000 {name} 0\n" for name in sequence.RECORDED)
                                      + "1000.000 chg 1\n1000.000 chg 1\n3000.000 chg 0\n5000.000 end 1\n")
    assert charges == 1
    assert [level for _, level in steps["chg"]] == [0, 1, 0]
    assert [time for time, _ in steps["chg"]] == pytest.approx([0.0, 1e-6, 3e-6])
    assert sequence.pwl(steps["chg"]) == "0 0 1.0016e-06 0 1.0036e-06 {vdd} 3.0016e-06 {vdd} 3.0036e-06 0"


def test_garbled_records_fail():
    start = "".join(f"0.000 {name} 0\n" for name in sequence.RECORDED)
    with pytest.raises(SequenceError):
        sequence.changes(start)
    with pytest.raises(SequenceError):
        sequence.changes(start + "10.0 chg x\n5000.000 end 1\n")
    with pytest.raises(SequenceError):
        sequence.changes("0.000 pre 0\n5000.000 end 0\n")
    with pytest.raises(SequenceError):
        sequence.pwl([(0.0, 0), (1e-6, 1), (1.001e-6, 0)])


# AGAINST THE COSIM LOGIC
# Each generated sequence runs beside the logic under d_cosim, which sees the bench's pins and the
# trips that the RTL run saw. The bridge outputs, ahead of the kit's buffers that both drive alike,
# must agree within 1 ns at every edge. The buffers are stood in for by resistors here, so that the
# deck needs no transistor models.

BUFFER_STAND_IN = """.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
rstand a x 1meg
.ends sky130_fd_sc_hd__buf_2"""


def check_deck(bench):
    deck_text = (ROOT / "tb" / f"{bench}.spice").read_text()
    schedule = [line for line in sequence.source_lines(deck_text)
                if line.split()[0].lower() in ("vstart", "vrange", "vcancel")]
    cosim = (ROOT / "spice" / "antalon_logic_cosim.spice").read_text()
    cosim = cosim.replace(".include $ROOT/build/antalon_logic_drivers.spice", BUFFER_STAND_IN)
    controls = " ".join(sequence.CONTROLS)
    generated = " ".join(f"g_{name}" for name in sequence.CONTROLS)
    saved = " ".join(f"v(xlogic.{name}_cell) v(xsequence.{name}_cell)" for name in sequence.CONTROLS)
    return "\n".join([
        f"* sequence check: {bench} under d_cosim and from its generated controls",
        ".param vdd=1.8",
        cosim,
        f".include $ROOT/build/sequences/{bench}.spice",
        ".include $ROOT/tb/clock.spice",
        "vvdd vdd 0 {vdd}",
        *schedule,
        "xtrip trip 0 antalon_sequence_trip",
        f"xlogic clk rst_n start range cancel trip {controls}",
        "+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 done ovf vdd 0",
        "+ antalon_logic_cosim",
        f"xsequence {generated} g_done vdd 0 antalon_sequence",
        ".control",
        "set num_threads=1",
        f"tran 10n {sequence.stop_time(deck_text):.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata check.txt {saved} v(done) v(g_done)",
        "let points = length(time)",
        "echo \"points = $&points\"",
        ".endc",
        ".end",
    ]) + "\n"


def check_run(deck, folder):
    """ngspice on a deck that needs no kit, in folder; fails on a failed run."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck.name
    path.write_text("\n".join(record.inline(deck)) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    failed = record.log_failures(result.stdout + result.stderr)
    assert result.returncode == 0 and not failed, failed[:3] or result.stderr[-500:]


@pytest.mark.parametrize("bench", GENERATED)
def test_generated_sequence_matches_the_cosim_logic(bench, tmp_path):
    if not (ROOT / "build" / "sequences" / f"{bench}.spice").is_file():
        pytest.fail(f"no generated sequence for {bench}; build it with make sequences")
    deck = tmp_path / "check.spice"
    deck.write_text(check_deck(bench))
    check_run(deck, tmp_path / "run")
    wave = read_wrdata(tmp_path / "run" / "check.txt")
    pairs = [(f"xlogic.{name}_cell", f"xsequence.{name}_cell") for name in sequence.CONTROLS] + [("done", "g_done")]
    edges = 0
    for cosim, generated in pairs:
        for direction in ("rise", "fall"):
            expected = crossings(wave["time"], wave[cosim], 0.9, direction)
            found = crossings(wave["time"], wave[generated], 0.9, direction)
            assert len(expected) == len(found), f"{bench}: {cosim} has {len(expected)} {direction} edges, {len(found)} generated"
            if len(expected):
                worst = np.max(np.abs(expected - found))
                assert worst < 1e-9, f"{bench}: {cosim} {direction} edges differ by up to {worst * 1e9:.2f} ns"
            edges += len(expected)
    assert edges >= 8, f"{bench}: {edges} edges, fewer than one conversion gives"
