import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from antalon import model, power  # noqa: E402

PRESET = re.compile(r"localparam\s+logic\s+\[11:0\]\s+(\w+)\s*=\s*12'd(\d+)\s*;")


def rtl_phase_lengths():
    """Cycles of each phase that the sequencer loads, 4096 less its preset."""
    text = (ROOT / "rtl" / "antalon_seq.sv").read_text()
    presets = {name: int(value) for name, value in PRESET.findall(text)}
    names = ("PRECHARGE_LOW", "PRECHARGE_HIGH", "AUTOZERO_LOW", "AUTOZERO_HIGH")
    missing = [name for name in names if name not in presets]
    assert not missing, f"rtl/antalon_seq.sv lacks {missing}"
    return {name: 4096 - presets[name] for name in names}


def test_model_phases_are_the_sequencer_phases():
    cycles = rtl_phase_lengths()
    assert model.PRECHARGE_CYCLES == {False: cycles["PRECHARGE_LOW"], True: cycles["PRECHARGE_HIGH"]}
    assert model.AUTOZERO_CYCLES == {False: cycles["AUTOZERO_LOW"], True: cycles["AUTOZERO_HIGH"]}


def test_power_phases_are_the_high_range_sequencer_phases():
    cycles = rtl_phase_lengths()
    assert power.PRECHARGE_CYCLES == cycles["PRECHARGE_HIGH"]
    assert power.AUTOZERO_CYCLES == cycles["AUTOZERO_HIGH"]


def test_large_feedback_switch_opens_a_cycle_early_in_the_rtl():
    # the model's high-range auto-zero runs all but its last cycle on both sw_fb
    text = (ROOT / "rtl" / "antalon_seq.sv").read_text()
    assert re.search(r"autozero_large\s*<=.*autozero_large\s*&\s*~near_full", text)


def test_change_of_mode_takes_the_high_range_precharge_in_the_rtl():
    # the cancel-mode benches and the model expect 192 cycles of precharge on either range after a change of mode
    text = (ROOT / "rtl" / "antalon_seq.sv").read_text()
    assert re.search(r"preset\s*=\s*\(range\s*\|\s*mode_change\)\s*\?\s*PRECHARGE_HIGH\s*:\s*PRECHARGE_LOW", text)


def test_count_is_quantised_on_the_falling_edges_in_the_rtl_and_the_model():
    # the charge starts on a falling edge and TRIP's first flop samples on the falling edges, so a
    # trip k + x periods after the charge start counts k
    text = (ROOT / "rtl" / "antalon_logic.sv").read_text()
    assert re.search(r"always_ff @\(negedge clk[^;]*?\n\s*if \(!reset_n\)\n\s*trip_meta <= 1'b0;", text)
    for periods, count in ((130.02, 130), (130.98, 130), (131.4, 131)):
        assert model.count_of(periods * model.PERIOD) == (count, False)
    assert power.CHARGE_TAIL == 2.5 and power.AFTER_TRIP["charge"][0] == 1
