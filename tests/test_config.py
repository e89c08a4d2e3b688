import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "bourdac.toml"
NETLIST = ROOT / "build" / "ctrl" / "ctrl.spice"
WITH_SEQUENCER = {"dac", "hold", "supply"}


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
