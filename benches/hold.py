"""The hold bench: VOUT settling from the far code in both modes, drift over 100 us of hold, and a mode change."""

import os
import resource
import sys

from bourdac import measure, spice
from bourdac.frames import PERIOD, core_deck, core_frames

FAR = {8: 255, 255: 8}
TRIM = 128
HOLD = 100e-6
SETTLE_ROOM = {"fast": 15e-6, "slow": 120e-6}
BAND_LSB = 0.1
CHANGE = {"before": ("slow", 255, 224), "after": ("fast", 8, 222)}
CHANGE_IDLE = 2e-6


def merged(first, second, when):
    """The first frames' signals followed by the second's, which start at `when`; the trim switches take their new levels at the second frames' first change."""
    signals = {signal.name: signal for signal in first}
    times = sorted({time for signal in second for time, _ in signal.changes[1:]})
    for signal in second:
        own = signals.get(signal.name)
        if own is None:
            raise ValueError(f"{signal.name} is not driven by the first frames")
        if times and times[0] < when:
            raise ValueError(f"{signal.name} changes at {times[0]:g} s, before the second frames start at {when:g} s")
        if not signal.name.startswith("TQ"):
            own.at(max(signal.changes[0][0], when), signal.changes[0][1])
        for time in times:
            own.at(time, signal.level(time))
    return list(signals.values())


def settled(waves, end, vref):
    """Time after end from which VOUT - V(rc) stays within a tenth of an LSB of its final value.

    The final value is the last sample, so a settling time in the last fifth of the run is refused as not settled.
    """
    time = waves["time"]
    settle = measure.settled_at(time, waves["vout"], waves["rc"], end, BAND_LSB * vref / 2 ** measure.BITS) - end
    if settle > 0.8 * (time[-1] - end):
        raise measure.MeasurementError(f"VOUT has not settled well before the end of the run ({1e6 * settle:.3g} us after the frame)")
    return settle


def drifts(waves, start, window, vref):
    """Change of VOUT and of V(rc) over the window after start, in LSB."""
    return tuple(measure.drift(waves["time"], waves[name], start, window, vref) for name in ("vout", "rc"))


def simulate(setting, name, title, signals, period, stop):
    lines = core_deck(setting, title, signals, stop, period, ("v(vout)", "v(rc)"))
    lines += [".control", "run", f"wrdata {name}.txt v(vout) v(rc)", ".endc"]
    spice.run(setting.folder, name, lines)
    return measure.read_wrdata(setting.folder / f"{name}.txt", ["vout", "rc"])


def conversion(setting, mode, code):
    """The far code, then the code, in one mode: the waveforms and the end of the second frame."""
    period = PERIOD[mode]
    start = 5 * period
    end = start + 20 * period
    stop = end + SETTLE_ROOM[mode] + (HOLD if mode == "fast" else 0)
    signals = core_frames([FAR[code], code], mode, TRIM, start)
    return simulate(setting, f"hold_{mode}_{code}", f"bourdac hold, {mode}, code {FAR[code]} then {code}", signals, period, stop), end


def mode_change(setting):
    """A slow frame at one trim, then a fast frame at another that turns a trim group off: the waveforms and the end of the fast frame."""
    (first_mode, first_code, first_trim), (mode, code, trim) = CHANGE["before"], CHANGE["after"]
    start = 5 * PERIOD["fast"]
    second = start + 10 * PERIOD[first_mode] + CHANGE_IDLE
    end = second + 10 * PERIOD[mode]
    signals = merged(core_frames([first_code], first_mode, first_trim, start), core_frames([code], mode, trim, second), second - CHANGE_IDLE / 2)
    title = f"bourdac hold, {first_mode} code {first_code} at trim {first_trim}, then {mode} code {code} at trim {trim}"
    return simulate(setting, "hold_change", title, signals, PERIOD[mode], end + SETTLE_ROOM[mode] + HOLD), end


def main():
    setting = spice.Setting()
    try:
        code = int(float(os.environ["SIGNOFF_CODE"]))
    except (KeyError, ValueError):
        raise spice.SimulationError("the hold bench needs the row's code in SIGNOFF_CODE") from None
    if code not in FAR:
        raise spice.SimulationError(f"the hold bench takes code 8 or 255, not {code}")
    figures = {}
    for mode in PERIOD:
        waves, end = conversion(setting, mode, code)
        settle = settled(waves, end, setting.vref)
        figures[f"{mode}_settle_us"] = 1e6 * settle
        if mode == "fast":
            change, rc_change = drifts(waves, end + settle, HOLD, setting.vref)
            figures |= {"drift_lsb": abs(change), "signed_drift_lsb": change, "rc_drift_lsb": rc_change}
    if code == CHANGE["after"][1]:
        waves, end = mode_change(setting)
        settle = settled(waves, end, setting.vref)
        change, rc_change = drifts(waves, end + settle, HOLD, setting.vref)
        figures |= {"change_settle_us": 1e6 * settle, "change_drift_lsb": abs(change), "change_signed_drift_lsb": change,
                    "change_rc_drift_lsb": rc_change}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
