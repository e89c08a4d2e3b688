"""ngspice runs for the project's command benches, inside a signoff run folder."""

import os
import resource
import re
import subprocess
from pathlib import Path

ERRORS = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|could not find a valid modelname", re.I | re.M)


class SimulationError(Exception):
    pass


class Setting:
    """The corner and files that signoff hands a command bench through its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ["SIGNOFF_VREF"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"the signoff environment is incomplete: {error}") from None
        self.root = Path.cwd()

    def head(self, title):
        return [title, f'.include "{self.header}"', f'.include "{self.netlist}"', f".temp {self.temp:g}"]


def cpu_seconds():
    """CPU time of the ngspice runs this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def join_lines(text):
    """Lines of a netlist with each continuation line joined to the line it continues."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def supplies(setting, load=None):
    """Supplies of a bench deck, VREF through its 20 ohm source, and the buffer's load on VOUT when given."""
    lines = [f"vdd_dac VDD 0 {setting.vdd:g}", "vss_dac VSS 0 0", f"vdd_bench VDD_BENCH 0 {setting.vdd:g}",
             f"vref_src VREF_SRC 0 {setting.vref:g}", "rvref VREF_SRC VREF 20"]
    return lines + [f"cload VOUT VSS {load}"] if load else lines


def run(folder, name, lines):
    """Run one deck in batch mode; any error or a non-zero exit raises SimulationError."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([*lines, ".end", ""]))
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode or (found := ERRORS.search(text)):
        reason = f"exit code {done.returncode}" if done.returncode else found[0].strip()
        raise SimulationError(f"{deck}: {reason}; see {log}")
    return text
