"""The dac bench: the model's trim codes, the whole DAC with its logic on 16 codes, and the core over all 256 codes."""

import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bourdac import measure, spice
from bourdac.frames import CARRIES, CODES, LOAD, PERIOD, WAVES, Plan, core_deck, core_frames, top_body, transient
from model import blocks, relaxation

# ngspice runs at once, block runs included; every corner of a sign-off runs its own pool beside the others
WORKERS = 3
SWEEP_RUNS = 4
LEAD = 3
ALL_CODES = 2 ** measure.BITS
HISTORY_CODE = 128
HISTORY_TAIL = [128, 0, 128]
HISTORY_AFTER = (0, 127, 255)
SWEEP_WAVES = ("v(rc)", "v(clr)", "i(vdd_dac)", "i(vref_src)")

# core over all 256 codes

def sweep_plan(runs=SWEEP_RUNS):
    """Code lists of the core runs that convert all 256 codes in order.

    Each run opens with LEAD frames of the codes before its first, which are discarded. After a single opening frame
    the first code of a run sat up to 0.035 LSB off its neighbours' trend at the slow corner in fast mode, and about
    half as far one frame later. The last run goes on with code 128 after 255 and after 0.
    """
    if runs < 1 or ALL_CODES % runs:
        raise ValueError(f"{ALL_CODES} codes do not split into {runs} runs")
    size = ALL_CODES // runs
    plan = [[(first - lead) % ALL_CODES for lead in range(LEAD, 0, -1)] + list(range(first, first + size))
            for first in range(0, ALL_CODES, size)]
    plan[-1] += HISTORY_TAIL
    return plan


def by_code(plan, values):
    """Per-frame values of a plan's runs as one value per code in code order, and code 128's after each code before it.

    A code's value is its first frame after the opening ones, the frame that follows the code below it.
    """
    if [len(run) for run in values] != [len(codes) for codes in plan]:
        raise measure.MeasurementError(f"{[len(run) for run in values]} frames for runs of {[len(codes) for codes in plan]} codes")
    sweep, history = {}, {}
    for codes, run in zip(plan, values):
        for previous, code, value in zip(codes[LEAD - 1:], codes[LEAD:], run[LEAD:]):
            if not math.isfinite(value):
                raise measure.MeasurementError(f"code {code} after {previous} has no finite value")
            sweep.setdefault(code, float(value))
            if code == HISTORY_CODE:
                history[previous] = float(value)
    missing = sorted(set(range(ALL_CODES)) - set(sweep))
    if missing:
        raise measure.MeasurementError(f"codes {missing[:8]} are not converted")
    return [sweep[code] for code in range(ALL_CODES)], history


def linearity(held):
    """End-point DNL and INL of held values in code order, their largest magnitudes with codes, and the DNL at the carries.

    The DNL of a code is its step up from the code below.
    """
    held = np.asarray(held, dtype=float)
    if held.shape != (ALL_CODES,) or not np.all(np.isfinite(held)):
        raise measure.MeasurementError(f"linearity needs {ALL_CODES} finite held values, not {held.shape[0] if held.ndim else 0}")
    if not held[-1] > held[0]:
        raise measure.MeasurementError("the held values do not rise from code 0 to code 255")
    steps, bends = relaxation.dnl(held), relaxation.inl(held)
    codes = list(range(ALL_CODES))
    return {"dnl": measure.worst(list(steps), codes[1:]), "inl": measure.worst(list(bends), codes),
            "carries": {code: float(steps[code - 1]) for code in CARRIES}, "steps": [0.0, *steps], "bends": list(bends)}


def sweep_run(setting, mode, index, codes):
    """Held V(rc), VDD energy and VREF energy of each frame of one core run."""
    period, start = PERIOD[mode], 2 * PERIOD[mode]
    trim = setting.trims[mode]
    name = f"sweep_{mode}_{index}"
    title = f"bourdac core, {mode} mode, trim {trim}, codes {codes[LEAD]} to {codes[-1]} after {codes[:LEAD]}"
    # the run goes on for a period after the last frame, so that the last frame's energy has samples to its end
    lines = core_deck(setting, title, core_frames(codes, mode, trim, start), start + (10 * len(codes) + 1) * period,
                      period, SWEEP_WAVES)
    lines += [".control", "run", f"wrdata {name}.txt " + " ".join(SWEEP_WAVES), ".endc"]
    spice.run(setting.folder, name, lines)
    waves = measure.read_wrdata(setting.folder / f"{name}.txt", ["rc", "clr", "vdd", "vref"])
    time = waves["time"]
    held = measure.held_values(time, waves["rc"], waves["clr"], period, len(codes), setting.vdd / 2)
    begins = [start + 10 * frame * period for frame in range(len(codes))]
    vdd = measure.frame_energies(time, waves["vdd"], setting.vdd, begins, 10 * period)
    vref = measure.frame_energies(time, waves["vref"], setting.vref, begins, 10 * period)
    return held, vdd, vref


def sweep_figures(setting, core, mode, plan, runs, ctrl_power):
    """Linearity on transistors and in the model, code 128's history and power over the 256 codes of one mode.

    The model converts the plan's runs back to back at the same trim. Power adds the sequencer's, which only the
    whole-DAC run carries, as one figure per frame.
    """
    trim, rate = setting.trims[mode], 1 / (10 * PERIOD[mode])
    held, history = by_code(plan, [run[0] for run in runs])
    vdd, _ = by_code(plan, [run[1] for run in runs])
    vref, _ = by_code(plan, [run[2] for run in runs])
    model_held, _ = by_code(plan, [list(relaxation.sequence(core, mode, trim, codes)) for codes in plan])
    found, model = linearity(held), linearity(model_held)

    figures = {}
    figures[f"{mode}_core_dnl_lsb"], figures[f"{mode}_core_dnl_code"] = found["dnl"]
    figures[f"{mode}_core_inl_lsb"], figures[f"{mode}_core_inl_code"] = found["inl"]
    figures[f"{mode}_model_dnl_lsb"], figures[f"{mode}_model_dnl_code"] = model["dnl"]
    figures[f"{mode}_model_inl_lsb"], figures[f"{mode}_model_inl_code"] = model["inl"]
    gaps = [abs(model["dnl"][0] - found["dnl"][0])]
    for code in CARRIES:
        figures[f"{mode}_core_step{code}_lsb"] = found["carries"][code]
        figures[f"{mode}_model_step{code}_lsb"] = model["carries"][code]
        gaps.append(abs(model["carries"][code] - found["carries"][code]))
    figures[f"{mode}_model_steps_lsb"] = max(gaps)

    if sorted(history) != list(HISTORY_AFTER):
        raise measure.MeasurementError(f"code {HISTORY_CODE} is converted after {sorted(history)}")
    for previous, value in history.items():
        figures[f"{mode}_code{HISTORY_CODE}_after{previous}_lsb"] = measure.code_errors([value], [HISTORY_CODE], setting.vref)[0]
    figures[f"{mode}_code{HISTORY_CODE}_history_lsb"] = measure.spread(list(history.values()), setting.vref)

    powers = [1e6 * rate * (supply + reference) + ctrl_power for supply, reference in zip(vdd, vref)]
    figures[f"{mode}_core_vdd_power_uw"] = 1e6 * rate * float(np.mean(vdd))
    figures[f"{mode}_vdd_power_uw"] = figures[f"{mode}_core_vdd_power_uw"] + ctrl_power
    figures[f"{mode}_vref_power_uw"] = 1e6 * rate * float(np.mean(vref))
    figures[f"{mode}_power_uw"] = figures[f"{mode}_vdd_power_uw"] + figures[f"{mode}_vref_power_uw"]
    figures[f"{mode}_worst_power_uw"], figures[f"{mode}_worst_power_code"] = measure.largest(powers, range(ALL_CODES))

    rows = []
    for code in range(ALL_CODES):
        rows.append({"mode": mode, "trim": trim, "code": code, "core_held_v": f"{held[code]:.9g}",
                     "model_held_v": f"{model_held[code]:.9g}", "core_dnl_lsb": f"{found['steps'][code]:.6g}",
                     "model_dnl_lsb": f"{model['steps'][code]:.6g}", "core_inl_lsb": f"{found['bends'][code]:.6g}",
                     "model_inl_lsb": f"{model['bends'][code]:.6g}", "vdd_energy_pj": f"{1e12 * vdd[code]:.6g}",
                     "vref_energy_pj": f"{1e12 * vref[code]:.6g}", "power_uw": f"{powers[code]:.6g}"})
    return figures, rows


def write_codes(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# whole DAC with its logic

def whole_plan(mode, trims):
    """Reset, then the 16 codes; the slow run first converts one fast code and changes mode while idle."""
    first = "fast" if mode == "slow" else mode
    plan = Plan.reset(trims, first)
    if mode == "slow":
        plan.run("fast", [255])
        plan.cycle(PERIOD["fast"], 2)
        plan.set_mode("slow", plan.time - PERIOD["fast"] / 2)
        plan.cycle(PERIOD["slow"])
        plan.run("slow", [128])
    end = plan.run(mode, CODES)
    plan.cycle(PERIOD[mode], 2)
    return plan, end


def whole_run(setting, mode):
    plan, end = whole_plan(mode, setting.trims)
    name = f"whole_{mode}"
    lines = setting.head(f"* bourdac whole DAC, {mode} mode, trim {setting.trims[mode]}")
    lines += top_body(setting) + spice.supplies(setting, LOAD)
    ctrl = next(line.split() for line in lines if line.startswith("xctrl"))
    lines.append(f".probe i(xctrl,{ctrl.index('VDD')})")
    for signal in plan.signals.values():
        lines += signal.lines(setting.vdd)
    lines += [".save " + " ".join(WAVES), transient(PERIOD[mode], plan.time)]
    lines += [".control", "run", f"wrdata {name}.txt " + " ".join(WAVES), ".endc"]
    spice.run(setting.folder, name, lines)
    waves = measure.read_wrdata(setting.folder / f"{name}.txt", ["rc", "clr", "busy", "vout", "vdd", "vref", "ctrl"])
    return plan, end, waves


def section(time, starts, period):
    """Samples of frames that start at the given times, with half a period to spare at each end.

    The end needs its spare as much as the start: the held value is read just before the last frame ends, and the
    simulator's longest step can leave no sample between that moment and the end.
    """
    return (time >= starts[0] - period / 2) & (time <= starts[-1] + (measure.FRAME_PERIODS + 0.5) * period)


def whole_figures(setting, mode, plan, end, waves):
    time, threshold, period = waves["time"], setting.vdd / 2, PERIOD[mode]
    figures, sections = {}, {}
    for frame_mode, code, start in plan.frames:
        sections.setdefault(frame_mode, []).append((code, start))
    for frame_mode, frames in sections.items():
        keep = section(time, [start for _, start in frames], PERIOD[frame_mode])
        held = measure.held_values(time[keep], waves["rc"][keep], waves["clr"][keep], PERIOD[frame_mode], len(frames), threshold)
        errors = measure.code_errors(held, [code for code, _ in frames], setting.vref)
        if frame_mode != mode:
            figures["change_fast_error_lsb"] = errors[0]
            continue
        if mode == "slow":
            figures["change_slow_error_lsb"] = errors[0]
            errors = errors[1:]
        for code, error in zip(CODES, errors):
            figures[f"{mode}_error_code{code}_lsb"] = error
        figures[f"{mode}_code_error_lsb"], code = measure.worst(errors, CODES)
        figures[f"{mode}_worst_code"] = code
        steps, uppers = measure.adjacent_steps(errors, CODES)
        figures[f"{mode}_bench_dnl_lsb"], code = measure.worst(steps, uppers)
        figures[f"{mode}_bench_dnl_code"] = code
    starts = measure.rising_edges(time, waves["clr"], threshold)[-len(CODES):]
    figures[f"{mode}_frame_rate_ksps"] = (len(starts) - 1) / (starts[-1] - starts[0]) / 1e3
    falls = measure.falling_edges(time, waves["busy"], threshold)
    if not len(falls) or abs(falls[-1] - end) > period:
        raise measure.MeasurementError(f"BUSY does not fall at the end of the {mode} run")
    at = falls[-1] + 1e-9
    figures[f"{mode}_vout_minus_rc_mv"] = 1e3 * (measure.value_at(time, waves["vout"], at) - measure.value_at(time, waves["rc"], at))
    begin, finish = starts[0], end
    span = finish - begin
    figures[f"{mode}_vdd16_power_uw"] = -1e6 * setting.vdd * measure.integral(time, waves["vdd"], begin, finish) / span
    figures[f"{mode}_ctrl_power_uw"] = 1e6 * setting.vdd * measure.integral(time, waves["ctrl"], begin, finish) / span
    figures[f"{mode}_vref16_power_uw"] = -1e6 * setting.vref * measure.integral(time, waves["vref"], begin, finish) / span
    return figures


def main():
    setting = spice.Setting()
    core, _ = blocks.simulate(setting, WORKERS)
    setting.trims = {mode: relaxation.pick_trim(core, mode) for mode in PERIOD}
    plan = sweep_plan()

    # the longest runs go first
    with ThreadPoolExecutor(WORKERS) as pool:
        wholes = {mode: pool.submit(whole_run, setting, mode) for mode in ("slow", "fast")}
        sweeps = {mode: [pool.submit(sweep_run, setting, mode, index, codes) for index, codes in enumerate(plan)]
                  for mode in ("slow", "fast")}
        figures = {f"{mode}_trim": trim for mode, trim in setting.trims.items()}
        for mode, future in wholes.items():
            figures |= whole_figures(setting, mode, *future.result())
        rows = []
        for mode in PERIOD:
            found, table = sweep_figures(setting, core, mode, plan, [future.result() for future in sweeps[mode]],
                                         figures[f"{mode}_ctrl_power_uw"])
            figures |= found
            rows += table
    write_codes(setting.folder / "core_codes.csv", rows)

    figures["max_code_error_lsb"] = max(figures["fast_code_error_lsb"], figures["slow_code_error_lsb"])
    figures["bench_dnl_lsb"] = max(figures["fast_bench_dnl_lsb"], figures["slow_bench_dnl_lsb"])
    for name in ("core_dnl_lsb", "core_inl_lsb", f"code{HISTORY_CODE}_history_lsb", "model_steps_lsb"):
        figures[name] = max(figures[f"fast_{name}"], figures[f"slow_{name}"])
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if all(math.isfinite(value) for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
