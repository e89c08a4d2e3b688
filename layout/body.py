"""Add the poly line's body capacitance that neither the PDK model nor Magic carries to an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

from bourdac.spice import join_lines

AREA_AF_PER_UM2 = 106.0  # kit's crpf_precision, poly over field oxide
EDGE_AF_PER_UM = 55.0  # each long edge
HEAD_UM = 2.08  # the model takes its area capacitor over l + 2.08 um, half at each end
LINE = re.compile(r"^sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def weff(width):
    """The kit's effective width at nominal poly CD."""
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def parameters(tokens):
    values = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = value
    return values


def microns(text):
    """A length written in um (7.07), with a unit (7.07u) or in metres (7.07e-6)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)", text.strip(), re.IGNORECASE)
    if not match:
        raise NetlistError(f"not a length: {text!r}")
    value = float(match.group(1))
    if match.group(2) or value >= 1e-3:
        return value
    return value * 1e6


def line_devices(lines):
    """Poly line devices as (name, node a, node b, substrate, w, l), in um."""
    devices = []
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0][0].lower() != "x":
            continue
        positional = [t for t in tokens[1:] if "=" not in t]
        if len(positional) < 4:
            continue
        match = LINE.match(positional[3])
        if not match:
            continue
        values = parameters(tokens[1:])
        if "l" not in values:
            raise NetlistError(f"{tokens[0]} has no length")
        if match.group(1) is not None:
            width = float(f"{match.group(1)}.{match.group(2)}")
        elif "w" in values:
            width = microns(values["w"])
        else:
            raise NetlistError(f"{tokens[0]} has no width")
        length = microns(values["l"])
        devices.append((tokens[0], positional[0], positional[1], positional[2], width, length))
    return devices


def body_capacitors(devices):
    """Per device end: (name, node, substrate, farads at sw_fox_poly_cap = 1)."""
    capacitors = []
    for name, node_a, node_b, substrate, width, length in devices:
        poly = length + HEAD_UM
        total = (2 * poly * EDGE_AF_PER_UM + (width - weff(width)) * poly * AREA_AF_PER_UM2) * 1e-18
        capacitors.append((f"cbody_{name}_a", node_a, substrate, total / 2))
        capacitors.append((f"cbody_{name}_b", node_b, substrate, total / 2))
    return capacitors


def add_body(text):
    lines = join_lines(text)
    devices = line_devices(lines)
    if not devices:
        raise NetlistError("no res_high_po device in the netlist")
    added = [f"{name} {node} {substrate} {value:.6g} m={{sw_fox_poly_cap}}"
             for name, node, substrate, value in body_capacitors(devices)]
    ends = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise NetlistError("no .ends in the netlist")
    last = ends[-1]
    # the corner factor goes in m because sign-off reads a capacitor's value as a plain number
    body = ["* poly line body capacitance, added by layout/body.py"] + added
    return "\n".join(lines[:last] + body + lines[last:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text = add_body(args.extracted.read_text())
    except (OSError, NetlistError) as error:
        print(f"body.py: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
