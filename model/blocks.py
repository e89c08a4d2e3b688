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
LEGS = {"fast": "leg_f", "slow": "leg_s"}
TRIMS = (0, 255)
LEAKAGE_VOLTS = (0.1, 0.6, 1.1)
FREQUENCY = 1e4
# high enough for the trim switches' series resistance to show, low enough that a bit's R C stays far below a period
SWITCH_FREQUENCY = 1e6
LINE_DEVICE = re.compile(r"^sky130_fd_pr__res_high_po", re.I)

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


# line bodies, read from the core's netlist

def subcircuits(text):
    """The lines of each subcircuit of a netlist, by name."""
    blocks, name = {}, None
    for line in spice.join_lines(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            name = tokens[1]
            blocks[name] = []
        elif tokens and tokens[0].lower() == ".ends":
            name = None
        elif name is not None:
            blocks[name].append(line)
    return blocks


def line_bodies(text):
    """Each line's poly devices and body capacitors, every line node joined to one node body_MODE.

    A line is the chain of res_high_po devices from RC to its leg inside one subcircuit. Its body capacitors are the
    cbody_DEVICE_* lines that the extraction's body step adds, so the replica holds the line's poly and nothing of
    its wiring.
    """
    found = {}
    for name, lines in subcircuits(text).items():
        bodies = chains(lines)
        if bodies:
            found[name] = bodies
    if len(found) != 1:
        raise ModelError(f"lines from RC found in {len(found)} subcircuits, expected one")
    bodies = next(iter(found.values()))
    if set(bodies) != set(LEGS):
        raise ModelError(f"lines found from RC to {sorted(bodies)}, expected both legs")
    return bodies


def chains(lines):
    devices = {}
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 5 and tokens[0][0] in "xX" and LINE_DEVICE.match(tokens[4]):
            devices[tokens[0]] = tokens
    touching = {}
    for name, tokens in devices.items():
        for node in tokens[1:3]:
            touching.setdefault(node.lower(), []).append(name)

    bodies = {}
    for first in touching.get("rc", []):
        chain, node = [first], [n for n in devices[first][1:3] if n.lower() != "rc"][0].lower()
        while node not in LEGS.values():
            following = [name for name in touching.get(node, []) if name not in chain]
            if len(following) != 1:
                raise ModelError(f"the line from RC through {chain[-1]} ends or branches at {node}")
            chain.append(following[0])
            node = [n for n in devices[following[0]][1:3] if n.lower() != node][0].lower()
        mode = next(key for key, leg in LEGS.items() if leg == node)
        if mode in bodies:
            raise ModelError(f"two lines run from RC to {node}")
        nodes = {n.lower() for name in chain for n in devices[name][1:3]}
        replica = []
        for name in chain:
            tokens = devices[name]
            if tokens[3].lower() != "vss":
                raise ModelError(f"line device {name} sits on {tokens[3]}, not on VSS")
            replica.append(" ".join([f"xbody_{mode}_{name}", f"body_{mode}", f"body_{mode}", "VSS", *tokens[4:]]))
        for line in lines:
            tokens = line.split()
            if len(tokens) >= 4 and any(tokens[0].lower() == f"cbody_{name.lower()}_{end}" for name in chain for end in "ab"):
                if tokens[1].lower() not in nodes or tokens[2].lower() != "vss":
                    raise ModelError(f"{tokens[0]} does not sit between its line and VSS")
                replica.append(" ".join([f"cbody_{mode}_{tokens[0][6:]}", f"body_{mode}", "VSS", *tokens[3:]]))
        bodies[mode] = replica
    return bodies


# trim array, line bodies and leakage: one small-signal run with a core for each trim code of interest

def capacitance_codes():
    """Code 0, each bit alone and each pair of neighbouring bits, whose bottom plates couple to each other."""
    return [0] + [1 << bit for bit in range(BITS)] + [3 << bit for bit in range(BITS - 1)]


def capacitance_decks(setting):
    """Bare cores at each trim code of interest and a replica of each line's body in one deck, and one core loaded by
    its buffer in each mode in another, because the buffers' operating point takes gmin stepping and the larger the
    deck the longer that takes."""
    head = setting.head("* bourdac core, RC node capacitance by trim bit, line bodies and hold leakage")
    head += spice.supplies(setting)
    head += Signal("LOW", 0).lines(setting.vdd) + Signal("HIGH", 1).lines(setting.vdd)
    bare = [f"code{trim}" for trim in capacitance_codes()]
    loaded = [f"{mode}0" for mode in PERIOD]
    cores = {}
    for name in bare + loaded:
        trim = int(name[4:]) if name in bare else 0
        switches = " ".join("HIGH" if value else "LOW" for value in bits(trim))
        cores[name] = [f"xcore_{name} VDD VSS VREF LOW LOW LOW LOW LOW {switches} rc_{name} core",
                       f"vrc_{name} rc_{name} 0 dc {setting.vref / 2:g} ac 1"]
    omega = 2 * math.pi * FREQUENCY

    # trim array and line bodies; both frequencies in one sweep, since ngspice gives a single point for lin 2
    array = head + [line for name in bare for line in cores[name]]
    bodies = line_bodies(setting.netlist.read_text())
    for mode, replica in bodies.items():
        array += replica + [f"vrc_body_{mode} body_{mode} 0 dc {setting.vref / 2:g} ac 1"]
    probes = bare + [f"body_{mode}" for mode in bodies]
    control = [".control", "set numdgt=12"]
    control += [f"ac lin 3 {FREQUENCY:g} {SWITCH_FREQUENCY:g}", "let switch_frequency = real(frequency[2])"]
    control += [f"let cap_{name} = -imag(i(vrc_{name})[0])/{omega:.12g}" for name in probes]
    control += [f"let g_{name} = -real(i(vrc_{name})[2])" for name in bare]
    control += ["print switch_frequency"] + [f"print cap_{name}" for name in probes] + [f"print g_{name}" for name in bare]
    array += control + [".endc"]

    # loaded cores and the hold leakage
    buffered = head + [line for name in loaded for line in cores[name]]
    for name, mode in zip(loaded, PERIOD):
        speed = "HIGH" if SPEED[mode] else "LOW"
        buffered += [f"xbias_{name} VDD VSS iref_{name} bias",
                     f"xota_{name} VDD VSS rc_{name} vout_{name} vout_{name} iref_{name} {speed} ota",
                     f"cload_{name} vout_{name} VSS {LOAD}"]
    control = [".control", "set numdgt=12", "op"]
    control += [f"print v(vout_{name})-v(rc_{name})" for name in loaded]
    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    control += [f"let cap_{name} = -imag(i(vrc_{name}))/{omega:.12g}" for name in loaded]
    control += [f"print cap_{name}" for name in loaded]
    low, middle, high = LEAKAGE_VOLTS
    control += [f"dc vrc_{loaded[0]} {low:g} {high:g} {middle - low:g}", f"print i(vrc_{loaded[0]})", ".endc"]
    buffered += control
    return {"model_capacitance": array, "model_loaded": buffered}, probes + loaded, loaded, bare


NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def read_capacitance(text, probes, loaded, bare):
    """Capacitance of each probe, the conductance of each bare core at SWITCH_FREQUENCY, the offsets that show each
    buffer is biased, and the leakage points."""
    capacitance, conductance, offsets = {}, {}, {}
    found = re.findall(rf"^switch_frequency\s*=\s*{NUMBER}", text, re.M)
    if len(found) != 1 or not math.isclose(float(found[0]), SWITCH_FREQUENCY, rel_tol=1e-9):
        raise ModelError(f"the switch conductances are not printed at {SWITCH_FREQUENCY:g} Hz: {found}")
    for prefix, names, into in (("cap", probes, capacitance), ("g", bare, conductance)):
        for name in names:
            found = re.findall(rf"^{prefix}_{name}\s*=\s*{NUMBER}", text, re.M)
            if len(found) != 1:
                raise ModelError(f"no single {prefix} printed for {name}")
            into[name] = float(found[0])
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
    return capacitance, conductance, offsets, leakage


def trim_array(texts, probes, loaded, bare):
    """Figures of the trim array runs, from the text of both decks."""
    capacitance, conductance, offsets, leakage = read_capacitance("\n".join(texts), probes, loaded, bare)
    for name, offset in offsets.items():
        if abs(offset) > 0.05:
            raise ModelError(f"buffer of core {name} sits {offset:.3g} V from its input: it is not biased")
    return capacitance, conductance, leakage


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
    for name, rising in (("up", True), ("down", False)):
        step = next(index for index, (action, length) in enumerate(SCHEDULE)
                    if (action, length) == (name, 1) and SCHEDULE[index + 1][0] == "off")
        begin = edge(step, rising)
        figures[f"{name}_start"] = measure.value_at(time, rc, begin)
        figures[f"{name}_end"] = before(step + 1, begin, 1)
        figures[f"{name}_leg"], figures[f"{name}_rc"], figures[f"{name}_slope"] = middle(begin)
        figures[f"jump_{name}_half"] = jump(step + 1, begin, 1)
        figures[f"jump_{name}_full"] = jump(step + 3, at[step + 2], SCHEDULE[step + 2][1])
    clear = max(index for index, (action, _) in enumerate(SCHEDULE) if action == "clear")
    figures["clear_from"] = measure.value_at(time, rc, at[clear] - 0.2e-9)
    figures["clear_left"] = measure.value_at(time, rc, at[clear + 1] - 0.2e-9)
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


def switch_resistance(capacitance, conductance):
    """Series resistance of the trim switches, from the conductance that each bit adds at SWITCH_FREQUENCY.

    A capacitor C behind a resistor R adds (omega C)^2 R while omega R C is small, the bit's small-signal
    capacitance standing in for C. Every bit has the same switch, so one R is fitted as the slope over the eight
    bits. The floating bottom plate of a bit that is off adds a small loss of its own, which the fit's offset takes
    and which would swamp the lowest bits taken one at a time.
    """
    omega = 2 * math.pi * SWITCH_FREQUENCY
    squares = [(omega * (capacitance[f"code{1 << bit}"] - capacitance["code0"])) ** 2 for bit in range(BITS)]
    added = [conductance[f"code{1 << bit}"] - conductance["code0"] for bit in range(BITS)]
    value, loss = (float(figure) for figure in np.polyfit(squares, added, 1))
    if not (value > 0 and squares[-1] * value > 10 * abs(loss)):
        raise ModelError(f"the trim bits show no switch resistance: {value:.3g} ohm against a loss of {loss:.3g} S")
    return value


def parameters(setting, capacitance, conductance, leakage, runs):
    """Core for the model from the trim array run and each path's runs at the two trim codes."""
    vref = setting.vref
    base = {mode: capacitance[f"{mode}0"] for mode in PERIOD}
    c_trim = tuple(capacitance[f"code{1 << bit}"] - capacitance["code0"] for bit in range(BITS))
    if any(not value > 0 for value in c_trim):
        raise ModelError(f"a trim bit adds no capacitance: {c_trim}")
    body = {mode: capacitance[f"body_{mode}"] for mode in PERIOD}
    if any(not value > 0 for value in body.values()):
        raise ModelError(f"a line body has no capacitance: {body}")
    c_pair = tuple(capacitance[f"code{3 << bit}"] - capacitance[f"code{1 << bit}"] - capacitance[f"code{2 << bit}"]
                   + capacitance["code0"] for bit in range(BITS - 1))
    array = Core(Path(1, 1.0, 0.0, 1.0, 1.0), Path(1, 1.0, 0.0, 1.0, 1.0), base["fast"], c_trim, c_pair=c_pair)
    total = {(mode, trim): base[mode] - base["fast"] + array.capacitance(trim) for mode in PERIOD for trim in TRIMS}
    paths, fits = {}, {}
    for mode in PERIOD:
        r_line = float(np.mean([line_split(runs[mode, trim], total[mode, trim]) for trim in TRIMS]))
        paths[mode] = Path(SECTIONS[mode], r_line, body[mode], 0.01 * r_line, 0.01 * r_line)
    loaded = float(np.mean(list(base.values())))
    core = Core(paths["fast"], paths["slow"], loaded, c_trim, vref, setting.temp,
                r_trim=(switch_resistance(capacitance, conductance),) * BITS, c_pair=c_pair)

    def with_legs(core, legs):
        """The core with these leg capacitances, its RC node keeping the loaded capacitance of the trim array run."""
        for mode, value in legs.items():
            core = replace(core, **{mode: replace(getattr(core, mode), c_leg=value)})
        c_base = loaded - sum(getattr(core, mode).c_line + getattr(core, mode).c_leg for mode in PERIOD)
        if not c_base > 0:
            raise ModelError(f"lines and legs take more than the RC node's {loaded:.4g} F")
        return replace(core, c_base=c_base)

    # leg charge and drive resistances depend on each other: a few rounds settle both
    c_leg = {mode: 0.0 for mode in PERIOD}
    for _ in range(4):

        # the jumps after a one-period drive, less those after a full one, which hold the gate edges alone
        for mode in PERIOD:
            measured = np.mean([runs[mode, trim]["jump_up_half"] - runs[mode, trim]["jump_up_full"]
                                - runs[mode, trim]["jump_down_half"] + runs[mode, trim]["jump_down_full"] for trim in TRIMS])

            def miss(value, mode=mode):
                trial = with_legs(core, {**c_leg, mode: value})
                modelled = []
                for trim in TRIMS:
                    f = runs[mode, trim]
                    modelled.append(release_jump(trial, mode, trim, f["up_start"], vref)
                                    - release_jump(trial, mode, trim, f["down_start"], 0.0))
                return float(np.mean(modelled)) - measured

            high = 0.02 * loaded
            if miss(0.0) > 0:
                c_leg[mode] = 0.0
            elif miss(high) < 0:
                raise ModelError(f"{mode} path: the release jumps need more than {high:.3g} F on the leg")
            else:
                c_leg[mode] = brentq(miss, 0.0, high, xtol=1e-18)

        core = with_legs(core, c_leg)
        for mode in PERIOD:
            ups, downs = [], []
            for trim in TRIMS:
                f = runs[mode, trim]
                ups.append(fit_resistance(core, mode, trim, f["up_start"], f["up_end"], vref))
                downs.append(fit_resistance(core, mode, trim, f["down_start"], f["down_end"], 0.0))
            fits[mode] = (ups, downs)
            path = replace(getattr(core, mode), r_up=float(np.mean(ups)), r_down=float(np.mean(downs)))
            core = replace(core, **{mode: path})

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
    decks, probes, loaded, bare = capacitance_decks(setting)
    with ThreadPoolExecutor(workers) as pool:
        arrays = [pool.submit(spice.run, setting.folder, name, lines) for name, lines in decks.items()]
        waves = {(mode, trim): pool.submit(path_run, setting, mode, trim) for mode in PERIOD for trim in TRIMS}
        runs = {key: path_figures(future.result(), PERIOD[key[0]], setting.vref) for key, future in waves.items()}
        capacitance, conductance, leakage = trim_array([future.result() for future in arrays], probes, loaded, bare)
    return parameters(setting, capacitance, conductance, leakage, runs)
