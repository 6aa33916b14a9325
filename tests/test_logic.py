import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("antalon_counter.sv", "antalon_seq.sv", "antalon_logic.sv")]
CELL_LIMIT = 150


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run_bench(tmp_path, sources, defines=()):
    binary = tmp_path / "antalon_logic_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wno-timescale", *defines, "-s", "antalon_logic_tb", "-o", str(binary),
                    str(ROOT / "tests" / "logic" / "antalon_logic_tb.sv"), *map(str, sources)], check=True)
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, check=True)
    counts = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(counts) == 1, result.stdout
    return int(counts[0]), result.stdout


def synthesise(folder):
    subprocess.run([tool("yosys"), "-q", "-c", str(ROOT / "syn" / "antalon_logic.tcl")], check=True,
                   env={**os.environ, "BUILD": str(folder), "TMPDIR": "/tmp"})


def test_directed_bench(tmp_path):
    failures, log = run_bench(tmp_path, RTL)
    assert failures == 0, log


def test_synthesised_cell_count(tmp_path):
    synthesise(tmp_path)
    report = (tmp_path / "antalon_logic_stat.txt").read_text()
    match = re.search(r"^\s*(\d+)\s+\S+\s+cells$", report, re.MULTILINE)
    assert match, report
    assert int(match.group(1)) <= CELL_LIMIT


def test_synthesised_netlist_passes_the_bench(tmp_path):
    synthesise(tmp_path)
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [tmp_path / "antalon_logic_syn.v", models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    failures, log = run_bench(tmp_path, sources, ("-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"))
    assert failures == 0, log


# COSIMULATION WRAPPER
# Low range 10.3, 10.7 and 11.1 periods, high range 30.4 periods, then CANCEL high: the low range at
# 20.3 periods with the long precharge, and a latch set as it is armed with the low range's own
# (range, CANCEL, trip in periods, COUNT, OVF)
COSIM_PLAN = [(False, 0, 10.3, 10, 0), (False, 0, 10.7, 10, 0), (False, 0, 11.1, 11, 0), (True, 0, 30.4, 30, 0),
              (False, 1, 20.3, 20, 0), (False, 1, None, 4095, 1)]
PERIOD = 250e-9


def cosim_deck(model):
    """A deck around antalon_logic_cosim with a PWL latch output, and the edge times it must show."""
    from antalon.kit import header

    time = 2.06e-6
    start, selected, cancel, trip = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
    expected = []
    for high, mode, delay, count, overflow in COSIM_PLAN:
        long_precharge = high or 1.8 * mode != cancel[-1][1]
        precharge, autozero = (192 if long_precharge else 16), (512 if high else 64)
        selected += [(time - 0.5e-6, selected[-1][1]), (time - 0.498e-6, 1.8 if high else 0)]
        cancel += [(time - 0.5e-6, cancel[-1][1]), (time - 0.498e-6, 1.8 * mode)]
        start += [(time, 0), (time + 2e-9, 1.8), (time + 1e-6, 1.8), (time + 1.002e-6, 0)]
        pre_rise = (int(time / PERIOD) + 3) * PERIOD
        fb_rise = pre_rise + (precharge + 1) * PERIOD
        charge = fb_rise + (autozero + 0.5) * PERIOD
        if delay is None:
            trip_at, done = charge + PERIOD + 5e-9, charge + 3.5 * PERIOD
        else:
            trip_at, done = charge + delay * PERIOD, charge + (count + 2.5) * PERIOD
        trip += [(trip_at, 0), (trip_at + 1e-9, 1.8), (done + 20e-9, 1.8), (done + 22e-9, 0)]
        expected.append(dict(high=high, cancel=mode, pre=(pre_rise, precharge), fb=(fb_rise, autozero), charge=charge,
                             done=done, count=count, overflow=overflow))
        time = (int((done + 3e-6) / PERIOD) + 1) * PERIOD + 60e-9

    def pwl(points):
        return " ".join(f"{t:.6e} {v:g}" for t, v in points)

    drivers = ROOT / "build" / "antalon_logic_drivers.spice"
    if not drivers.is_file():
        pytest.fail(f"no {drivers}; build it with make drivers")
    cells = (ROOT / "spice" / "antalon_logic_cosim.spice").read_text()
    cells = cells.replace("$ROOT/build/antalon_logic_cosim.vvp", str(model)).replace("$ROOT", str(ROOT))
    counts = " + ".join(f"{1 << bit}*v(count{bit})" for bit in range(12))
    deck = f"""* cosim phase table
{header("tt")}
{cells}
.include {ROOT / "tb" / "clock.spice"}
vvdd vdd 0 {{vdd}}
xlogic clk rst_n start range cancel trip pre fb fbl ref chg chgh cmp arm shield_on
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 done ovf vdd 0 antalon_logic_cosim
vstart start_source 0 pwl({pwl(start)})
vrange range_source 0 pwl({pwl(selected)})
vcancel cancel_source 0 pwl({pwl(cancel)})
vtrip trip_source 0 pwl({pwl(trip)})
rtrip trip_source trip 100
.control
set num_threads=1
tran 1n {time:.6e} 0 10n
let count = ({counts}) / 1.8
set wr_singlescale
set wr_vecnames
wrdata cosim.txt v(clk) v(pre) v(fb) v(fbl) v(ref) v(chg) v(chgh) v(cmp) v(arm) v(shield_on) v(done) v(ovf) count
.endc
.end
"""
    return deck, expected


def test_cosim_wrapper_shows_the_phase_table(tmp_path):
    import numpy as np
    sys.path.insert(0, str(ROOT / "python"))
    from antalon.waveform import crossings, read_wrdata, value_at

    model = tmp_path / "antalon_logic_cosim.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wno-timescale", "-s", "antalon_logic_cosim", "-o", str(model),
                    str(ROOT / "rtl" / "antalon_logic_cosim.sv"), *map(str, RTL)], check=True)
    deck, expected = cosim_deck(model)
    (tmp_path / "cosim.spice").write_text(deck)
    result = subprocess.run([tool("ngspice"), "-b", "cosim.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    wave = read_wrdata(tmp_path / "cosim.txt")
    time = wave["time"]
    edges = {name: (crossings(time, wave[name], 0.9, "rise"), crossings(time, wave[name], 0.9, "fall"))
             for name in ("pre", "fb", "fbl", "ref", "chg", "chgh", "cmp", "arm", "shield_on", "done")}
    clock_falls = crossings(time, wave["clk"], 0.9, "fall")
    tolerance = 5e-9

    assert len(edges["fbl"][0]) == sum(one["high"] for one in expected)
    # SHIELD_ON rises once, between conversions, before the first conversion in cancel mode
    first_cancel = next(index for index, one in enumerate(expected) if one["cancel"])
    assert len(edges["shield_on"][0]) == 1 and not len(edges["shield_on"][1])
    assert edges["done"][0][first_cancel - 1] < edges["shield_on"][0][0] < edges["pre"][0][first_cancel]
    for name in ("ref", "cmp"):
        assert np.allclose(edges[name][0], edges["chg"][0], atol=tolerance)
    for index, one in enumerate(expected):
        pre_rise, pre_fall = edges["pre"][0][index], edges["pre"][1][index]
        fb_rise, fb_fall = edges["fb"][0][index], edges["fb"][1][index]
        charge = edges["chg"][0][index]
        assert pre_rise == pytest.approx(one["pre"][0], abs=tolerance)
        assert pre_fall - pre_rise == pytest.approx(one["pre"][1] * PERIOD, abs=tolerance)
        assert fb_rise - pre_fall == pytest.approx(PERIOD, abs=tolerance)
        assert fb_fall - fb_rise == pytest.approx(one["fb"][1] * PERIOD, abs=tolerance)
        # the charge starts on the falling clock edge half a period after FB opens
        assert charge - fb_fall == pytest.approx(PERIOD / 2, abs=tolerance)
        assert np.min(np.abs(clock_falls - charge)) < tolerance
        assert edges["arm"][0][index] - charge == pytest.approx(PERIOD, abs=tolerance)
        if one["high"]:
            high = sum(e["high"] for e in expected[:index])
            assert edges["fbl"][0][high] == pytest.approx(fb_rise, abs=tolerance)
            assert fb_fall - edges["fbl"][1][high] == pytest.approx(PERIOD, abs=tolerance)
            assert np.min(np.abs(edges["chgh"][0] - charge)) < tolerance
        done = edges["done"][0][index]
        assert done == pytest.approx(one["done"], abs=tolerance)
        assert edges["chg"][1][index] == pytest.approx(done, abs=tolerance)
        assert edges["arm"][1][index] == pytest.approx(done, abs=tolerance)
        assert value_at(time, wave["count"], done + 20e-9) == pytest.approx(one["count"], abs=0.01)
        assert (value_at(time, wave["shield_on"], charge) > 0.9) == bool(one["cancel"])
        assert (value_at(time, wave["ovf"], done + 20e-9) > 0.9) == bool(one["overflow"])
