import argparse
import json
import re
import sys
from pathlib import Path

TOP = "antalon_logic"
SUBCKT = "antalon_logic_cells"
PORT_NAMES = {"ref_high": "ref"}
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}

# Constant inputs go straight to a rail. The kit's tie cell is built on a poly resistor that its
# ngspice models lack, and it draws no current.
CONSTANTS = {"1": "vdd", "0": "vss"}

# Estimated wire load of every net of the unplaced block, in fF
WIRE_BASE = 2.0
WIRE_PER_SINK = 1.0

# The kit's cell netlists carry no junction areas. Every source and drain is given a diffusion
# 0.29 um long beside its contact across the device's width, as the macro's own devices are.
# Diffusion shared inside a stack is counted on both devices, so the estimate errs high.
DIFFUSION = 0.29
SCALE_SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


class NetlistError(RuntimeError):
    pass


def cell_pins(library_text):
    """Pin order of every .subckt in the kit's cell library."""
    pins = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", library_text, re.MULTILINE | re.IGNORECASE):
        pins[match.group(1)] = [word for word in match.group(2).split() if "=" not in word]
    return pins


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([mun]?)", text.lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE_SUFFIXES[match.group(2)]


def with_junctions(line):
    """A device line of a kit cell with ad, as, pd and ps from its width."""
    words = line.split()
    options = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if len(words) < 6 or not words[5].startswith("sky130_fd_pr__") or "w" not in options:
        raise NetlistError(f"not a device line of the kit: {line.strip()!r}")
    if any(key in options for key in ("ad", "as", "pd", "ps")):
        raise NetlistError(f"the kit's cell already gives junction areas: {line.strip()!r}")
    # The models run at scale 1u, so the kit's w=420000u is 0.42 um and is written back in um
    width = number(options["w"])
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return f"{line.rstrip()} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def cell_definitions(library_text, kinds):
    """The kit's .subckt blocks of the given cells, with junction areas on every device."""
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends[^\n]*$", library_text,
                             re.MULTILINE | re.IGNORECASE | re.DOTALL):
        if match.group(1) in kinds:
            blocks[match.group(1)] = match.group(0)
    lines = []
    for kind in sorted(kinds):
        if kind not in blocks:
            raise NetlistError(f"cell {kind} has no .subckt block in the library")
        for line in blocks[kind].splitlines():
            lines.append(with_junctions(line) if line[:1].lower() == "x" else line)
        lines.append("")
    return lines


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_bits(module):
    """SPICE pin names of the module's ports, bit by bit, in port order."""
    ports = []
    for name, port in module["ports"].items():
        base = PORT_NAMES.get(name, name)
        bits = port["bits"]
        if len(bits) == 1:
            ports.append((base, bits[0], port["direction"]))
        else:
            offset = port.get("offset", 0)
            for index, bit in enumerate(bits):
                ports.append((f"{base}{index + offset}", bit, port["direction"]))
    return ports


def net_names(module, ports):
    names = {}
    for name, bit, _ in ports:
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} share one net")
        names[bit] = name
    taken = set(names.values())
    # Named nets first and top-level names ahead of ports of submodules, so that a register keeps its RTL name
    for name, net in sorted(module["netnames"].items(), key=lambda item: (bool(item[1].get("hide_name")), item[0].count("."), item[0])):
        for index, bit in enumerate(net["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            if net.get("hide_name"):
                label = f"n{bit}"
            else:
                label = spice_name(name if len(net["bits"]) == 1 else f"{name}_{index}")
            if label in taken:
                label = f"{label}_{bit}"
            names[bit] = label
            taken.add(label)
    return names


def instance_name(kind, cell, names, index):
    """Flops are named after the net on Q, so that a bench can reach their storage nodes."""
    if kind.startswith("sky130_fd_sc_hd__df") and "Q" in cell["connections"]:
        (bit,) = cell["connections"]["Q"]
        return f"xflop_{names[bit]}"
    return f"x{index}"


def convert(design, library_path):
    library_text = Path(library_path).read_text()
    pins = cell_pins(library_text)
    if TOP not in design["modules"]:
        raise NetlistError(f"no module {TOP} in the synthesised netlist")
    module = design["modules"][TOP]
    ports = port_bits(module)
    names = net_names(module, ports)

    kinds = {cell["type"] for cell in module["cells"].values()}
    unknown = sorted(kinds - set(pins))
    if unknown:
        raise NetlistError(f"cell {unknown[0]} is not in {library_path}")
    lines = [f"* {SUBCKT}: written by syn/spice_netlist.py from the Yosys netlist of {TOP} and the kit's",
             f"* cells in {Path(library_path).resolve()}, with estimated junction areas", ""]
    lines += cell_definitions(library_text, kinds)
    header = " ".join(name for name, _, _ in ports)
    lines.append(f".subckt {SUBCKT} {header} vdd vss")
    sinks = {}
    for index, (name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"cell {kind} is not in {library_path}")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in cell["connections"]:
                raise NetlistError(f"{kind} pin {pin} is not connected")
            (bit,) = cell["connections"][pin]
            if isinstance(bit, str):
                if bit not in CONSTANTS:
                    raise NetlistError(f"{kind} pin {pin} is driven by {bit!r}")
                nodes.append(CONSTANTS[bit])
                continue
            nodes.append(names[bit])
            sinks.setdefault(names[bit], 0)
            if cell.get("port_directions", {}).get(pin) == "input":
                sinks[names[bit]] = sinks.get(names[bit], 0) + 1
        lines.append(f"{instance_name(kind, cell, names, index)} {' '.join(nodes)} {kind}")
    lines.append("* WIRE ESTIMATES")
    for net in sorted(sinks):
        load = WIRE_BASE + WIRE_PER_SINK * sinks[net]
        lines.append(f"cw_{net} {net} vss {load:g}f")
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n", len(module["cells"])


def cells_only(library_path, kinds):
    """The kit's .subckt blocks of the named cells alone, with junction areas, for a deck to instantiate."""
    if not kinds:
        raise NetlistError("no cell named")
    lines = [f"* written by syn/spice_netlist.py from the kit's cells in {Path(library_path).resolve()},",
             "* with estimated junction areas", ""]
    lines += cell_definitions(Path(library_path).read_text(), set(kinds))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE netlists of sky130_fd_sc_hd cells with junction areas")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="the logic's cells from a Yosys JSON netlist")
    netlist.add_argument("json")
    netlist.add_argument("library", help="the kit's sky130_fd_sc_hd.spice")
    netlist.add_argument("output")
    cells = commands.add_parser("cells", help="some of the kit's cells as they are, for a deck")
    cells.add_argument("library", help="the kit's sky130_fd_sc_hd.spice")
    cells.add_argument("output")
    cells.add_argument("names", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            text, count = convert(json.loads(Path(args.json).read_text()), args.library)
        else:
            text, count = cells_only(args.library, args.names), len(set(args.names))
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"spice_netlist: {count} cells in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
