import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = "antalon_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
TIMEOUT_S = 900
METRIC_TOLERANCE_NS = 0.01   # the corner report prints two decimals, the metrics four
TOOLS = ("make", "yosys", "openroad", "klayout")

SECTION = re.compile(r"^corner (\S+) report_checks -path_delay (max|min)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (.+)$")
ENDPOINT = re.compile(r"^\S+(?: \([^)]*\))?\s+-?\d+\.\d+\s+-?\d+\.\d+\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
TABLE = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+|=+)$")
DRC_FIELD = re.compile(r"^(violation type:|srcs:|bbox = )")


class FlowError(RuntimeError):
    pass


# ROUTE VIOLATIONS

def drc_count(text, source="5_route_drc.rpt"):
    """Violations listed by the detailed router; an empty report means none."""
    count = 0
    for line in text.splitlines():
        entry = line.strip()
        if not entry:
            continue
        if not DRC_FIELD.match(entry):
            raise FlowError(f"{source}: unparsed line {entry!r}")
        if entry.startswith("violation type:"):
            count += 1
    return count


def metric(text, key, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {key} is {value!r}, not a number")
    return value


def route_violations(report_text, metrics_text):
    """The router's own count, which must agree with the entries of its report."""
    listed = drc_count(report_text)
    counted = metric(metrics_text, "detailedroute__route__drc_errors", "5_2_route.json")
    if counted != int(counted) or counted != listed:
        raise FlowError(f"the route metrics give {counted} violations and the DRC report lists {listed}")
    return listed


# SLACK

def corner_slacks(text, source="6_finish_corners.rpt"):
    """Worst slack of every path group, by corner and by max (setup) or min (hold)."""
    slacks = {}
    section = group = None
    for line in text.splitlines():
        entry = line.strip()
        if not entry or TABLE.match(entry):
            continue
        match = SECTION.match(entry)
        if match:
            section = (match.group(1), match.group(2))
            if section in slacks:
                raise FlowError(f"{source}: corner {section[0]} {section[1]} appears twice")
            slacks[section] = []
            group = None
            continue
        match = GROUP.match(entry)
        if match and section:
            if (match.group(1) == "max_delay/setup") != (section[1] == "max"):
                raise FlowError(f"{source}: {match.group(1)} under the {section[1]} report of {section[0]}")
            group = match.group(2)
            continue
        match = ENDPOINT.match(entry)
        if match and group:
            slacks[section].append(float(match.group(1)))
            group = None
            continue
        raise FlowError(f"{source}: unparsed line {entry!r}")
    return slacks


def worst_slack(slacks, delay, corners=CORNERS):
    found = []
    for corner in corners:
        values = slacks.get((corner, delay))
        if not values:
            raise FlowError(f"no {delay} paths reported at the {corner} corner")
        found.extend(values)
    return min(found)


def checked_slack(slacks, delay, metrics_text):
    """Worst over both corners, held against the flow's own metric of the routed design."""
    worst = worst_slack(slacks, delay)
    kind = "setup" if delay == "max" else "hold"
    flow_worst = metric(metrics_text, f"finish__timing__{kind}__ws", "6_report.json")
    if abs(flow_worst - worst) > METRIC_TOLERANCE_NS:
        raise FlowError(f"{kind} slack: the corner report gives {worst} ns and the flow's metric {flow_worst} ns")
    return worst


# RUN

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def run(root, work):
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        raise FlowError(f"not on PATH: {', '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to the flow's folder")
    work.parent.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run([str(root / "flow" / "run.sh"), str(work)], cwd=root, timeout=TIMEOUT_S,
                                stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow ran over {TIMEOUT_S} s (log in {work / 'flow.log'})") from None
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode} (log in {work / 'flow.log'})")


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.json"))
    slacks = corner_slacks(read(reports / "6_finish_corners.rpt"))
    final = read(logs / "6_report.json")
    return violations, checked_slack(slacks, "max", final), checked_slack(slacks, "min", final)


def main():
    root = Path.cwd()
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base).resolve() / "orfs" if base else root / "build" / "flow"
    try:
        run(root, work)
        violations, setup, hold = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
