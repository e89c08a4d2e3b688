"""Datasheet plots from the run folders of the dac and model benches at one corner:

python3 -m bourdac.plots DAC_FOLDER MODEL_FOLDER OUT_FOLDER
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bourdac import measure  # noqa: E402
from bourdac.frames import CODES, WAVES  # noqa: E402

NAMES = ["rc", "clr", "busy", "vout", "vdd", "vref", "ctrl"]
MODES = ("fast", "slow")
COLUMNS = ["mode", "trim", "code", "core_held_v", "model_held_v", "core_dnl_lsb", "model_dnl_lsb", "core_inl_lsb",
           "model_inl_lsb", "vdd_energy_pj", "vref_energy_pj", "power_uw"]


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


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
    axis.set_title(f"fast mode, 16 codes back to back, corner {folder.name} (extracted core)")
    axis.legend(loc="upper left")
    axis.grid(alpha=0.3)
    save(fig, out / "conversion_fast.png")


def frame(folder, out, code=191):
    """One fast frame of the 16-code run with BUSY, and VOUT following the conversion."""
    waves = measure.read_wrdata(folder / "whole_fast.txt", NAMES)
    time, threshold, period = waves["time"], 0.9, 200e-9
    starts = measure.rising_edges(time, waves["clr"], threshold)[-len(CODES):]
    begin = starts[CODES.index(code)] - period
    keep = (time >= begin) & (time <= begin + 22 * period)
    shown = (time[keep] - begin) * 1e6
    fig, axis = plt.subplots(figsize=(7, 3), dpi=100)
    axis.plot(shown, waves["rc"][keep], label="V(RC)", linewidth=0.9)
    axis.plot(shown, waves["vout"][keep], label="VOUT", linewidth=0.9)
    axis.plot(shown, 0.1 * waves["busy"][keep] / max(waves["busy"]), label="BUSY (scaled)", linewidth=0.8)
    axis.plot(shown, 0.05 * waves["clr"][keep] / max(waves["clr"]), label="clear (scaled)", linewidth=0.8)
    axis.axhline(code * 1.2 / 256, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("time from one period before the clear (us)")
    axis.set_ylabel("volts")
    axis.set_title(f"fast frame of code {code} after code {CODES[CODES.index(code) - 1]}, corner {folder.name} (extracted core)")
    axis.legend(loc="upper left", fontsize=7)
    axis.grid(alpha=0.3)
    save(fig, out / "frame_fast.png")


def linearity(folder, out):
    """The model's DNL and INL over 256 codes in both modes at its trim codes."""
    path = folder / "model_transfer.csv"
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no model transfer curve")
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    fig, axes = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True)
    for mode in ("fast", "slow"):
        picked = [row for row in rows if row["mode"] == mode]
        if len(picked) != 256:
            raise measure.MeasurementError(f"{path}: {len(picked)} codes in {mode} mode")
        codes = [int(row["code"]) for row in picked]
        label = f"{mode}, trim {picked[0]['trim']}"
        axes[0].step(codes, [float(row["dnl_lsb"]) for row in picked], where="mid", linewidth=0.8, label=label)
        axes[1].plot(codes, [float(row["inl_lsb"]) for row in picked], linewidth=0.8, label=label)
    for axis, name in zip(axes, ("DNL (LSB)", "INL (LSB)")):
        axis.axhline(0.5, color="grey", linewidth=0.6)
        axis.axhline(-0.5, color="grey", linewidth=0.6)
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_title(f"model over 256 codes, corner {folder.name}, parameters from the extracted core")
    axes[1].set_xlabel("code")
    save(fig, out / "linearity.png")


def read_codes(path):
    """The dac bench's table of the 256 codes as {mode: {column: list}}, every column but the mode as numbers."""
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no table of the 256 codes")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != COLUMNS:
            raise measure.MeasurementError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        rows = list(reader)
    table = {}
    for mode in MODES:
        picked = [row for row in rows if row["mode"] == mode]
        try:
            columns = {name: [float(row[name]) for row in picked] for name in COLUMNS[1:]}
        except (TypeError, ValueError) as error:
            raise measure.MeasurementError(f"{path}: {mode} mode holds a value that is not a number ({error})") from None
        if columns["code"] != list(range(256)) or not all(map(math.isfinite, sum(columns.values(), []))):
            raise measure.MeasurementError(f"{path}: {mode} mode does not hold codes 0 to 255 in order with finite values")
        table[mode] = columns
    if len(rows) != 256 * len(MODES):
        raise measure.MeasurementError(f"{path}: {len(rows)} rows, expected {256 * len(MODES)}")
    return table


def core_linearity(folder, out):
    """DNL and INL over the 256 codes on transistors, with the model's at the same trim codes."""
    table = read_codes(folder / "core_codes.csv")
    fig, axes = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True)
    for mode, color in zip(MODES, ("C0", "C1")):
        codes, trim = table[mode]["code"], int(table[mode]["trim"][0])
        for source, style in (("core", "-"), ("model", ":")):
            label = f"{mode}, trim {trim}, {'transistors' if source == 'core' else 'model'}"
            axes[0].step(codes[1:], table[mode][f"{source}_dnl_lsb"][1:], where="mid", color=color, linestyle=style,
                         linewidth=0.8, label=label)
            axes[1].plot(codes, table[mode][f"{source}_inl_lsb"], color=color, linestyle=style, linewidth=0.8, label=label)
    for axis, name in zip(axes, ("DNL (LSB)", "INL (LSB)")):
        axis.axhline(0.5, color="grey", linewidth=0.6)
        axis.axhline(-0.5, color="grey", linewidth=0.6)
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7, ncol=2)
    axes[0].set_title(f"256 codes back to back, corner {folder.name} (extracted core and model)")
    axes[1].set_xlabel("code")
    save(fig, out / "linearity_core.png")


def power(folder, out):
    """Power of each code converted after the code below it, from VDD and VREF, the sequencer's mean included."""
    table = read_codes(folder / "core_codes.csv")
    fig, axes = plt.subplots(2, 1, figsize=(7, 4), dpi=100, sharex=True)
    for axis, mode in zip(axes, MODES):
        codes = table[mode]["code"]
        values = table[mode]["power_uw"]
        axis.plot(codes, values, linewidth=0.8, label=f"{mode} mode, trim {int(table[mode]['trim'][0])}")
        axis.axhline(sum(values) / len(values), color="grey", linewidth=0.8, linestyle="--", label="mean over the codes")
        axis.set_ylabel("power (uW)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper left")
    axes[0].set_title(f"power against code, VDD and VREF, corner {folder.name} (extracted core)")
    axes[1].set_xlabel("code")
    save(fig, out / "power_codes.png")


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
    axis.set_title(f"code error at the held RC node, corner {folder.name} (extracted core)")
    axis.legend()
    axis.grid(alpha=0.3, axis="y")
    save(fig, out / "code_error.png")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, model, out = map(Path, argv)
    if len(WAVES) != len(NAMES):
        raise measure.MeasurementError("the plot reads other waveforms than the dac bench writes")
    conversion(folder, out)
    frame(folder, out)
    errors(folder, out)
    core_linearity(folder, out)
    power(folder, out)
    linearity(model, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
