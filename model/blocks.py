"""Block simulations of the core at one corner, and the model parameters read from them."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import brentq

from bourdac import measure, spice
from bourdac.frames import LOAD, PERIOD, SPEED
from bourdac.stimulus import Signal, bits
from model.relaxation import BITS, SAMPLE, Core, ModelError, Network, Path, replace

SECTIONS = {"fast": 1, "slow": 10}
TRIMS = (0, 255)
LEAKAGE_VOLTS = (0.1, 0.6, 1.1)
FREQUENCY = 1e4

# one run per path and trim code, in periods from START
START = 2
SCHEDULE = [("clear", 1), ("up", 1), ("off", 2), ("up", 12), ("off", 2), ("down", 1), ("off", 2),
            ("down", 12), ("off", 2), ("up", 12), ("clear", 1), ("off", 1)]


def instants(schedule=SCHEDULE):
    """Start of each step of the schedule, in periods."""
    begin, starts = START, []
    for _, length in schedule:
        starts.append(begin)
        begin += length
    return starts, begin


# trim array and leakage: one small-signal run with a core for each trim code of interest

def capacitance_codes():
    return [0] + [1 << bit for bit in range(BITS)]


def capacitance_deck(setting):
    """Bare cores at each trim code of interest for the trim array, and one core loaded by its buffer in each mode."""
    lines = setting.head("* bourdac core, RC node capacitance by trim bit, and hold leakage")
    lines += spice.supplies(setting)
    lines += Signal("LOW", 0).lines(setting.vdd) + Signal("HIGH", 1).lines(setting.vdd)
    loaded, bare = [], []
    for trim in capacitance_codes():
        bare.append(f"code{trim}")
    for mode in PERIOD:
        loaded.append(f"{mode}0")
    for name in bare + loaded:
        trim = int(name[4:]) if name in bare else 0
        switches = " ".join("HIGH" if value else "LOW" for value in bits(trim))
        lines += [f"xcore_{name} VDD VSS VREF LOW LOW LOW LOW LOW {switches} rc_{name} core",
                  f"vrc_{name} rc_{name} 0 dc {setting.vref / 2:g} ac 1"]
    for name, mode in zip(loaded, PERIOD):
        speed = "HIGH" if SPEED[mode] else "LOW"
        lines += [f"xbias_{name} VDD VSS iref_{name} bias",
                  f"xota_{name} VDD VSS rc_{name} vout_{name} vout_{name} iref_{name} {speed} ota",
                  f"cload_{name} vout_{name} VSS {LOAD}"]
    omega = 2 * math.pi * FREQUENCY
    probes = bare + loaded
    control = [".control", "set numdgt=12", "op"]
    control += [f"print v(vout_{name})-v(rc_{name})" for name in loaded]
    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    control += [f"let cap_{name} = -imag(i(vrc_{name}))/{omega:.12g}" for name in probes]
    control += [f"print cap_{name}" for name in probes]
    low, middle, high = LEAKAGE_VOLTS
    control += [f"dc vrc_{loaded[0]} {low:g} {high:g} {middle - low:g}", f"print i(vrc_{loaded[0]})", ".endc"]
    return lines + control, probes, loaded


NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def read_capacitance(text, probes, loaded):
    """Capacitance of each core, the offsets that show each buffer is biased, and the leakage points."""
    capacitance, offsets = {}, {}
    for name in probes:
        found = re.findall(rf"^cap_{name}\s*=\s*{NUMBER}", text, re.M)
        if len(found) != 1:
            raise ModelError(f"no single capacitance printed for core {name}")
        capacitance[name] = float(found[0])
    for name in loaded:
        found = re.findall(rf"^v\(vout_{name}\)-v\(rc_{name}\)\s*=\s*{NUMBER}", text, re.M)
        if len(found) != 1:
            raise ModelError(f"no buffer offset printed for core {name}")
        offsets[name] = float(found[0])
    rows = re.findall(rf"^\d+\s+{NUMBER}\s+{NUMBER}\s*$", text, re.M)
    if len(rows) != len(LEAKAGE_VOLTS):
        raise ModelError(f"{len(rows)} leakage points printed, expected {len(LEAKAGE_VOLTS)}")
    volts = [float(volt) for volt, _ in rows]
    if not np.allclose(volts, LEAKAGE_VOLTS):
        raise ModelError(f"leakage printed at {volts} V, expected {LEAKAGE_VOLTS}")
    leakage = [float(current) for _, current in rows]
    return capacitance, offsets, leakage


def trim_array(setting):
    lines, probes, loaded = capacitance_deck(setting)
    text = spice.run(setting.folder, "model_capacitance", lines)
    capacitance, offsets, leakage = read_capacitance(text, probes, loaded)
    for name, offset in offsets.items():
        if abs(offset) > 0.05:
            raise ModelError(f"buffer of core {name} sits {offset:.3g} V from its input: it is not biased")
    return capacitance, leakage


# one path at one trim code, in the time domain

def schedule_signals(mode, trim):
    period, leg = PERIOD[mode], mode[0].upper()
    up, down, clear = Signal(f"UP_{leg}"), Signal(f"DN_{leg}"), Signal("CLR")
    idle = [Signal("UP_S" if leg == "F" else "UP_F"), Signal("DN_S" if leg == "F" else "DN_F")]
    trims = [Signal(f"TQ{bit}", value) for bit, value in enumerate(bits(trim))]
    starts, _ = instants()
    for (action, _), begin in zip(SCHEDULE, starts):
        when = begin * period
        up.at(when, int(action == "up"))
        down.at(when, int(action in ("down", "clear")))
        clear.at(when, int(action == "clear"))
        for switch, value in zip(trims, bits(trim)):
            switch.at(when, 1 if action == "clear" else value)
    return [up, down, clear, *idle, *trims, Signal("SPEED", SPEED[mode])]


def path_run(setting, mode, trim):
    period = PERIOD[mode]
    leg = "leg_f" if mode == "fast" else "leg_s"
    name = f"model_{mode}_{trim}"
    _, stop = instants()
    lines = setting.head(f"* bourdac core, {mode} path at trim {trim}: charge, release, clear")
    lines += spice.supplies(setting, LOAD)
    lines += ["xcore VDD VSS VREF UP_F DN_F UP_S DN_S CLR TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 RC core",
              "xbias VDD VSS IREF bias", "xota VDD VSS RC VOUT VOUT IREF SPEED ota"]
    for signal in schedule_signals(mode, trim):
        lines += signal.lines(setting.vdd)
    lines += [f".save v(rc) v(xcore.{leg})", f".tran {period / 100:.6g} {stop * period:.9g} 0 {period / 100:.6g}",
              ".control", "run", f"wrdata {name}.txt v(rc) v(xcore.{leg})", ".endc"]
    spice.run(setting.folder, name, lines)
    return measure.read_wrdata(setting.folder / f"{name}.txt", ["rc", "leg"])


def path_figures(waves, period, vref):
    """Edges, charge periods, release jumps and the clear residual of one path run, in volts and seconds.

    A period starts where the leg crosses vref/2 and lasts one period, the time the model gives it; V(rc) at its end
    is extrapolated from just before the release input moves, so a late release counts in the jump that follows.
    """
    time, rc, leg = waves["time"], waves["rc"], waves["leg"]
    starts, _ = instants()
    at = {index: begin * period for index, begin in enumerate(starts)}

    def edge(index, rising):
        crossings = (measure.rising_edges if rising else measure.falling_edges)(time, leg, vref / 2)
        after = crossings[(crossings >= at[index]) & (crossings < at[index] + period / 2)]
        if len(after) != 1:
            raise ModelError(f"the leg does not cross vref/2 once after the edge at {at[index]:.6g} s")
        return float(after[0])

    def before(index, begin, length):
        """V(rc) at the end of a drive that started at begin, extrapolated from the last nanoseconds before step index."""
        near, far = at[index] - 0.2e-9, at[index] - 1.2e-9
        slope = (measure.value_at(time, rc, near) - measure.value_at(time, rc, far)) / (near - far)
        return measure.value_at(time, rc, near) + slope * (begin + length * period - near)

    def jump(index, begin, length):
        return measure.value_at(time, rc, at[index] + SAMPLE * period) - before(index, begin, length)

    def middle(begin):
        half = begin + period / 2
        slope = (measure.value_at(time, rc, half + period / 100) - measure.value_at(time, rc, half - period / 100)) / (period / 50)
        return measure.value_at(time, leg, half), measure.value_at(time, rc, half), slope

    figures = {}
    for name, step, rising in (("up", 1, True), ("down", 5, False)):
        begin = edge(step, rising)
        figures[f"{name}_start"] = measure.value_at(time, rc, begin)
        figures[f"{name}_end"] = before(step + 1, begin, 1)
        figures[f"{name}_leg"], figures[f"{name}_rc"], figures[f"{name}_slope"] = middle(begin)
        figures[f"jump_{name}_half"] = jump(step + 1, begin, 1)
        figures[f"jump_{name}_full"] = jump(step + 3, at[step + 2], SCHEDULE[step + 2][1])
    figures["clear_from"] = measure.value_at(time, rc, at[10] - 0.2e-9)
    figures["clear_left"] = measure.value_at(time, rc, at[11] - 0.2e-9)
    for key, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{key} is not finite")
    return figures


# parameters

def line_split(figures, total):
    """Line and driver resistance from the leg and RC voltages and the current half way through a charge."""
    current = total * figures["up_slope"]
    if not current > 0:
        raise ModelError("V(rc) does not rise while the leg pulls up")
    return (figures["up_leg"] - figures["up_rc"]) / current


def one_period(core, mode, trim, resistance, start, level):
    network = Network(core, mode, trim)
    state = np.full(network.size, start)
    return float((network.step(resistance) @ (state - level) + level)[network.rc])


def fit_resistance(core, mode, trim, start, end, level):
    """Driver resistance that takes the model's RC node from start to end in one period toward level."""
    driven, _ = core.paths(mode)

    def miss(resistance):
        return one_period(core, mode, trim, resistance, start, level) - end

    low, high = 1e-4 * driven.r_line, 2 * driven.r_line
    if miss(low) * miss(high) > 0:
        raise ModelError(f"{mode} path at trim {trim}: no driver resistance from {low:.3g} to {high:.3g} ohm gives the measured period")
    return brentq(miss, low, high, xtol=1e-6 * driven.r_line)


def release_jump(core, mode, trim, start, level):
    """The model's jump of V(rc) across the release after one period toward level, from a uniform start."""
    network = Network(core, mode, trim)
    driven, _ = core.paths(mode)
    resistance = driven.r_up if level > 0 else driven.r_down
    state = network.step(resistance) @ (np.full(network.size, start) - level) + level
    return float((network.hold() @ state)[network.rc] - state[network.rc])


def parameters(setting, capacitance, leakage, runs):
    """Core for the model from the trim array run and each path's runs at the two trim codes."""
    vref = setting.vref
    base = {mode: capacitance[f"{mode}0"] for mode in PERIOD}
    c_trim = tuple(capacitance[f"code{1 << bit}"] - capacitance["code0"] for bit in range(BITS))
    if any(not value > 0 for value in c_trim):
        raise ModelError(f"a trim bit adds no capacitance: {c_trim}")
    total = {(mode, trim): base[mode] + sum(c_trim[bit] for bit in range(BITS) if trim >> bit & 1)
             for mode in PERIOD for trim in TRIMS}
    paths, fits = {}, {}
    for mode in PERIOD:
        r_line = float(np.mean([line_split(runs[mode, trim], total[mode, trim]) for trim in TRIMS]))
        paths[mode] = Path(SECTIONS[mode], r_line, 0.0, 0.01 * r_line, 0.01 * r_line)
    core = Core(paths["fast"], paths["slow"], float(np.mean(list(base.values()))), c_trim, vref, setting.temp)

    # line charge and drive resistances depend on each other: a few rounds settle both
    c_line = {mode: 0.0 for mode in PERIOD}
    for _ in range(4):
        for mode in PERIOD:
            path = replace(getattr(core, mode), c_line=c_line[mode])
            core = replace(core, **{mode: path})
        core = replace(core, c_base=float(np.mean(list(base.values()))) - c_line["fast"] - c_line["slow"])
        for mode in PERIOD:
            ups, downs = [], []
            for trim in TRIMS:
                f = runs[mode, trim]
                up = fit_resistance(core, mode, trim, f["up_start"], f["up_end"], vref)
                down = fit_resistance(core, mode, trim, f["down_start"], f["down_end"], 0.0)
                ups.append(up)
                downs.append(down)
            fits[mode] = (ups, downs)
            path = replace(getattr(core, mode), r_up=float(np.mean(ups)), r_down=float(np.mean(downs)))
            core = replace(core, **{mode: path})
        for mode in PERIOD:
            measured = np.mean([runs[mode, trim]["jump_up_half"] - runs[mode, trim]["jump_up_full"]
                                - runs[mode, trim]["jump_down_half"] + runs[mode, trim]["jump_down_full"] for trim in TRIMS])

            def miss(value, mode=mode):
                trial = replace(core, **{mode: replace(getattr(core, mode), c_line=value)})
                modelled = []
                for trim in TRIMS:
                    f = runs[mode, trim]
                    modelled.append(release_jump(trial, mode, trim, f["up_start"], vref)
                                    - release_jump(trial, mode, trim, f["down_start"], 0.0))
                return float(np.mean(modelled)) - measured

            if miss(0.0) > 0:
                c_line[mode] = 0.0
            else:
                c_line[mode] = brentq(miss, 0.0, 0.2 * core.c_base, xtol=1e-18)

    # gate-edge charges and the clear, from the runs that end where the leg stands
    leak = np.polyfit(LEAKAGE_VOLTS, leakage, 2)
    for mode in PERIOD:
        hold = SAMPLE * PERIOD[mode]
        ones = [runs[mode, trim]["jump_up_full"] * core.total(trim) - np.polyval(leak, vref) * hold for trim in TRIMS]
        zeros = [runs[mode, trim]["jump_down_full"] * core.total(trim) - np.polyval(leak, 0.0) * hold for trim in TRIMS]
        path = replace(getattr(core, mode), q_one=float(np.mean(ones)), q_zero=float(np.mean(zeros)))
        core = replace(core, **{mode: path})
    residual = np.mean([runs[mode, trim]["clear_left"] / runs[mode, trim]["clear_from"] for mode in PERIOD for trim in TRIMS])
    core = replace(core, leakage=tuple(float(value) for value in leak), clear_residual=float(residual)).check()
    return core, fits


def simulate(setting, workers=4):
    """All block runs of the corner, then the model's core."""
    with ThreadPoolExecutor(workers) as pool:
        array = pool.submit(trim_array, setting)
        waves = {(mode, trim): pool.submit(path_run, setting, mode, trim) for mode in PERIOD for trim in TRIMS}
        runs = {key: path_figures(future.result(), PERIOD[key[0]], setting.vref) for key, future in waves.items()}
        capacitance, leakage = array.result()
    return parameters(setting, capacitance, leakage, runs)
