"""Frames of the core alone, driven as the sequencer drives it, and the modes they run in."""

from bourdac import measure, spice
from bourdac.stimulus import Signal, bits

PERIOD = {"fast": 200e-9, "slow": 2e-6}
SPEED = {"fast": 1, "slow": 0}
LOAD = "2p"
CODES = [0, 1, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 191, 192, 254, 255]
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
