"""Datasheet plots from a dac bench run folder: python3 -m bourdac.plots RUN_FOLDER OUT_FOLDER."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bourdac import measure  # noqa: E402
from bourdac.dac import CODES, WAVES  # noqa: E402

NAMES = ["rc", "clr", "busy", "vout", "vdd", "vref", "ctrl"]


def figures(folder):
    text = (folder / "command.log").read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def conversion(folder, out):
    waves = measure.read_wrdata(folder / "whole_fast.txt", NAMES)
    time = waves["time"] * 1e6
    fig, axis = plt.subplots(figsize=(7, 3), dpi=100)
    axis.plot(time, waves["rc"], label="V(RC)", linewidth=0.8)
    axis.plot(time, waves["vout"], label="VOUT", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("volts")
    axis.set_title(f"fast mode, 16 codes back to back, corner {folder.name} (schematic)")
    axis.legend(loc="upper left")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "conversion_fast.png")
    plt.close(fig)


def errors(folder, out):
    found = figures(folder)
    fig, axis = plt.subplots(figsize=(7, 3), dpi=100)
    positions = range(len(CODES))
    for offset, mode in ((-0.2, "fast"), (0.2, "slow")):
        values = [found[f"{mode}_error_code{code}_lsb"] for code in CODES]
        axis.bar([at + offset for at in positions], values, width=0.4, label=f"{mode}, trim {int(found[f'{mode}_trim'])}")
    axis.axhline(1, color="grey", linewidth=0.6)
    axis.axhline(-1, color="grey", linewidth=0.6)
    axis.set_xticks(list(positions), [str(code) for code in CODES], rotation=60)
    axis.set_xlabel("code")
    axis.set_ylabel("code error (LSB)")
    axis.set_title(f"code error at the held RC node, corner {folder.name} (schematic)")
    axis.legend()
    axis.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(out / "code_error.png")
    plt.close(fig)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, out = Path(argv[0]), Path(argv[1])
    if len(WAVES) != len(NAMES):
        raise measure.MeasurementError("the plot reads other waveforms than the dac bench writes")
    conversion(folder, out)
    errors(folder, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
