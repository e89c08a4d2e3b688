"""The dac bench: the model's trim codes, the whole DAC with its logic on 16 codes, and power."""

import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bourdac import measure, spice
from bourdac.frames import CODES, LOAD, PERIOD, SPEED, WAVES, core_deck, core_frames, transient
from bourdac.stimulus import Signal, bits
from model import blocks, relaxation

WORKERS = 4
POWER_CHUNKS = 4
TOP_PORTS = ("VDD VSS VREF CLK RST_N START CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SPEED "
             "TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 BUSY VOUT").split()


def vref_energies(setting, mode, codes, part):
    """VREF energy of each frame, in joules, from the core converting the codes back to back."""
    period, start = PERIOD[mode], 2 * PERIOD[mode]
    name = f"power_{mode}_{part}"
    stop = start + 10 * len(codes) * period
    lines = core_deck(setting, f"bourdac core, VREF energy, {mode}, codes {codes[0]} to {codes[-1]}",
                      core_frames(codes, mode, setting.trims[mode], start), stop, period)
    lines += [".control", "run", f"wrdata {name}.txt i(vref_src)", ".endc"]
    spice.run(setting.folder, name, lines)
    waves = measure.read_wrdata(setting.folder / f"{name}.txt", ["current"])
    energies = []
    for frame in range(len(codes)):
        begin = start + 10 * frame * period
        energies.append(-setting.vref * integral(waves["time"], waves["current"], begin, begin + 10 * period))
    return energies


def integral(time, wave, begin, end):
    if begin < time[0] or end > time[-1]:
        raise measure.MeasurementError(f"no samples from {begin:.6g} to {end:.6g} s")
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    return float(np.trapezoid(np.interp(points, time, wave), points))


# whole DAC with its logic

class Plan:
    """Clock, reset and input pins of a whole-DAC run, built edge by edge from the first rising edge."""

    def __init__(self, trims, start):
        self.signals = {name: Signal(name) for name in TOP_PORTS[3:-2]}
        self.trims = trims
        self.time = start
        self.frames = []

    def set_mode(self, mode, when):
        self.signals["SPEED"].at(when, SPEED[mode])
        for bit, value in enumerate(bits(self.trims[mode])):
            self.signals[f"TRIM{bit}"].at(when, value)

    def set_code(self, code, when):
        for bit, value in enumerate(bits(code)):
            self.signals[f"CODE{bit}"].at(when, value)

    def cycle(self, period, count=1):
        for _ in range(count):
            self.signals["CLK"].at(self.time, 1).at(self.time + period / 2, 0)
            self.time += period

    def run(self, mode, codes):
        """Frames back to back: START stays high across every accepting edge, and inputs change half a period after it."""
        period = PERIOD[mode]
        self.set_code(codes[0], self.time - period / 2)
        self.signals["START"].at(self.time - period / 2, 1)
        for index, code in enumerate(codes):
            self.frames.append((mode, code, self.time))
            if index + 1 < len(codes):
                self.set_code(codes[index + 1], self.time + period / 2)
            else:
                self.signals["START"].at(self.time + period / 2, 0)
            self.cycle(period, 10)
        return self.time


def whole_plan(mode, trims):
    """Reset, then the 16 codes; the slow run first converts one fast code and changes mode while idle."""
    first = "fast" if mode == "slow" else mode
    plan = Plan(trims, PERIOD[first])
    plan.set_mode(first, 0.0)
    plan.signals["RST_N"].at(0.0, 0)
    plan.cycle(PERIOD[first], 2)
    plan.signals["RST_N"].at(plan.time - PERIOD[first] / 2, 1)
    plan.cycle(PERIOD[first])
    if mode == "slow":
        plan.run("fast", [255])
        plan.cycle(PERIOD["fast"], 2)
        plan.set_mode("slow", plan.time - PERIOD["fast"] / 2)
        plan.cycle(PERIOD["slow"])
        plan.run("slow", [128])
    end = plan.run(mode, CODES)
    plan.cycle(PERIOD[mode], 2)
    return plan, end


def top_body(setting):
    """The macro's own instances, placed at the top of the deck so that ctrl's supply current can be probed."""
    text = (setting.root / "cells" / "bourdac.spice").read_text().replace("\n+", " ")
    lines, inside = [], False
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "bourdac"]:
            if words[2:] != TOP_PORTS:
                raise spice.SimulationError(f"cells/bourdac.spice has the ports {words[2:]}, not {TOP_PORTS}")
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] not in "*$":
            lines.append(line)
    return lines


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


def whole_figures(setting, mode, plan, end, waves):
    time, threshold, period = waves["time"], setting.vdd / 2, PERIOD[mode]
    figures, sections = {}, {}
    for frame_mode, code, start in plan.frames:
        sections.setdefault(frame_mode, []).append((code, start))
    for frame_mode, frames in sections.items():
        first, last = frames[0][1], frames[-1][1] + 10 * PERIOD[frame_mode]
        keep = (time >= first - PERIOD[frame_mode] / 2) & (time <= last)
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
    figures[f"{mode}_vdd_power_uw"] = -1e6 * setting.vdd * integral(time, waves["vdd"], begin, finish) / span
    figures[f"{mode}_ctrl_power_uw"] = 1e6 * setting.vdd * integral(time, waves["ctrl"], begin, finish) / span
    figures[f"{mode}_vref16_power_uw"] = -1e6 * setting.vref * integral(time, waves["vref"], begin, finish) / span
    return figures


def main():
    setting = spice.Setting()
    core, _ = blocks.simulate(setting)
    setting.trims = {mode: relaxation.pick_trim(core, mode) for mode in PERIOD}
    with ThreadPoolExecutor(WORKERS) as pool:
        wholes = {mode: pool.submit(whole_run, setting, mode) for mode in ("slow", "fast")}
        chunks = {}
        if setting.corner == "tt":
            size = 256 // POWER_CHUNKS
            chunks = {(mode, part): pool.submit(vref_energies, setting, mode, list(range(part * size, (part + 1) * size)), part)
                      for mode in PERIOD for part in range(POWER_CHUNKS)}
        figures = {f"{mode}_trim": trim for mode, trim in setting.trims.items()}
        for mode, future in wholes.items():
            figures |= whole_figures(setting, mode, *future.result())
        if chunks:
            for mode in PERIOD:
                energies = [energy for part in range(POWER_CHUNKS) for energy in chunks[mode, part].result()]
                rate = 1 / (10 * PERIOD[mode])
                figures[f"{mode}_vref_power_uw"] = 1e6 * rate * sum(energies) / len(energies)
                figures[f"{mode}_vref_code171_power_uw"] = 1e6 * rate * energies[171]
                figures[f"{mode}_power_uw"] = figures[f"{mode}_vdd_power_uw"] + figures[f"{mode}_vref_power_uw"]
    figures["max_code_error_lsb"] = max(figures["fast_code_error_lsb"], figures["slow_code_error_lsb"])
    figures["bench_dnl_lsb"] = max(figures["fast_bench_dnl_lsb"], figures["slow_bench_dnl_lsb"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not chunks:
        print(f"power is taken at the typical corner only; corner {setting.corner} prints none")
    return 0 if all(math.isfinite(value) for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
