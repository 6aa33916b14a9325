import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from antalon.kit import header

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
NAMED_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
# ngspice can report these and still exit 0, the last two when d_cosim lost its model
FAILURE = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|singular matrix|no such vector|"
                     r"unable to open|mismatched xspice", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def inline(path, root=ROOT, skip=()):
    """The file's lines with $ROOT filled in, and its .include lines of project files replaced by their text.

    ngspice reads an included file as it stands, so a $ROOT inside one (the cosim model's path) would
    reach it unfilled. Includes of spice/NAME.spice for a NAME in skip are dropped, because the caller
    supplies those cells itself.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            relative = words[1][len("$ROOT/"):]
            if relative.startswith("spice/") and Path(relative).stem in skip:
                continue
            lines += inline(Path(root) / relative, root, skip)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def log_failures(text):
    """Lines of an ngspice log that show a failed run."""
    return [line for line in text.splitlines() if FAILURE.search(line)]


def figures(text, names, source):
    """The named figures of an ngspice log, each present once as a finite number.

    A name ending in an underscore takes every figure that starts with it, and none need be present.
    """
    found = {}
    for line in text.splitlines():
        match = NAMED_FIGURE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in names and not any(name.startswith(prefix) for prefix in names if prefix.endswith("_")):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"{source}: unparsed figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{source}: {name} is not a number")
        if name in found and found[name] != value:
            raise RunError(f"{source}: {name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if not name.endswith("_") and name not in found]
    if missing:
        raise RunError(f"{source}: missing {', '.join(missing)}")
    return found


def signoff_deck(path, root, header, netlist_text=""):
    """Header, netlist and deck with its includes inlined; the deck's own copies of netlist cells are dropped."""
    cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE))
    title, *body = inline(path, root, cells)
    return "\n".join([title, header.rstrip(), netlist_text.rstrip(), *body]) + "\n"


def run_decks(decks, folder, cores=None):
    """Each deck text its own ngspice run in folder, at most cores at once (all if None), in the order
    given. Returns each run's log, and fails on the first run that exits badly or logs a failure."""
    folder = Path(folder)
    waiting = list(decks.items())
    limit = cores or len(waiting)
    running, texts = [], {}
    try:
        while waiting or running:
            while waiting and len(running) < limit:
                name, text = waiting.pop(0)
                (folder / f"{name}.spice").write_text(text)
                log = open(folder / f"{name}.log", "w")
                process = subprocess.Popen(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
                running.append((name, log, process))
            time.sleep(0.2)
            for job in list(running):
                name, log, process = job
                if process.poll() is None:
                    continue
                running.remove(job)
                log.close()
                text = (folder / f"{name}.log").read_text(errors="replace")
                if process.returncode != 0:
                    raise RunError(f"{name}: ngspice exited with {process.returncode}")
                failed = log_failures(text)
                if failed:
                    raise RunError(f"{name}: ngspice reported {failed[0].strip()!r}")
                texts[name] = text
    finally:
        for name, log, process in running:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return texts


def compose(deck, corner, mismatch=False, seed=None):
    """A plain ngspice deck: the title, the corner's models, then the deck, which includes its own cells."""
    lines = inline(deck)
    if not lines or not lines[0].startswith("*"):
        raise RunError(f"{deck} has no title line")
    parts = [lines[0], header(corner, mismatch).rstrip()]
    if seed is not None:
        parts.append(f".option seed={seed}")
    return "\n".join(parts + lines[1:]) + "\n"


def run(deck, corner, folder, mismatch=False, seed=None, timeout=7200):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(deck).name
    path.write_text(compose(deck, corner, mismatch, seed))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck} at {corner} ran past {timeout} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = log_failures(result.stdout + result.stderr)
    if result.returncode != 0 or failed:
        raise RunError(f"{deck} at {corner} failed: {failed[:3] or result.returncode}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RunError(f"{deck} at {corner} printed no figures")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a recorded deck at one corner and keep its figures")
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("output")
    parser.add_argument("--target", required=True, help="the make target that regenerates the record")
    args = parser.parse_args(argv)
    name = Path(args.deck).stem
    try:
        figures = run(args.deck, args.corner, ROOT / "build" / "runs" / f"{name}-{args.corner}")
    except RunError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    lines = [f"# generated by make {args.target}: {args.deck} at {args.corner}, schematic"]
    lines += [f"{key} = {value:.6g}" for key, value in figures.items()]
    Path(args.output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
