"""The logic bench: the sequencer against its reference model, and the reset test, on the RTL and the gate netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

RTL = Path("rtl/bourdac_ctrl.sv")
NETLIST = Path("build/ctrl/ctrl.v")
BENCH = Path("rtl/tb_ctrl.sv")
RESET = Path("rtl/tb_ctrl_reset.sv")
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
BENCH_COUNTS = ("cycles", "frames", "checks", "mismatches", "uncovered", "failures")
RESET_COUNTS = ("reset_checks", "unknown_outputs")
LINE = re.compile(r"^(\w+) = (\d+)$")
SHOWN = 5


class LogicError(Exception):
    pass


def cell_models(environ=os.environ):
    if "PDK_ROOT" not in environ:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"the kit's cell model {path} is missing")
    return paths


def tool(name):
    found = shutil.which(name)
    if not found:
        raise LogicError(f"{name} is not installed")
    return found


def simulate(folder, name, top, sources, models):
    """Compile the bench and the design with the kit's cell models in Icarus, run it, and return what it printed."""
    for path in sources:
        if not Path(path).is_file():
            raise LogicError(f"{path} is missing")
    folder = Path(folder)
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    program.unlink(missing_ok=True)

    # the bench comes first, so that the design takes its timescale
    command = [tool("iverilog"), "-g2012", *DEFINES, "-s", top, "-o", str(program), *map(str, sources), *map(str, models)]
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode or not program.is_file():
        raise LogicError(f"iverilog failed on {name} (exit code {done.returncode}); see {log}")

    done = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(log, "a") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode:
        raise LogicError(f"vvp failed on {name} (exit code {done.returncode}); see {log}")
    return done.stdout


def counts(text, names, source):
    """The counts 'name = N' printed once each; any one missing, repeated or not a whole number fails."""
    found = {}
    for line in text.splitlines():
        if re.match(rf"\s*({'|'.join(names)})\s*=", line):
            match = LINE.match(line.strip())
            if not match:
                raise LogicError(f"{source}: unreadable line '{line.strip()}'")
            if match[1] in found:
                raise LogicError(f"{source}: {match[1]} printed twice")
            found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{source}: no line for {', '.join(missing)}")
    return found


def listed(text, word):
    """The lines that start with this word and carry no count."""
    return [line for line in text.splitlines() if line.startswith(word + " ") and "=" not in line]


def parse_bench(text, source="logic bench"):
    found = counts(text, BENCH_COUNTS, source)
    if found["uncovered"] != len(bins := listed(text, "uncovered")):
        raise LogicError(f"{source}: uncovered = {found['uncovered']}, but {len(bins)} bins are listed")
    if found["failures"] != found["mismatches"] + found["uncovered"]:
        raise LogicError(f"{source}: failures = {found['failures']} is not mismatches plus uncovered bins")
    if min(found["cycles"], found["frames"], found["checks"]) == 0:
        raise LogicError(f"{source}: nothing was checked")
    return found


def parse_reset(text, source="reset test"):
    found = counts(text, RESET_COUNTS, source)
    outputs = [line.split(maxsplit=1)[1] for line in listed(text, "unknown")]
    if found["unknown_outputs"] != len(outputs):
        raise LogicError(f"{source}: unknown_outputs = {found['unknown_outputs']}, but {len(outputs)} outputs are listed")
    if found["reset_checks"] == 0:
        raise LogicError(f"{source}: nothing was checked")
    found["unknown"] = outputs
    return found


def designs(root):
    rtl, netlist = root / RTL, root / NETLIST
    if not netlist.is_file():
        raise LogicError(f"{netlist} is missing: run make synth")
    if rtl.stat().st_mtime > netlist.stat().st_mtime:
        raise LogicError(f"{netlist} is older than {rtl}: run make synth")
    return {"rtl": rtl, "gate": netlist}


def run(root, folder):
    models = cell_models()
    figures = {}
    for name, design in designs(root).items():
        text = simulate(folder, f"{name}_bench", "tb_ctrl", [root / BENCH, design], models)
        bench = parse_bench(text, f"{name} bench")
        for line in (listed(text, "mismatch") + listed(text, "uncovered"))[:SHOWN]:
            print(f"{name}: {line}", file=sys.stderr)
        reset = parse_reset(simulate(folder, f"{name}_reset", "tb_ctrl_reset", [root / RESET, design], models), f"{name} reset test")
        for output in reset["unknown"]:
            print(f"{name}: {output} unknown after reset", file=sys.stderr)
        figures |= {f"{name}_{count}": bench[count] for count in ("cycles", "frames", "mismatches", "uncovered", "failures")}
        figures[f"{name}_unknown_outputs"] = reset["unknown_outputs"]
    figures["failures"] = figures["rtl_failures"] + figures["gate_failures"]
    figures["unknown_outputs"] = figures["rtl_unknown_outputs"] + figures["gate_unknown_outputs"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project root (default: the current folder)")
    arguments = parser.parse_args(argv)
    own = not os.environ.get("SIGNOFF_DIR")
    folder = Path(tempfile.mkdtemp(prefix="logic_") if own else os.environ["SIGNOFF_DIR"])
    try:
        figures = run(arguments.root, folder)
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    # a temporary folder is kept only when something failed, for its logs
    if own and figures["failures"] + figures["unknown_outputs"] == 0:
        shutil.rmtree(folder)
    elif own:
        print(f"logs are kept in {folder}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
