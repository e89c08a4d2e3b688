"""Frames of the core alone, driven as the sequencer drives it, and the modes they run in."""

from bourdac import measure, spice
from bourdac.stimulus import Signal, bits

PERIOD = {"fast": 200e-9, "slow": 2e-6}
SPEED = {"fast": 1, "slow": 0}
LOAD = "2p"
CODES = [0, 1, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 191, 192, 254, 255]
WAVES = ["v(rc)", "v(clr)", "v(busy)", "v(vout)", "i(vdd_dac)", "i(vref_src)", "xctrl:vdd#branch"]


def transient(period, stop):
    return f".tran {period / 200:.6g} {stop:.9g} 0 {period / 40:.6g}"


def core_frames(codes, mode, trim, start):
    """Driver, clear and trim signals of back-to-back frames, as the logic gives them: every trim switch closes in the clear period."""
    period, leg = PERIOD[mode], mode[0].upper()
    up, down, clear = Signal(f"UP_{leg}"), Signal(f"DN_{leg}"), Signal("CLR")
    idle = [Signal("UP_S" if leg == "F" else "UP_F"), Signal("DN_S" if leg == "F" else "DN_F")]
    trims = [Signal(f"TQ{bit}", value) for bit, value in enumerate(bits(trim))]
    for frame, code in enumerate(codes):
        begin = start + 10 * frame * period
        clear.at(begin, 1)
        for switch, value in zip(trims, bits(trim)):
            switch.at(begin, 1).at(begin + period, value)
        up.at(begin, 0)
        down.at(begin, 1)
        clear.at(begin + period, 0)
        for bit, value in enumerate(bits(code)):
            up.at(begin + (1 + bit) * period, value)
            down.at(begin + (1 + bit) * period, 1 - value)
        up.at(begin + 9 * period, 0)
        down.at(begin + 9 * period, 0)
    return [up, down, clear, *idle, *trims, Signal("SPEED", SPEED[mode])]


def core_deck(setting, title, signals, stop, period, saved=("v(rc)", "v(clr)", "i(vref_src)")):
    lines = setting.head(f"* {title}")
    lines += spice.supplies(setting, LOAD)
    lines += ["xcore VDD VSS VREF UP_F DN_F UP_S DN_S CLR TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 RC core",
              "xbias VDD VSS IREF bias", "xota VDD VSS RC VOUT VOUT IREF SPEED ota"]
    for signal in signals:
        lines += signal.lines(setting.vdd)
    return lines + [".save " + " ".join(saved), transient(period, stop)]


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
