import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from antalon import trip_table

RTL = ["rtl/antalon_counter.sv", "rtl/antalon_seq.sv", "rtl/antalon_logic.sv"]
FRONT_END = "tb/logic/antalon_front_end.sv"
BENCH = "tb/logic/antalon_logic_bench.sv"
RESET_TEST = "tb/logic/antalon_logic_reset.sv"
WALL_LIMIT = 600   # seconds a compile or run, far above the second that each takes here
OUTPUT_BITS = 23   # pre fb fbl ref chg chgh cmp arm shield_on count[11:0] done ovf


class LogicBenchError(RuntimeError):
    pass


def figure(text, name, source):
    """The one integer that a run printed as NAME = N."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicBenchError(f"{source}: no {name} line")
    if len(lines) > 1:
        raise LogicBenchError(f"{source}: {len(lines)} {name} lines")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if not match:
        raise LogicBenchError(f"{source}: unparsed line {lines[0].strip()!r}")
    return int(match.group(1))


def check_finished(text, source):
    """A run that hit its own time limit printed time-out."""
    for line in text.splitlines():
        if line.strip().lower().startswith("time-out"):
            raise LogicBenchError(f"{source}: {line.strip()}")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} is not on PATH")
    return path


def run(command, source, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=WALL_LIMIT)
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{source}: no end after {WALL_LIMIT} s") from None
    if result.returncode != 0:
        raise LogicBenchError(f"{source}: exited with {result.returncode}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def simulate(root, folder, top, sources, plusargs=()):
    """Compile one testbench with Icarus and run it, keeping its log in the run folder."""
    binary = folder / f"{top}.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(binary),
         *(str(root / source) for source in sources)], f"iverilog {top}", root)
    text = run([tool("vvp"), "-n", str(binary), *plusargs], f"vvp {top}", folder)
    (folder / f"{top}.log").write_text(text)
    return text


def bench(root, folder):
    """failures and unknown_outputs from the self-checking bench and the reset test."""
    table = folder / "trip_table.txt"
    sensors = len(trip_table.write(table))

    text = simulate(root, folder, "antalon_logic_bench", [FRONT_END, BENCH, *RTL], [f"+table={table}"])
    check_finished(text, "antalon_logic_bench")
    if figure(text, "sensors", "antalon_logic_bench") != sensors:
        raise LogicBenchError(f"antalon_logic_bench: read {figure(text, 'sensors', 'antalon_logic_bench')} "
                              f"sensors of the {sensors} in {table}")
    failures = figure(text, "failures", "antalon_logic_bench")
    misses = [line for line in text.splitlines() if line.startswith("FAIL")]

    text = simulate(root, folder, "antalon_logic_reset", [FRONT_END, RESET_TEST, *RTL])
    check_finished(text, "antalon_logic_reset")
    before = figure(text, "unknown_before_reset", "antalon_logic_reset")
    if before != OUTPUT_BITS:
        raise LogicBenchError(f"antalon_logic_reset: {before} of {OUTPUT_BITS} output bits unknown before the reset, "
                              "so the test did not start from unknown flops")
    if figure(text, "samples", "antalon_logic_reset") == 0:
        raise LogicBenchError("antalon_logic_reset: no sample taken")
    unknown = figure(text, "unknown_outputs", "antalon_logic_reset")
    return failures, unknown, misses


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        print("logic_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        folder.mkdir(parents=True, exist_ok=True)
        failures, unknown, misses = bench(Path.cwd(), folder)
    except (LogicBenchError, OSError, ValueError, ImportError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for line in misses:
        print(f"logic_bench: {line}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
