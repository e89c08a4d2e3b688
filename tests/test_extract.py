import importlib.util
import os
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("body", ROOT / "layout" / "body.py")
body = importlib.util.module_from_spec(spec)
spec.loader.exec_module(body)

# ten sections of about 90 squares of 0.35 um, 106 aF/um2 of area and 55 aF/um of each edge
HAND_SLOW_FF = 47.0


def added(text):
    values = {}
    for line in body.join_lines(text):
        tokens = line.split()
        if tokens and tokens[0].startswith("cbody_"):
            assert tokens[4] == "m={sw_fox_poly_cap}"
            values[tokens[0]] = (tokens[1], tokens[2], float(tokens[3]))
    return values


def test_one_device():
    text = body.add_body((CASES / "line_one.spice").read_text())
    caps = added(text)
    assert set(caps) == {"cbody_X0_a", "cbody_X0_b"}
    assert caps["cbody_X0_a"][:2] == ("A", "VSS")
    assert caps["cbody_X0_b"][:2] == ("B", "VSS")
    # 2 x 9.15 um x 55 aF/um of edge and 0.024 um x 9.15 um x 106 aF/um2 of sliver
    total = sum(value for _, _, value in caps.values())
    assert total == pytest.approx(1.0298e-15, rel=0.01)
    assert text.index("cbody_X0_b") < text.index(".ends one")


def test_length_units():
    assert body.microns("7.07") == pytest.approx(7.07)
    assert body.microns("7.07u") == pytest.approx(7.07)
    assert body.microns("7.07e-6") == pytest.approx(7.07)
    with pytest.raises(body.NetlistError):
        body.microns("seven")


def test_garbled_input_fails():
    with pytest.raises(body.NetlistError):
        body.add_body((CASES / "line_garbled.spice").read_text())
    with pytest.raises(body.NetlistError):
        body.add_body("* nothing\n.subckt x A B\nR1 A B 1k\n.ends x\n")
    assert body.main([str(CASES / "missing.spice"), str(CASES / "unused.spice")]) == 1
    assert not (CASES / "unused.spice").exists()


def slow_path(devices, tap):
    """The devices of the longer branch of the line from the tap."""
    touching = defaultdict(list)
    for device in devices:
        touching[device[1]].append(device)
        touching[device[2]].append(device)
    assert len(touching[tap]) == 2, "the tap must join exactly two line devices"
    branches = []
    for first in touching[tap]:
        branch, node, device = [], tap, first
        while device is not None:
            branch.append(device)
            node = device[2] if device[1] == node else device[1]
            onward = [d for d in touching[node] if d is not device]
            device = onward[0] if len(onward) == 1 else None
        branches.append(branch)
    return max(branches, key=len)


def test_slow_path_against_hand_figure():
    path = Path(os.environ.get("BODY_NETLIST", ROOT / "build" / "body" / "core.spice"))
    assert path.exists(), f"{path} is missing: run make extracted"
    text = path.read_text()
    devices = body.line_devices(body.join_lines(text))
    branch = slow_path(devices, "RC")
    assert len(branch) == 40
    caps = added(text)
    model = sum(body.weff(w) * (l + body.HEAD_UM) * body.AREA_AF_PER_UM2 * 1e-18
                for _, _, _, _, w, l in branch)
    extra = sum(caps[f"cbody_{device[0]}_{end}"][2] for device in branch for end in "ab")
    total_ff = (model + extra) * 1e15
    assert total_ff == pytest.approx(HAND_SLOW_FF, rel=0.2)
