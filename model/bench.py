"""The model bench: block simulations, the model's trim and linearity, and its agreement with the core on transistors."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bourdac import frames, measure, spice
from model import blocks, relaxation

JITTER = 100e-12
WORKERS = 2
# below the dac bench, whose whole-DAC runs are the longest path of a sign-off
NICENESS = 5


def write_transfer(folder, core, picks):
    """The model's 256 codes in each mode at its trim, for the datasheet's plots."""
    rows = ["mode,trim,code,held_v,code_error_lsb,dnl_lsb,inl_lsb"]
    for mode, trim in picks.items():
        held = relaxation.transfer(core, mode, trim)
        errors, steps, bends = relaxation.code_error(held, core.vref), relaxation.dnl(held), relaxation.inl(held)
        for code in range(relaxation.CODES):
            step = steps[code - 1] if code else 0.0
            rows.append(f"{mode},{trim},{code},{held[code]:.9g},{errors[code]:.6g},{step:.6g},{bends[code]:.6g}")
    (folder / "model_transfer.csv").write_text("\n".join(rows) + "\n")


def model_figures(core, fits):
    figures = {"c_base_pf": core.c_base * 1e12}
    for bit, value in enumerate(core.c_trim):
        figures[f"c_trim{bit}_ff"] = value * 1e15
    for bit, value in enumerate(core.c_pair):
        figures[f"c_pair{bit}_ff"] = value * 1e15
    figures["r_switch_ohm"] = max(core.r_trim)
    figures["leakage_mid_pa"] = float(np.polyval(core.leakage, core.vref / 2)) * 1e12
    figures["clear_residual_ppm"] = core.clear_residual * 1e6
    lsb = core.vref / relaxation.CODES
    picks = {}
    for mode in blocks.PERIOD:
        path = getattr(core, mode)
        ups, downs = fits[mode]
        figures[f"{mode}_r_line_kohm"] = path.r_line / 1e3
        figures[f"{mode}_r_up_ohm"] = path.r_up
        figures[f"{mode}_r_down_ohm"] = path.r_down
        figures[f"{mode}_r_up_trim_spread_pct"] = 100 * (max(ups) - min(ups)) / (path.r_line + path.r_up)
        figures[f"{mode}_r_down_trim_spread_pct"] = 100 * (max(downs) - min(downs)) / (path.r_line + path.r_down)
        figures[f"{mode}_c_line_ff"] = path.c_line * 1e15
        figures[f"{mode}_c_leg_ff"] = path.c_leg * 1e15
        figures[f"{mode}_release_one_lsb"] = path.q_one / core.total(128) / lsb
        figures[f"{mode}_release_zero_lsb"] = path.q_zero / core.total(128) / lsb

        trim = relaxation.pick_trim(core, mode)
        picks[mode] = trim
        held = relaxation.transfer(core, mode, trim)
        figures[f"{mode}_trim"] = trim
        figures[f"{mode}_dnl_lsb"], figures[f"{mode}_dnl_code"] = relaxation.worst(relaxation.dnl(held))
        figures[f"{mode}_dnl_code"] += 1
        figures[f"{mode}_inl_lsb"], figures[f"{mode}_inl_code"] = relaxation.worst(relaxation.inl(held))
        figures[f"{mode}_code_error_lsb"], figures[f"{mode}_code_error_code"] = relaxation.worst(relaxation.code_error(held, core.vref))
        figures[f"{mode}_t_over_tau_step_pct"] = 100 * (core.capacitance(min(trim + 1, 255)) - core.capacitance(trim)) / core.total(trim)
        for part in relaxation.PARTS:
            other = relaxation.without(core, part)
            retrimmed = relaxation.pick_trim(other, mode)
            figures[f"{mode}_dnl_without_{part}_lsb"] = relaxation.worst(relaxation.dnl(relaxation.transfer(other, mode, retrimmed)))[0]
            figures[f"{mode}_trim_without_{part}"] = retrimmed
        figures[f"{mode}_ktc_noise_lsb"] = relaxation.ktc_noise_lsb(core, trim)
        figures[f"{mode}_jitter_100ps_lsb"] = float(relaxation.jitter_lsb(core, mode, trim, JITTER).max())
    figures["max_dnl_lsb"] = max(figures["fast_dnl_lsb"], figures["slow_dnl_lsb"])
    return figures, picks


def carry_steps(core_errors, model_errors, codes):
    """The core's and the model's step into each code of frames.CARRIES, and the largest gap between the two."""
    core_steps, uppers = measure.adjacent_steps(list(core_errors), list(codes))
    model_steps, _ = measure.adjacent_steps(list(model_errors), list(codes))
    carries = {}
    for upper in frames.CARRIES:
        if upper not in uppers:
            raise relaxation.ModelError(f"the codes hold no step into {upper}")
        at = uppers.index(upper)
        carries[upper] = (core_steps[at], model_steps[at])
    return carries, max(abs(model - core) for core, model in carries.values())


def main():
    setting = spice.Setting()
    os.nice(NICENESS)
    core, fits = blocks.simulate(setting, WORKERS)
    blocks_cpu = spice.cpu_seconds()
    figures, picks = model_figures(core, fits)
    figures["blocks_cpu_s"] = blocks_cpu
    write_transfer(setting.folder, core, picks)
    with ThreadPoolExecutor(WORKERS) as pool:
        measured = dict(zip(picks, pool.map(lambda mode: frames.core_errors(setting, mode, picks[mode], frames.CODES), picks)))
    gaps, steps = [], []
    for mode, errors in measured.items():
        predicted = relaxation.code_error(relaxation.sequence(core, mode, picks[mode], frames.CODES), core.vref, frames.CODES)
        gap = np.asarray(predicted) - np.asarray(errors)
        figures[f"{mode}_agreement_lsb"], worst = relaxation.worst(gap)
        figures[f"{mode}_agreement_code"] = frames.CODES[worst]
        figures[f"{mode}_core_code_error_lsb"] = relaxation.worst(errors)[0]
        gaps.append(figures[f"{mode}_agreement_lsb"])
        for code, error, model in zip(frames.CODES, errors, predicted):
            figures[f"{mode}_code{code}_core_lsb"] = error
            figures[f"{mode}_code{code}_model_lsb"] = model
        carries, gap = carry_steps(errors, predicted, frames.CODES)
        for upper, (core_step, model_step) in carries.items():
            figures[f"{mode}_step{upper}_core_lsb"] = core_step
            figures[f"{mode}_step{upper}_model_lsb"] = model_step
        steps.append(gap)
    figures["agreement_lsb"] = max(gaps)
    figures["step_gap_lsb"] = max(steps)
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if all(math.isfinite(value) for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
