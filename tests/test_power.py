import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from antalon import power, record
from antalon.power import PERIOD, PowerError

VDD = 1.8
CURRENTS = {"precharge": 2e-6, "autozero": 3e-6, "charge": 5e-6, "done": 1e-6}


def conversion_time(count, other_cycles=4.0):
    return (192 + 512 + count + 2.5 + other_cycles) * PERIOD


def good_logic_figures(phase, cancel=False):
    start = power.STATES[phase]["count"] + 2
    end = start + (0 if phase == "done" else power.WINDOW_CYCLES)
    more, flags = power.AFTER_TRIP[phase]
    shield = 128 if cancel else 0
    return {"logic_current_ua": CURRENTS[phase] * 1e6, "count_start": start, "count_end": end,
            "flags_end": power.FLAGS[phase] + shield, "count_after_trip": end + more, "flags_after_trip": flags + shield}


def test_known_logic_average():
    # 192 cycles at 2 uA, 512 at 3 uA, 137.5 at 5 uA and 4 at 1 uA, over 845.5 cycles
    average = power.logic_current(CURRENTS, 135, conversion_time(135))
    assert average == pytest.approx((2 * 192 + 3 * 512 + 5 * 137.5 + 1 * 4) / 845.5 * 1e-6, rel=1e-9)
    assert average == pytest.approx(3.0887e-6, rel=1e-4)


def test_scaling_follows_each_phase():
    swapped = dict(CURRENTS, precharge=CURRENTS["charge"], charge=CURRENTS["precharge"])
    assert power.logic_current(swapped, 135, conversion_time(135)) > power.logic_current(CURRENTS, 135, conversion_time(135))
    longer = power.logic_current(CURRENTS, 1000, conversion_time(1000))
    assert longer > power.logic_current(CURRENTS, 135, conversion_time(135))


def analog_figures(current_ua, count):
    return {"analog_current_ua": current_ua, "conversion_us": conversion_time(count) * 1e6, "count": count}


def test_known_supply_power_of_both_modes():
    analog = {False: analog_figures(25.0, 135), True: analog_figures(35.0, 200)}
    lines = power.report(analog, {phase: CURRENTS[phase] * 1e6 for phase in power.PHASES}, VDD)
    names = ("supply_power_uw", "analog_power_uw", "logic_power_uw", "cancel_power_uw", "cancel_analog_power_uw",
             "cancel_logic_power_uw", "logic_current_charge_ua")
    found = power.figures("\n".join(lines), names, "report")
    assert found["analog_power_uw"] == pytest.approx(45.0, rel=1e-6)
    assert found["logic_power_uw"] == pytest.approx(1.8 * 3.0887, rel=1e-3)
    assert found["supply_power_uw"] == pytest.approx(45.0 + 1.8 * 3.0887, rel=1e-3)
    # 192 cycles at 2 uA, 512 at 3 uA, 202.5 at 5 uA and 4 at 1 uA, over 910.5 cycles
    cancel_logic = 1.8 * (2 * 192 + 3 * 512 + 5 * 202.5 + 1 * 4) / 910.5
    assert found["cancel_analog_power_uw"] == pytest.approx(63.0, rel=1e-6)
    assert found["cancel_logic_power_uw"] == pytest.approx(cancel_logic, rel=1e-3)
    assert found["cancel_power_uw"] == pytest.approx(63.0 + cancel_logic, rel=1e-3)
    assert found["logic_current_charge_ua"] == pytest.approx(5.0, rel=1e-6)
    notes = [line for line in lines if line.startswith("note:")]
    assert any("scaled" in line and "count 135" in line and "count 200" in line for line in notes)
    assert any("cancel mode's flags" in line and "normal-mode figure" in line for line in notes)


def test_modes_are_not_swapped():
    analog = {False: analog_figures(25.0, 135), True: analog_figures(35.0, 135)}
    lines = power.report(analog, {phase: CURRENTS[phase] * 1e6 for phase in power.PHASES}, VDD)
    found = power.figures("\n".join(lines), ("supply_power_uw", "cancel_power_uw"), "report")
    assert found["cancel_power_uw"] - found["supply_power_uw"] == pytest.approx(18.0, rel=1e-6)
    analog = {False: analog_figures(35.0, 135), True: analog_figures(25.0, 135)}
    found = power.figures("\n".join(power.report(analog, {phase: CURRENTS[phase] * 1e6 for phase in power.PHASES}, VDD)),
                          ("supply_power_uw", "cancel_power_uw"), "report")
    assert found["supply_power_uw"] - found["cancel_power_uw"] == pytest.approx(18.0, rel=1e-6)


def test_garbled_mode_figures_fail():
    logic = {phase: CURRENTS[phase] * 1e6 for phase in power.PHASES}
    good = analog_figures(25.0, 135)
    with pytest.raises(PowerError, match="power_analog_cancel"):
        power.report({False: good}, logic, VDD)
    with pytest.raises(PowerError, match="power_analog_cancel: count"):
        power.report({False: good, True: dict(good, count=135.5)}, logic, VDD)
    with pytest.raises(PowerError, match="power_analog: current"):
        power.report({False: dict(good, analog_current_ua=-25.0), True: good}, logic, VDD)
    with pytest.raises(PowerError, match="charge window"):
        power.report({False: good, True: good}, dict(logic, charge=0.0), VDD)


def test_conversion_that_does_not_fit_the_count_fails():
    with pytest.raises(PowerError):
        power.logic_current(CURRENTS, 135, conversion_time(135, other_cycles=-3))
    with pytest.raises(PowerError):
        power.logic_current(CURRENTS, 135, conversion_time(135, other_cycles=40))
    with pytest.raises(PowerError):
        power.logic_current(CURRENTS, 4095, conversion_time(4095))


def test_copy_that_lost_its_state_fails():
    for phase in power.PHASES:
        power.check_state(phase, good_logic_figures(phase))
    with pytest.raises(PowerError, match="flags"):
        power.check_state("autozero", dict(good_logic_figures("autozero"), flags_end=0))
    stalled = good_logic_figures("precharge")
    with pytest.raises(PowerError, match="counted"):
        power.check_state("precharge", dict(stalled, count_end=stalled["count_start"]))
    with pytest.raises(PowerError, match="after the trip"):
        power.check_state("charge", dict(good_logic_figures("charge"), flags_after_trip=0))
    with pytest.raises(PowerError, match="settled"):
        power.check_state("done", dict(good_logic_figures("done"), count_end=135.5))


# CANCEL MODE

def test_cancel_windows_hold_the_mode():
    for phase in power.PHASES:
        power.check_state(phase, good_logic_figures(phase, cancel=True), cancel=True)
        with pytest.raises(PowerError, match="flags"):
            power.check_state(phase, good_logic_figures(phase), cancel=True)
        with pytest.raises(PowerError, match="flags"):
            power.check_state(phase, good_logic_figures(phase, cancel=True))
    lost = dict(good_logic_figures("charge", cancel=True), flags_after_trip=32)
    with pytest.raises(PowerError, match="after the trip"):
        power.check_state("charge", lost, cancel=True)


def test_cancel_windows_set_the_synchroniser_and_the_buffer_enable():
    names = set(power.COMMON) | {f"count{bit}" for bit in range(12)}
    types = {name: "sky130_fd_sc_hd__dfrtp_1" for name in names}
    for cancel, level in ((False, "0"), (True, "1.8")):
        text = power.state_lines(types, VDD, "precharge", cancel)
        for name in ("cancel_meta", "cancel_sync", "shield_on"):
            assert f".ic v(xcopy.xlogic.xflop_{name}.a_1108_47#)={level}" in text
        assert ".ic v(xcopy.xlogic.xflop_sequencer_mode_moved.a_1108_47#)=0" in text
        assert ".ic v(xcopy.xlogic.xflop_pre.a_1108_47#)=1.8" in text
    assert "CANCEL MODE" in power.state_lines(types, VDD, "done", True)
    assert "CANCEL MODE" not in power.state_lines(types, VDD, "done", False)


@pytest.mark.parametrize("text, cancel", [(None, False), ("0", False), ("1", True), ("1.0", True), ("0.0", False)])
def test_cancel_mode_from_the_environment(text, cancel):
    environment = {} if text is None else {"SIGNOFF_CANCEL": text}
    assert power.cancel_mode(environment) is cancel


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "yes", ""])
def test_garbled_cancel_mode_fails(text):
    with pytest.raises(PowerError, match="SIGNOFF_CANCEL"):
        power.cancel_mode({"SIGNOFF_CANCEL": text})


def test_deck_takes_the_mode(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\nvvdd vdd 0 {vdd}\n.param cancel=0\nvcancel cancel_source 0 {cancel*vdd}\n")
    assert ".param cancel=1\n" in power.mode_deck(deck, tmp_path, "* header\n", "", True)
    assert ".param cancel=0\n" in power.mode_deck(deck, tmp_path, "* header\n", "", False)
    assert "{cancel*vdd}" in power.mode_deck(deck, tmp_path, "* header\n", "", True)
    # signoff's header sets the row's parameter as well
    text = power.mode_deck(deck, tmp_path, "* tt cancel=1.0\n.param cancel=1.0\n", "", True)
    assert text.count(".param cancel=1\n") == 2 and "* tt cancel=1.0" in text
    deck.write_text("* deck\nvvdd vdd 0 {vdd}\n")
    with pytest.raises(PowerError, match="0 .param cancel"):
        power.mode_deck(deck, tmp_path, ".param cancel=1.0\n", "", True)
    deck.write_text("* deck\n.param cancel=0\n.param cancel=1\n")
    with pytest.raises(PowerError, match="2 .param cancel"):
        power.mode_deck(deck, tmp_path, "* header\n", "", True)


def test_state_lines_need_every_flop():
    names = set(power.COMMON) | {f"count{bit}" for bit in range(12)}
    types = {name: "sky130_fd_sc_hd__dfrtp_1" for name in names}
    text = power.state_lines(types, VDD, "autozero")
    assert ".ic v(xcopy.xlogic.xflop_fb.a_1108_47#)=1.8" in text
    assert ".ic v(xcopy.xlogic.xflop_fb.a_1283_21#)=0" in text
    assert ".ic v(xcopy.xlogic.xflop_pre.a_1108_47#)=0" in text
    # 3584 + 200 = 3784 has bit 3 set and bit 4 clear
    assert ".ic v(xcopy.xlogic.xflop_count3.a_1108_47#)=1.8" in text
    assert ".ic v(xcopy.xlogic.xflop_count4.a_1108_47#)=0" in text
    # a flop that resets high keeps its slave in other nodes
    text = power.state_lines(dict(types, start_last="sky130_fd_sc_hd__dfstp_1"), VDD, "done")
    assert ".ic v(xcopy.xlogic.xflop_start_last.a_1032_413#)=0" in text
    assert ".ic v(xcopy.xlogic.xflop_start_last.a_1182_261#)=1.8" in text
    with pytest.raises(PowerError, match="no storage"):
        power.state_lines(dict(types, start_last="sky130_fd_sc_hd__dfxtp_1"), VDD, "done")
    with pytest.raises(PowerError, match="no state"):
        power.state_lines(dict(types, extra_flop="sky130_fd_sc_hd__dfrtp_1"), VDD, "charge")
    with pytest.raises(PowerError, match="no flop"):
        power.state_lines({name: kind for name, kind in types.items() if name != "done"}, VDD, "charge")


# COMMAND ON STAND-IN DECKS

ANALOG_DECK = """* stand-in analog deck
.param cancel=0
vload load 0 {{1 + cancel}}
rload load 0 1k
.control
op
let analog_current_ua = 15 + 10 * v(load)
echo "analog_current_ua = $&analog_current_ua"
echo "conversion_us = {conversion_us}"
echo "count = 135"
.endc
.end
"""


def logic_deck(figures):
    echoes = "\n".join(f'echo "{name} = {value}"' for name, value in figures.items())
    return f"* stand-in logic deck\n.param cancel=0\nvload load 0 1\nrload load 0 1k\n.control\nop\n{echoes}\n.endc\n.end\n"


def stand_in_project(tmp_path, monkeypatch, analog_deck, logic_figures):
    """A project folder with stand-in decks; the state check is tested on its own above."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "tb").mkdir()
    (tmp_path / "build").mkdir()
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "tb" / "power_analog.spice").write_text(analog_deck)
    (tmp_path / "tb" / "power_logic.spice").write_text(logic_deck(logic_figures))
    names = set(power.COMMON) | {f"count{bit}" for bit in range(12)}
    (tmp_path / "build" / "antalon_logic_cells.spice").write_text(
        "\n".join(f"xflop_{name} clk d r vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" for name in sorted(names)) + "\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "netlist.spice").write_text("* no cells\n")
    env = {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_VDD": "1.8"}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_CANCEL", raising=False)
    checked = []
    monkeypatch.setattr(power, "check_state", lambda phase, found, cancel=False: checked.append((phase, cancel)))
    return run, checked


def test_command_on_stand_in_decks(tmp_path, monkeypatch, capsys):
    run, checked = stand_in_project(tmp_path, monkeypatch, ANALOG_DECK.format(conversion_us=conversion_time(135) * 1e6),
                                    good_logic_figures("charge", cancel=True))
    assert power.main() == 0
    names = ("supply_power_uw", "logic_power_uw", "cancel_power_uw", "cancel_analog_power_uw")
    found = power.figures(capsys.readouterr().out, names, "command")
    # 25 uA analog in the normal mode, 35 uA in cancel mode, and 5 uA of logic in every window
    assert found["supply_power_uw"] == pytest.approx(1.8 * 30.0, rel=1e-6)
    assert found["logic_power_uw"] == pytest.approx(1.8 * 5.0, rel=1e-6)
    assert found["cancel_analog_power_uw"] == pytest.approx(1.8 * 35.0, rel=1e-6)
    assert found["cancel_power_uw"] == pytest.approx(1.8 * 40.0, rel=1e-6)
    assert checked == [(phase, True) for phase in power.PHASES]
    assert ".param cancel=0" in (run / "power_analog.spice").read_text()
    assert ".param cancel=1" in (run / "power_analog_cancel.spice").read_text()
    for phase in power.PHASES:
        assert (run / f"power_logic_{phase}.log").is_file()
        deck = (run / f"power_logic_{phase}.spice").read_text()
        assert f"* {phase.upper()}, CANCEL MODE" in deck and ".param cancel=1" in deck
        assert ".ic v(xcopy.xlogic.xflop_shield_on.a_1108_47#)=1.8" in deck
        assert ".ic v(xcopy.xlogic.xflop_cancel_sync.a_1108_47#)=1.8" in deck


@pytest.mark.parametrize("text", ["1", "0", "on"])
def test_command_fails_when_a_row_sets_the_mode(tmp_path, monkeypatch, capsys, text):
    stand_in_project(tmp_path, monkeypatch, ANALOG_DECK.format(conversion_us=conversion_time(135) * 1e6),
                     good_logic_figures("charge", cancel=True))
    monkeypatch.setenv("SIGNOFF_CANCEL", text)
    assert power.main() != 0
    captured = capsys.readouterr()
    assert "power_uw" not in captured.out and "SIGNOFF_CANCEL" in captured.err


def test_command_fails_on_a_garbled_cancel_figure(tmp_path, monkeypatch, capsys):
    deck = ANALOG_DECK.format(conversion_us=conversion_time(135) * 1e6).replace(
        'echo "count = 135"', 'if v(load) gt 1.5\n  echo "count = 13x5"\nelse\n  echo "count = 135"\nend')
    stand_in_project(tmp_path, monkeypatch, deck, good_logic_figures("charge", cancel=True))
    assert power.main() != 0
    assert "power_analog_cancel: unparsed" in capsys.readouterr().err


def test_windows_run_beside_the_analog_deck(tmp_path, monkeypatch):
    stand_in_project(tmp_path, monkeypatch, ANALOG_DECK.format(conversion_us=conversion_time(135) * 1e6),
                     good_logic_figures("charge"))
    events = []
    real_popen = record.subprocess.Popen

    class Recorded(real_popen):
        def __init__(self, command, **options):
            events.append(("start", command[-1]))
            super().__init__(command, **options)

        def wait(self, timeout=None):
            events.append(("wait", self.args[-1]))
            return super().wait(timeout)

    monkeypatch.setattr(record.subprocess, "Popen", Recorded)
    assert power.main() == 0
    starts = [name for kind, name in events if kind == "start"]
    assert len(starts) == 2 + len(power.PHASES)
    assert events[:len(starts)] == [("start", name) for name in starts]


def test_a_failed_window_ends_the_other_runs(tmp_path, monkeypatch):
    run, _ = stand_in_project(tmp_path, monkeypatch, ANALOG_DECK.format(conversion_us=conversion_time(135) * 1e6),
                              good_logic_figures("charge"))
    (tmp_path / "tb" / "power_logic.spice").write_text(
        "* stand-in logic deck that fails\n.param cancel=0\nx1 a b no_such_cell\n.control\ntran 1n 10n\n.endc\n.end\n")
    started = []
    real_popen = record.subprocess.Popen

    class Recorded(real_popen):
        def __init__(self, command, **options):
            super().__init__(command, **options)
            started.append(self)

    monkeypatch.setattr(record.subprocess, "Popen", Recorded)
    assert power.main() != 0
    assert len(started) == 2 + len(power.PHASES)
    assert all(process.poll() is not None for process in started)


def test_command_fails_on_a_failed_simulation(tmp_path, monkeypatch):
    broken = "* stand-in analog deck that fails\n.param cancel=0\nx1 a b no_such_cell\n.control\ntran 1n 10n\n.endc\n.end\n"
    stand_in_project(tmp_path, monkeypatch, broken, good_logic_figures("charge"))
    assert power.main() != 0


def test_command_fails_on_a_missing_figure(tmp_path, monkeypatch):
    figures = good_logic_figures("charge")
    del figures["logic_current_ua"]
    stand_in_project(tmp_path, monkeypatch, ANALOG_DECK.format(conversion_us=conversion_time(135) * 1e6), figures)
    assert power.main() != 0


def test_command_fails_without_the_logic_netlist(tmp_path, monkeypatch):
    stand_in_project(tmp_path, monkeypatch, ANALOG_DECK.format(conversion_us=conversion_time(135) * 1e6),
                     good_logic_figures("charge"))
    (tmp_path / "build" / "antalon_logic_cells.spice").unlink()
    assert power.main() != 0


def test_deck_inlines_nested_includes_and_drops_netlist_cells(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "tb").mkdir()
    (tmp_path / "spice" / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (tmp_path / "spice" / "top.spice").write_text(".include $ROOT/spice/leaf.spice\n.subckt top a\nx1 a 0 leaf\n.ends top\n")
    (tmp_path / "tb" / "bench.spice").write_text("* bench\n.include $ROOT/spice/top.spice\nv1 model $ROOT/build/m.vvp\n")
    text = record.signoff_deck(tmp_path / "tb" / "bench.spice", tmp_path, "* header\n", ".subckt leaf a b\nr9 a b 2k\n.ends leaf\n")
    lines = text.splitlines()
    assert lines[0] == "* bench"
    assert "$ROOT" not in text
    assert f"v1 model {tmp_path}/build/m.vvp" in lines
    assert ".subckt top a" in lines
    assert "r1 a b 1k" not in lines and "r9 a b 2k" in lines


# JUNCTION AREAS OF THE LOGIC CELLS

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "syn"))
import spice_netlist


def test_cell_devices_get_the_junctions_of_the_macro_devices():
    # w=420000u is 0.42 um at the models' scale, and the macro gives a 0.42 um device these areas
    line = "X3 VGND D a_448_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u"
    assert spice_netlist.with_junctions(line) == line + " ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    assert spice_netlist.with_junctions("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u").endswith(
        "ad=0.29 as=0.29 pd=2.58 ps=2.58")
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.with_junctions("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=150000u")
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.with_junctions("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29")


def test_only_the_used_cells_are_copied_with_junctions():
    library = (".subckt cell_a A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n"
               ".subckt cell_b A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n")
    lines = spice_netlist.cell_definitions(library, {"cell_b"})
    assert lines[0] == ".subckt cell_b A Y VGND VNB VPB VPWR"
    assert lines[1].endswith("ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    assert not any("cell_a" in line for line in lines)
    with pytest.raises(spice_netlist.NetlistError, match="cell_c"):
        spice_netlist.cell_definitions(library, {"cell_c"})


def test_driver_cells_alone(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt cell_a A X VGND VNB VPB VPWR\nX0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n"
                       ".subckt cell_b A X VGND VNB VPB VPWR\nX0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n")
    output = tmp_path / "drivers.spice"
    assert spice_netlist.main(["cells", str(library), str(output), "cell_b"]) == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* written by syn/spice_netlist.py")
    assert ".subckt cell_b A X VGND VNB VPB VPWR" in lines
    assert any(line.endswith("ad=0.1218 as=0.1218 pd=1.42 ps=1.42") for line in lines)
    assert not any("cell_a" in line for line in lines)
    assert spice_netlist.main(["cells", str(library), str(tmp_path / "none.spice"), "cell_c"]) == 1
    assert spice_netlist.main(["cells", str(tmp_path / "missing.spice"), str(tmp_path / "none.spice"), "cell_b"]) == 1
    assert not (tmp_path / "none.spice").exists()
