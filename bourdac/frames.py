"""Frames of the core alone, driven as the sequencer drives it, and of the whole macro driven at its pins."""

from bourdac import measure, spice
from bourdac.stimulus import Signal, bits

PERIOD = {"fast": 200e-9, "slow": 2e-6}
SPEED = {"fast": 1, "slow": 0}
LOAD = "2p"
CODES = [0, 1, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 191, 192, 254, 255]
CARRIES = (64, 128, 192)
SEQUENCER = "build/ctrl/ctrl.spice"
TOP_PORTS = ("VDD VSS VREF CLK RST_N START CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 SPEED "
             "TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 BUSY VOUT").split()
WAVES = ["v(rc)", "v(clr)", "v(busy)", "v(vout)", "i(vdd_dac)", "i(vref_src)", "xctrl:vdd#branch"]


def transient(period, stop, longest=1 / 40):
    """A transient to stop, printed every 200th of a period, its longest step a fraction of a period."""
    return f".tran {period / 200:.6g} {stop:.9g} 0 {period * longest:.6g}"


def frame_signals(frames, trims):
    """Driver, clear, trim and mode signals of frames given as (mode, code, start), as the sequencer drives the core.

    Every trim switch closes in the clear period, and each frame takes the trim code of its mode.
    """
    first = frames[0][0]
    legs = {mode: (Signal(f"UP_{mode[0].upper()}"), Signal(f"DN_{mode[0].upper()}")) for mode in PERIOD}
    clear, speed = Signal("CLR"), Signal("SPEED", SPEED[first])
    switches = [Signal(f"TQ{bit}", value) for bit, value in enumerate(bits(trims[first]))]
    for mode, code, begin in frames:
        period, (up, down) = PERIOD[mode], legs[mode]
        speed.at(begin, SPEED[mode])
        clear.at(begin, 1)
        for switch, value in zip(switches, bits(trims[mode])):
            switch.at(begin, 1).at(begin + period, value)
        up.at(begin, 0)
        down.at(begin, 1)
        clear.at(begin + period, 0)
        for bit, value in enumerate(bits(code)):
            up.at(begin + (1 + bit) * period, value)
            down.at(begin + (1 + bit) * period, 1 - value)
        up.at(begin + 9 * period, 0)
        down.at(begin + 9 * period, 0)
    return [*legs["fast"], *legs["slow"], clear, *switches, speed]


def core_frames(codes, mode, trim, start):
    """Signals of the codes converted back to back in one mode from start."""
    period = PERIOD[mode]
    return frame_signals([(mode, code, start + 10 * frame * period) for frame, code in enumerate(codes)], {mode: trim})


def core_deck(setting, title, signals, stop, period, saved=("v(rc)", "v(clr)", "i(vref_src)"), longest=1 / 40):
    lines = setting.head(f"* {title}")
    lines += spice.supplies(setting, LOAD)
    lines += ["xcore VDD VSS VREF UP_F DN_F UP_S DN_S CLR TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 RC core",
              "xbias VDD VSS IREF bias", "xota VDD VSS RC VOUT VOUT IREF SPEED ota"]
    for signal in signals:
        lines += signal.lines(setting.vdd)
    return lines + [".save " + " ".join(saved), transient(period, stop, longest)]


def core_errors(setting, mode, trim, codes):
    """Code errors of the codes converted back to back by the core at this trim code, in LSB."""
    period, start = PERIOD[mode], 2 * PERIOD[mode]
    name = f"trim_{mode}_{trim}_{'_'.join(map(str, codes))}"
    lines = core_deck(setting, f"bourdac core, codes {codes}, {mode}, trim {trim}", core_frames(codes, mode, trim, start),
                      start + 10 * len(codes) * period, period)
    lines += [".control", "run", f"wrdata {name}.txt v(rc) v(clr)", ".endc"]
    spice.run(setting.folder, name, lines)
    waves = measure.read_wrdata(setting.folder / f"{name}.txt", ["rc", "clr"])
    held = measure.held_values(waves["time"], waves["rc"], waves["clr"], period, len(codes), setting.vdd / 2)
    return measure.code_errors(held, codes, setting.vref)


# the whole macro, driven at its pins

class Plan:
    """Clock, reset and input pins of a whole-DAC run, built edge by edge from the first rising edge."""

    def __init__(self, trims, start):
        self.signals = {name: Signal(name) for name in TOP_PORTS[3:-2]}
        self.trims = trims
        self.time = start
        self.frames = []

    @classmethod
    def reset(cls, trims, mode):
        """A plan that holds the sequencer in reset for two rising edges in the given mode and releases it."""
        plan = cls(trims, PERIOD[mode])
        plan.set_mode(mode, 0.0)
        plan.signals["RST_N"].at(0.0, 0)
        plan.cycle(PERIOD[mode], 2)
        plan.signals["RST_N"].at(plan.time - PERIOD[mode] / 2, 1)
        plan.cycle(PERIOD[mode])
        return plan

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


def top_body(setting):
    """The macro's own instances, placed at the top of the deck so that ctrl's supply current can be probed.

    The sequencer's gate netlist comes with them, since its kit cells, not the sequencer, are the listed cells.
    """
    text = (setting.root / "cells" / "bourdac.spice").read_text().replace("\n+", " ")
    lines, inside = [f'.include "{setting.root / SEQUENCER}"'], False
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
