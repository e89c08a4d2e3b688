"""Relaxation conversion on the core's lumped network: the RC node after each bit period, the release and the hold."""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm

from bourdac import measure

BITS = 8
CODES = 2 ** BITS
BOLTZMANN = 1.380649e-23
SEGMENTS = 2
SAMPLE = 0.98


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Path:
    """One driver leg and the line sections between it and the RC node.

    c_line is the line's own body, spread along its sections. c_leg sits on the leg node, which the driver holds
    through every bit, so its charge reaches the RC node only once the leg is released after the MSB.
    """

    sections: int
    r_line: float
    c_line: float
    r_up: float
    r_down: float
    q_one: float = 0.0
    q_zero: float = 0.0
    c_leg: float = 0.0

    def check(self, name):
        for key in ("r_line", "r_up", "r_down"):
            if not getattr(self, key) > 0:
                raise ModelError(f"{name} path: {key} = {getattr(self, key)} is not positive")
        if not all(math.isfinite(getattr(self, key)) for key in ("c_line", "c_leg", "q_one", "q_zero")):
            raise ModelError(f"{name} path: a capacitance or release charge is not a finite figure")
        if not (self.c_line >= 0 and self.c_leg >= 0):
            raise ModelError(f"{name} path: negative line or leg capacitance")


@dataclass(frozen=True)
class Core:
    """What the model knows of the core at one corner.

    c_base is the RC node's own capacitance at trim code 0, the lines and legs excluded; c_trim holds the capacitance
    that each trim bit adds, c_pair what two neighbouring bits add together beyond that, and r_trim the resistance of
    the switch in series with a bit that is on (none when 0). leakage is the current into the RC node on the hold,
    as a polynomial in V(rc).
    """

    fast: Path
    slow: Path
    c_base: float
    c_trim: tuple
    vref: float = 1.2
    temp: float = 27.0
    leakage: tuple = (0.0,)
    clear_residual: float = 0.0
    period: dict = field(default_factory=lambda: {"fast": 200e-9, "slow": 2e-6})
    r_trim: tuple = (0.0,) * BITS
    c_pair: tuple = (0.0,) * (BITS - 1)

    def check(self):
        self.fast.check("fast")
        self.slow.check("slow")
        if len(self.c_trim) != BITS or len(self.r_trim) != BITS or len(self.c_pair) != BITS - 1 or not self.c_base > 0:
            raise ModelError(f"trim array needs a positive base and {BITS} bits: {self.c_base}, {self.c_trim}, "
                             f"{self.r_trim}, {self.c_pair}")
        figures = (*self.c_trim, *self.r_trim, *self.c_pair, *self.leakage, self.clear_residual)
        if not all(math.isfinite(value) for value in figures):
            raise ModelError("a trim, leakage or clear figure is not finite")
        if any(value < 0 for value in self.r_trim):
            raise ModelError(f"negative trim switch resistance: {self.r_trim}")
        return self

    def capacitance(self, trim):
        single = sum(self.c_trim[bit] for bit in range(BITS) if trim >> bit & 1)
        return self.c_base + single + sum(self.c_pair[bit] for bit in range(BITS - 1) if trim >> bit & 3 == 3)

    def paths(self, mode):
        """The driven path and the one left hanging from the RC node."""
        return (self.fast, self.slow) if mode == "fast" else (self.slow, self.fast)

    def total(self, trim):
        return self.capacitance(trim) + sum(path.c_line + path.c_leg for path in (self.fast, self.slow))


class Network:
    """Nodes from the driven leg along its line to the RC node and on along the idle line to the idle leg, then one
    node for each trim bit that is on and has a switch resistance.

    Each line section is SEGMENTS pi sections of its share of R and C, so the line's own charge moves as a
    distributed line's does, and the driver sits between its source and the first node, the leg.
    """

    def __init__(self, core, mode, trim):
        driven, idle = core.paths(mode)
        resistors = []
        for path in (driven, idle):
            count = path.sections * SEGMENTS
            resistors += [(path.r_line / count, path.c_line / count)] * count
        switched = [bit for bit in range(BITS) if trim >> bit & 1 and core.r_trim[bit] > 0]
        chain = len(resistors) + 1
        size = chain + len(switched)
        self.g = np.zeros((size, size))
        c = np.zeros(size)
        for index, (resistance, capacitance) in enumerate(resistors):
            self.g[index:index + 2, index:index + 2] += np.array([[1, -1], [-1, 1]]) / resistance
            c[index:index + 2] += capacitance / 2
        c[0] += driven.c_leg
        c[chain - 1] += idle.c_leg
        rc = driven.sections * SEGMENTS

        # a switched trim bit is its capacitor behind the switch, the order of the two making no difference
        c[rc] += core.capacitance(trim)
        for node, bit in enumerate(switched, chain):
            conductance = 1 / core.r_trim[bit]
            self.g[np.ix_([rc, node], [rc, node])] += np.array([[1, -1], [-1, 1]]) * conductance
            c[rc] -= core.c_trim[bit]
            c[node] += core.c_trim[bit]
        self.c = c
        self.driven = driven
        self.period = core.period[mode]

        # nodes without capacitance (a line taken as lumped) follow their neighbours at once
        self.kept = np.nonzero(c > 0)[0]
        self.rc = int(np.searchsorted(self.kept, rc))

    def matrix(self, resistance=None):
        """State matrix of the nodes with capacitance, the leg on through resistance or off."""
        g = self.g.copy()
        if resistance is not None:
            g[0, 0] += 1 / resistance
        kept = self.kept
        dropped = np.setdiff1d(np.arange(len(self.c)), kept)
        if len(dropped):
            g = g[np.ix_(kept, kept)] - g[np.ix_(kept, dropped)] @ np.linalg.solve(g[np.ix_(dropped, dropped)], g[np.ix_(dropped, kept)])
        return -g / self.c[kept][:, None]

    def step(self, resistance):
        """One bit period with the leg on through the given resistance."""
        return expm(self.matrix(resistance) * self.period)

    def hold(self, fraction=SAMPLE):
        return expm(self.matrix() * fraction * self.period)

    @property
    def size(self):
        return len(self.kept)

    def capacitances(self):
        return self.c[self.kept]

    def total(self):
        return float(self.c.sum())


def convert(core, mode, trim, codes, previous=None, release=True, leakage=True, matrices=None):
    """Held V(rc) of each code at the sample instant, SAMPLE periods after the release.

    previous holds the value held before each frame, which the clear leaves as clear_residual of itself.
    """
    codes = np.asarray(codes, dtype=int)
    if np.any((codes < 0) | (codes >= CODES)):
        raise ModelError("a code is outside 0 to 255")
    network, up, down, hold = matrices or periods(core, mode, trim)
    before = np.zeros(len(codes)) if previous is None else np.asarray(previous, dtype=float)
    state = np.outer(np.ones(network.size), core.clear_residual * before)
    for bit in range(BITS):
        one = (codes >> bit & 1).astype(bool)
        state = np.where(one, up @ (state - core.vref) + core.vref, down @ state)

    # release: the leg lets go and its gate edges add their charge, which the line shares with C on the hold
    if release:
        charge = np.where(codes >> (BITS - 1) & 1, network.driven.q_one, network.driven.q_zero)
        state[network.rc] += charge / network.capacitances()[network.rc]
    held = (hold @ state)[network.rc]
    if leakage:
        held = held + np.polyval(core.leakage, held) * SAMPLE * network.period / network.total()
    return held


def periods(core, mode, trim):
    """The network and its state matrices over a period pulling up, a period pulling down, and the hold."""
    network = Network(core, mode, trim)
    return network, network.step(network.driven.r_up), network.step(network.driven.r_down), network.hold()


def sequence(core, mode, trim, codes, **switches):
    """Codes converted back to back, each frame starting from the one before."""
    held, previous = [], 0.0
    for code in codes:
        previous = float(convert(core, mode, trim, [code], [previous], **switches)[0])
        held.append(previous)
    return np.array(held)


def transfer(core, mode, trim, **switches):
    """Held V(rc) of all 256 codes, each converted after itself."""
    codes, matrices = np.arange(CODES), periods(core, mode, trim)
    first = convert(core, mode, trim, codes, matrices=matrices, **switches)
    return convert(core, mode, trim, codes, first, matrices=matrices, **switches)


def code_error(held, vref, codes=None):
    """Error against code * vref / 256, in LSB, with no gain or offset correction."""
    codes = np.arange(len(held)) if codes is None else np.asarray(codes)
    return np.asarray(held) / (vref / CODES) - codes


def endpoint_lsb(held):
    """Mean step between the first and the last code of a transfer curve that must rise."""
    lsb = (held[-1] - held[0]) / (len(held) - 1)
    if not lsb > 0:
        raise ModelError("the transfer curve does not rise from its first code to its last")
    return lsb


def dnl(held):
    """Step between neighbouring codes against the mean step of the end points, less one, in LSB."""
    held = np.asarray(held, dtype=float)
    if len(held) < 3:
        raise ModelError("DNL needs three codes or more")
    return np.diff(held) / endpoint_lsb(held) - 1


def inl(held):
    """Distance from the straight line through the end points, in LSB."""
    held = np.asarray(held, dtype=float)
    return (held - held[0]) / endpoint_lsb(held) - np.arange(len(held))


def worst(values):
    """(largest |value|, its index)."""
    values = list(np.asarray(values, dtype=float))
    return measure.worst(values, range(len(values)))


def pick_trim(core, mode, trims=range(CODES), coarse=8):
    """The trim code with the smallest largest |DNL|, the smaller largest |code error| breaking ties.

    The largest |DNL| falls and rises once across the trim range, so every coarse-th code is tried first and the
    codes around the best of them after.
    """
    trims = list(trims)
    if not trims:
        raise ModelError("no trim code to pick from")
    scores = {}

    def score(trim):
        if trim not in scores:
            held = transfer(core, mode, trim)
            scores[trim] = (round(worst(dnl(held))[0], 4), worst(code_error(held, core.vref))[0])
        return scores[trim]

    best = min(trims[::coarse] + trims[-1:], key=score)
    near = [trim for trim in trims if abs(trim - best) < coarse]
    return min(near, key=score)


def ktc_noise_lsb(core, trim):
    """kT/C noise of the held node, in LSB rms: the line's thermal noise sampled on the total capacitance."""
    sigma = math.sqrt(BOLTZMANN * (core.temp + 273.15) / core.total(trim))
    return sigma / (core.vref / CODES)


def jitter_lsb(core, mode, trim, jitter, codes=range(CODES)):
    """Code error from independent clock-edge jitter of the given rms, in LSB rms, per code.

    Moving the edge between two periods by dt lets the earlier drive act dt longer, which changes V(rc) by
    (earlier level - later level) dt / tau; the period it opens and each later one halve that. The release edge acts on the
    held value itself, and the first edge on an empty capacitor.
    """
    tau = core.period[mode] / math.log(2)
    held = transfer(core, mode, trim)
    rms = []
    for code in codes:
        levels = [0] + [code >> bit & 1 for bit in range(BITS)]
        sensitivity = []
        for edge in range(BITS):
            sensitivity.append((levels[edge] - levels[edge + 1]) * core.vref / tau * 0.5 ** (BITS - edge))
        sensitivity.append((levels[BITS] * core.vref - held[code]) / tau)
        rms.append(jitter * math.sqrt(sum(value ** 2 for value in sensitivity)) / (core.vref / CODES))
    return np.array(rms)


def without(core, part):
    """The core with one contribution switched off, keeping the total capacitance."""
    if part == "release":
        return replace(core, fast=replace(core.fast, q_one=0.0, q_zero=0.0), slow=replace(core.slow, q_one=0.0, q_zero=0.0))
    if part in ("line", "leg"):
        key = f"c_{part}"
        moved = getattr(core.fast, key) + getattr(core.slow, key)
        return replace(core, c_base=core.c_base + moved, fast=replace(core.fast, **{key: 0.0}), slow=replace(core.slow, **{key: 0.0}))
    if part == "skew":
        even = {path: math.sqrt(getattr(core, path).r_up * getattr(core, path).r_down) for path in ("fast", "slow")}
        return replace(core, fast=replace(core.fast, r_up=even["fast"], r_down=even["fast"]),
                       slow=replace(core.slow, r_up=even["slow"], r_down=even["slow"]))
    if part == "leakage":
        return replace(core, leakage=(0.0,))
    if part == "clear":
        return replace(core, clear_residual=0.0)
    raise ModelError(f"no contribution called {part}")


PARTS = ("release", "leg", "line", "skew", "leakage", "clear")
