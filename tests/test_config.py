import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "bourdac.toml"
NETLIST = ROOT / "build" / "ctrl" / "ctrl.spice"
WITH_SEQUENCER = {"dac", "hold", "supply"}
PINS = ("UP_F", "DN_F", "UP_S", "DN_S", "CLR")


def test_sequencer_cells_from_their_layout():
    """Every kit cell of the gate netlist is simulated from its layout wherever the sequencer runs."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make synth"
    used = set(re.findall(r"^X\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$", NETLIST.read_text().replace("\n+", " "), re.M))
    assert used, f"{NETLIST} instantiates no kit cell"
    config = tomllib.loads(CONFIG.read_text())
    drawn = {entry["name"] for entry in config["cell"] if entry.get("parasitics") == "c"}
    assert sorted(used - drawn) == []
    benches = {bench["name"]: bench for bench in config["bench"]}
    for name in WITH_SEQUENCER:
        assert sorted(used - set(benches[name]["cell"])) == [], name


def test_sequencer_is_no_listed_cell():
    """A listed parent would bring the kit's plain cells with it, so the benches include the sequencer instead."""
    config = tomllib.loads(CONFIG.read_text())
    assert "ctrl" not in config["library"]["cells"]
    assert "ctrl" not in {entry["name"] for entry in config["cell"]}
    assert all("ctrl" not in bench.get("cell", []) for bench in config["bench"])


def test_supply_deck_wakes_the_driver_flops():
    """The supply deck charges the slave latches of exactly the flops that drive the legs and the clear switch."""
    driving = {}
    for line in NETLIST.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[-1].startswith("sky130_fd_sc_hd__df") and words[-2] in PINS:
            driving[words[-2]] = words[0].lower()
    assert sorted(driving) == sorted(PINS)
    deck = (ROOT / "benches" / "supply.sp").read_text()
    woken = set(re.findall(r"v\(xctrl\.(x\w+)\.a_1108_47\)=0\.3 v\(xctrl\.\1\.a_1283_21\)=0", deck))
    assert woken == set(driving.values())
