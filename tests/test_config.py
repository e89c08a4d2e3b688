import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "bourdac.toml"
NETLIST = ROOT / "build" / "ctrl" / "ctrl.spice"


def test_sequencer_cells_from_their_layout():
    """Every kit cell of the gate netlist is simulated from its layout wherever the sequencer runs."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make synth"
    used = set(re.findall(r"^X\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$", NETLIST.read_text().replace("\n+", " "), re.M))
    assert used, f"{NETLIST} instantiates no kit cell"
    config = tomllib.loads(CONFIG.read_text())
    drawn = {entry["name"] for entry in config["cell"] if entry.get("parasitics") == "c"}
    assert sorted(used - drawn) == []
    benches = [bench for bench in config["bench"] if "ctrl" in bench.get("cell", [])]
    assert {bench["name"] for bench in benches} >= {"dac", "hold", "supply"}
    for bench in benches:
        assert sorted(used - set(bench["cell"])) == [], bench["name"]
