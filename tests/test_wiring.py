from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK_BENCHES = {
    "tb/isrc.spice": {},
    "tb/offset.spice": {},
    "tb/stability.spice": {("xota", 1): "inn"},  # loop break at the OTA's inverting input
    "tb/shield.spice": {("xshield", 1): "fbk"},  # loop break at the guard buffer's feedback input
    "tb/model/comparator.spice": {},
    "tb/model/charge.spice": {},
    "tb/model/switches.spice": {},
}


def statements(text):
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def afe_instances(text):
    inside, found = False, {}
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == "antalon_afe":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            found[keyword] = (words[-1], words[1:-1])
    if not found:
        raise ValueError("no antalon_afe instances found")
    return found


def bench_instances(text, names):
    found = {}
    for words in statements(text):
        if words[0].lower() in names:
            if words[0].lower() in found:
                raise ValueError(f"{words[0]} appears twice")
            found[words[0].lower()] = (words[-1], words[1:-1])
    return found


def differences(afe, bench, allowed):
    problems = []
    for name, (cell, nodes) in afe.items():
        if name not in bench:
            problems.append(f"{name} missing")
            continue
        bench_cell, bench_nodes = bench[name]
        if bench_cell != cell or len(bench_nodes) != len(nodes):
            problems.append(f"{name} is {bench_cell} with {len(bench_nodes)} nodes")
            continue
        for index, (want, got) in enumerate(zip(nodes, bench_nodes)):
            if got != allowed.get((name, index), want):
                problems.append(f"{name} node {index + 1} is {got}, antalon_afe has {want}")
    return problems


def afe():
    return afe_instances((ROOT / "spice/antalon_afe.spice").read_text())


@pytest.mark.parametrize("bench", sorted(BLOCK_BENCHES))
def test_block_bench_wires_the_leaves_as_the_front_end(bench):
    reference = afe()
    wiring = bench_instances((ROOT / bench).read_text(), reference)
    assert differences(reference, wiring, BLOCK_BENCHES[bench]) == []


def test_a_swapped_node_is_found():
    reference = afe()
    cell, nodes = reference["xsw"]
    swapped = {**reference, "xsw": (cell, [nodes[1], nodes[0], *nodes[2:]])}
    assert len(differences(reference, swapped, {})) == 2
    broken = {**reference, "xota": (reference["xota"][0], ["otainp", "inn", *reference["xota"][1][2:]])}
    assert differences(reference, broken, {}) != []
    assert differences(reference, broken, BLOCK_BENCHES["tb/stability.spice"]) == []
    del broken["xisrc"]
    assert differences(reference, broken, {}) == ["xisrc missing", "xota node 2 is inn, antalon_afe has sense"]


def test_the_guard_buffer_break_and_a_missing_buffer_are_found():
    reference = afe()
    cell, nodes = reference["xshield"]
    opened = {**reference, "xshield": (cell, [nodes[0], "fbk", *nodes[2:]])}
    assert differences(reference, opened, BLOCK_BENCHES["tb/shield.spice"]) == []
    assert differences(reference, opened, {}) == ["xshield node 2 is fbk, antalon_afe has shield"]
    assert differences(reference, opened, BLOCK_BENCHES["tb/isrc.spice"]) != []
    unloaded = {name: wiring for name, wiring in reference.items() if name != "xshield"}
    assert differences(reference, unloaded, {}) == ["xshield missing"]


def test_continuation_lines_and_comments_are_read():
    text = "* title\nxa a b\n+ c cell ; note\n* xb d e cell\n"
    assert bench_instances(text, {"xa": None, "xb": None}) == {"xa": ("cell", ["a", "b", "c"])}
