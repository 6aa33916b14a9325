import argparse
import csv
import shlex
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from antalon.waveform import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "plots"
SIZE = (6.4, 4.0)
DPI = 90

# RUNS
# Each plot's data come from one signoff sim call, schematic unless a cell has a layout key (then
# its extracted netlist). The model's curves come from the committed model records.
SIMULATIONS = {
    "conv22": ["signoff/antalon.toml", "model", "--corner", "tt"],
    "loop": ["signoff/antalon.toml", "stability", "--corner", "tt", "--samples", "0",
             "--at", "csense=5e-12,225e-12"],
    "isrc": ["signoff/antalon.toml", "isrc", "--corner", "tt", "--samples", "0"],
}
TRANSFER = ROOT / "doc" / "runs" / "model-transfer.csv"


class PlotError(RuntimeError):
    pass


def simulate(name):
    folder = RUNS / name
    command = ["signoff", "sim", *SIMULATIONS[name], "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"{shlex.join(command)} failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return folder / "spec"


def one_file(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise PlotError(f"{len(found)} files match {pattern} under {folder}, expected one")
    return found[0]


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def source(name):
    return f"signoff sim {' '.join(SIMULATIONS[name])}"


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


# ONE CONVERSION
def plot_conversion(folder, out):
    wave = read_wrdata(one_file(folder, "model/tt/conversion.txt"))
    time = wave["time"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(SIZE[0], 5.0))
    axes[0].plot(time, wave["sense"], color="tab:blue")
    axes[0].set_ylabel("SENSE (V)")
    axes[1].plot(time, wave["otaout"], color="tab:orange")
    axes[1].set_ylabel("OTA output (V)")
    axes[2].plot(time, wave["trip"], color="tab:green", label="TRIP")
    axes[2].plot(time, wave["chg"], color="0.6", linewidth=0.8, label="charge")
    axes[2].set_ylabel("(V)")
    axes[2].legend(loc="upper left", fontsize=8)
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title("22 pF sensor with 5 pF pin, low range, SENSE from VTH, tt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, f"{source('conv22')}, its transistor conversion, extracted core, output stage schematic")
    save(figure, out / "conversion_22pf.png")


# FOLLOWER LOOP
def plot_loop(folder, out):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for capacitance, label in (("5e-12", "5 pF"), ("2.25e-10", "225 pF")):
        loop = read_wrdata(one_file(folder, f"stability/tt_csense_{capacitance}/loop.txt"))
        gain.semilogx(loop["frequency"], loop["loop_db"], label=label)
        phase.semilogx(loop["frequency"], loop["loop_phase"], label=label)
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-120, color="tab:red", linewidth=0.8, linestyle="--", label="60 deg margin")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8)
    phase.legend(fontsize=8)
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    gain.set_title("Auto-zero follower, low range, tt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, f"{source('loop')}, extracted core")
    save(figure, out / "follower_loop.png")


# CHARGE CURRENT
def plot_current(folder, out):
    low = read_wrdata(one_file(folder, "isrc/tt/isrc_low.txt"))
    high = read_wrdata(one_file(folder, "isrc/tt/isrc_high.txt"))
    figure, axis = plt.subplots(figsize=SIZE)
    for wave, label, scale in ((low, "low range x 8", 8.0), (high, "high range", 1.0)):
        axis.plot(wave["v-sweep"], np.abs(wave["i(vsense)"]) * scale * 1e6, marker="o", label=label)
    axis.set_xlabel("SENSE (V)")
    axis.set_ylabel("charge current (uA)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title("Charge current against the SENSE voltage, tt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, f"{source('isrc')}, extracted core")
    save(figure, out / "charge_current.png")


# MODEL CURVES
def read_transfer(path=TRANSFER):
    if not path.is_file():
        raise PlotError(f"no {path}; make model-transfer writes it")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.DictReader(rows))
    needed = {"range", "capacitance_pf", "count", "ratio_error_pct"}
    if not table or not needed <= set(table[0]):
        raise PlotError(f"{path} lacks the columns {', '.join(sorted(needed))}")
    try:
        return [{**row, **{key: float(row[key]) for key in needed - {"range"}}} for row in table]
    except ValueError as error:
        raise PlotError(f"{path}: unparsed value ({error})") from None


def plot_transfer(out):
    table = read_transfer()
    figure, (counts, errors) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 5.0))
    for name, span, colour in (("low", (10, 250), "tab:blue"), ("high", (95, 3995), "tab:orange")):
        rows = [row for row in table if row["range"] == name and row["capacitance_pf"] > 0
                and row.get("overflow", "0") == "0"]
        if not rows:
            raise PlotError(f"{TRANSFER.relative_to(ROOT)} has no {name}-range rows")
        capacitance = [row["capacitance_pf"] for row in rows]
        counts.loglog(capacitance, [row["count"] for row in rows], color=colour, label=f"{name} range")
        errors.semilogx(capacitance, [row["ratio_error_pct"] for row in rows], color=colour,
                        label=f"{name} range")
        errors.axvspan(*span, color=colour, alpha=0.08)
    counts.set_ylabel("COUNT")
    errors.set_ylabel("ratio error (%)")
    errors.set_xlabel("sensor capacitance, pin excluded (pF)")
    for axis in (counts, errors):
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8)
    counts.set_title("Transfer curve and ratio error, empty pin subtracted, tt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, f"model, parameters from the extracted core at tt, {TRANSFER.relative_to(ROOT)}; "
                    "shaded: accurate spans")
    save(figure, out / "transfer.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots")
    parser.add_argument("out", nargs="?", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_transfer(out)
        plot_conversion(simulate("conv22"), out)
        plot_loop(simulate("loop"), out)
        plot_current(simulate("isrc"), out)
    except (PlotError, MeasureError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
