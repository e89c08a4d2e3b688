"""Yosys JSON gate netlist to a SPICE subcircuit of kit standard cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

from bourdac import wireload

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
RESERVED = {"vdd", "vss", "0", "gnd"}
LINE_LENGTH = 100


class NetlistError(Exception):
    pass


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell netlist cannot be found (or give --cells)")
    return Path(root, KIT_CELLS)


def cell_ports(path):
    """{cell name: [ports in the order of its .subckt line]}"""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read the cell netlist {path}: {error.strerror}") from None
    text = re.sub(r"\n[ \t]*\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def top_module(design):
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("no modules: this is not a Yosys JSON netlist")
    marked = [name for name, module in modules.items() if _flag(module.get("attributes", {}).get("top"))]
    if len(marked) == 1:
        return marked[0], modules[marked[0]]
    plain = [name for name, module in modules.items()
             if not _flag(module.get("attributes", {}).get("blackbox")) and module.get("cells") is not None]
    if len(plain) != 1:
        raise NetlistError(f"cannot tell the top module among {', '.join(sorted(plain or modules))}")
    return plain[0], modules[plain[0]]


def _flag(value):
    if isinstance(value, str):
        return value.strip("0") != "" and set(value) <= set("01")
    return bool(value)


def _word(text):
    word = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return word if word and not word[0].isdigit() else "n" + word


def _indices(entry, width):
    offset = int(entry.get("offset", 0))
    if entry.get("upto"):
        return [offset + width - 1 - position for position in range(width)]
    return [offset + position for position in range(width)]


def pins(module, renames):
    """[(pin, bit)] in port declaration order, each bus LSB first (code[3] is CODE3)."""
    found = []
    for port, entry in module.get("ports", {}).items():
        bits = entry.get("bits", [])
        base = renames.get(port, _word(port).upper())
        if len(bits) == 1:
            found.append((base, bits[0]))
            continue
        net = module.get("netnames", {}).get(port, {})
        ordered = sorted(zip(_indices({**entry, **net}, len(bits)), bits))
        found += [(f"{base}{index}", bit) for index, bit in ordered]
    seen_names, seen_bits = set(), {}
    for name, bit in found:
        if not isinstance(bit, int):
            raise NetlistError(f"port bit {name} is the constant {bit!r}; drive it from a tie cell (hilomap)")
        if name.lower() in RESERVED or name.lower() in seen_names:
            raise NetlistError(f"port bit {name} clashes with another pin or a supply")
        if bit in seen_bits:
            raise NetlistError(f"ports {seen_bits[bit]} and {name} are one net; put a buffer between them (insbuf)")
        seen_names.add(name.lower())
        seen_bits[bit] = name
    return found


def node_names(module, port_pins):
    """{bit: node name}: pin names first, then public net names, then n<bit>."""
    names = {bit: name for name, bit in port_pins}
    taken = {name.lower() for name in names.values()} | RESERVED
    candidates = []
    for net, entry in module.get("netnames", {}).items():
        if entry.get("hide_name"):
            continue
        bits = entry.get("bits", [])
        for index, bit in zip(_indices(entry, len(bits)), bits):
            if isinstance(bit, int):
                name = _word(net) + (str(index) if len(bits) > 1 else "")
                candidates.append((net.startswith(("_", "$")), len(name), name, bit))
    for _, _, name, bit in sorted(candidates):
        if bit not in names and name.lower() not in taken:
            names[bit] = name
            taken.add(name.lower())
    return names, taken


def convert(design, ports_of_cells, name, renames=None, source=None, wires=None):
    """The SPICE text of the design's top module; wires, as (intercept, slope) in fF, puts a wire load on every net."""
    module_name, module = top_module(design)
    unknown = set(renames or {}) - set(module.get("ports", {}))
    if unknown:
        raise NetlistError(f"module {module_name} has no port {', '.join(sorted(unknown))} to rename")
    port_pins = pins(module, renames or {})
    names, taken = node_names(module, port_pins)

    def node(key, preferred):
        if key not in names:
            while preferred.lower() in taken:
                preferred += "_"
            names[key] = preferred
            taken.add(preferred.lower())
        return names[key]

    instances, used, fanouts = [], set(), {}
    for cell_name, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if kind not in ports_of_cells:
            raise NetlistError(f"cell {cell_name} is a {kind}, which the kit's cell netlist does not hold")
        connections = cell.get("connections", {})
        ports = ports_of_cells[kind]
        extra = set(connections) - set(ports)
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has no pin {', '.join(sorted(extra))} in the kit")
        instance = "X" + _word(cell_name)
        while instance.lower() in used:
            instance += "_"
        used.add(instance.lower())
        nodes = []
        for port in ports:
            if port in SUPPLIES and port not in connections:
                nodes.append(SUPPLIES[port])
                continue
            bits = connections.get(port)
            direction = _direction(design, cell, kind, port)
            if bits is None:
                if direction == "output":
                    nodes.append(node((instance, port), f"{instance}_{port}"))
                    continue
                raise NetlistError(f"cell {cell_name} ({kind}) leaves input {port} unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {port} has {len(bits)} bits")
            if not isinstance(bits[0], int):
                raise NetlistError(f"cell {cell_name} ({kind}) pin {port} is the constant {bits[0]!r}; "
                                   "map constants to tie cells (hilomap)")
            nodes.append(node(bits[0], f"n{bits[0]}"))
            if wires and direction is None:
                raise NetlistError(f"cell {cell_name} ({kind}) gives no direction for pin {port}, so its net's fanout is unknown")
            fanouts[bits[0]] = fanouts.get(bits[0], 0) + (direction == "input")
        instances.append(_wrap([instance, *nodes, kind]))

    loads = []
    if wires:
        for entry in module.get("ports", {}).values():
            if entry.get("direction") == "output":
                for bit in entry.get("bits", []):
                    fanouts[bit] = fanouts.get(bit, 0) + 1
        loads = sorted(f"Cw_{names[bit]} {names[bit]} VSS {wireload.capacitance(*wires, fanout):.4g}f"
                       for bit, fanout in fanouts.items())

    creator = design.get("creator", "Yosys")
    lines = [f"* generated by bourdac.gates from {source or 'a Yosys JSON netlist'} ({creator})",
             f"* module {module_name}, {len(instances)} kit cells; edit the RTL, not this file",
             _wrap([".subckt", name, *[pin for pin, _ in port_pins], "VDD", "VSS"]), *instances]
    if loads:
        lines += [f"* wire loads, {wires[0]:.4g} fF and {wires[1]:.4g} fF for each input or port the net reaches", *loads]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _direction(design, cell, kind, port):
    """"input", "output" or None, from the cell's own record or else its blackbox module."""
    box = design.get("modules", {}).get(kind, {})
    return cell.get("port_directions", {}).get(port) or box.get("ports", {}).get(port, {}).get("direction")


def _wrap(words):
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > LINE_LENGTH:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    return "\n".join([*lines, line])


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bourdac.gates", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON (write_json)")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--name", help="subcircuit name (default: the output file's stem)")
    parser.add_argument("--rename", action="append", default=[], metavar="PORT=PIN", help="pin name for a port")
    parser.add_argument("--cells", help="cell netlist (default: the kit's sky130_fd_sc_hd.spice)")
    parser.add_argument("--wires", help="wire load table (bourdac.wireload) that puts a capacitor on every net")
    options = parser.parse_args(argv)

    output = Path(options.output)
    try:
        renames = dict(_pair(text) for text in options.rename)
        wires = wireload.load(options.wires) if options.wires else None
        text = convert(load(options.netlist), cell_ports(options.cells or kit_path()), options.name or output.stem,
                       renames, source=Path(options.netlist).name, wires=wires)
        output.write_text(text)
    except (NetlistError, wireload.WireLoadError, OSError) as error:
        print(f"bourdac.gates: {error}", file=sys.stderr)
        return 1
    return 0


def _pair(text):
    port, _, pin = text.partition("=")
    if not port or not re.fullmatch(r"[A-Za-z_]\w*", pin):
        raise NetlistError(f"--rename takes PORT=PIN, not {text!r}")
    return port, pin


if __name__ == "__main__":
    sys.exit(main())
