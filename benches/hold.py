"""The hold bench: VOUT settling from the far code in both modes, drift over 100 us of hold, and a mode change.

Every conversion runs at the model's trim codes. At 70 C, where leakage is largest and the drift is judged, the
gate-level sequencer drives the core; elsewhere frame sources drive it as the sequencer does, which costs a fifth of
the CPU time.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from bourdac import measure, spice
from bourdac.frames import LOAD, PERIOD, Plan, core_deck, frame_signals, top_body, transient
from model import blocks, relaxation

WORKERS = 2
# below the dac bench, whose whole-DAC runs are the longest path of a sign-off
NICENESS = 5
FAR = {8: 255, 255: 8}
HOLD = 100e-6
# the sequencer drives the core at the hot end of the range, where leakage is largest
HOT = 70
SETTLE_ROOM = {"fast": 15e-6, "slow": 120e-6}
BAND_LSB = 0.1
CHANGE = {"before": ("slow", 255, 224), "after": ("fast", 8, 222)}
WAVES = ["v(vout)", "v(rc)", "v(busy)"]
# the clock runs on for a few periods after BUSY falls and then stops
CLOCK_AFTER = 3
# the longest step, in periods: the hold is most of the run and nothing switches in it
LONGEST_STEP = 1 / 8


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


def frame_end(waves, threshold, planned, period):
    """The last fall of BUSY, which must come within a period of the planned end of the last frame."""
    falls = measure.falling_edges(waves["time"], waves["busy"], threshold)
    if not len(falls) or abs(falls[-1] - planned) > period:
        raise measure.MeasurementError(f"BUSY does not fall within a period of {planned:.6g} s")
    return float(falls[-1])


def simulate(setting, name, title, plan, mode, end, stop, sequenced):
    """The plan's frames converted, by the macro through its sequencer or by the core from frame sources: waveforms and the frame's end.

    Through the sequencer the clock stops CLOCK_AFTER periods after the last frame, and the end is BUSY's fall.
    """
    period = PERIOD[mode]
    if sequenced:
        lines = setting.head(f"* {title}") + top_body(setting) + spice.supplies(setting, LOAD)
        for signal in plan.signals.values():
            lines += signal.lines(setting.vdd)
        lines += [".save " + " ".join(WAVES), transient(period, stop, LONGEST_STEP)]
        saved = WAVES
    else:
        saved = WAVES[:2]
        lines = core_deck(setting, title, frame_signals(plan.frames, plan.trims), stop, period, saved, LONGEST_STEP)
    lines += [".control", "run", f"wrdata {name}.txt " + " ".join(saved), ".endc"]
    spice.run(setting.folder, name, lines)
    waves = measure.read_wrdata(setting.folder / f"{name}.txt", ["vout", "rc", "busy"][:len(saved)])
    return waves, frame_end(waves, setting.vdd / 2, end, period) if sequenced else end


def conversion_plan(trims, mode, code, hold):
    """The far code, then the code, in one mode: the plan, the end of the second frame and the end of the run."""
    plan = Plan.reset(trims, mode)
    end = plan.run(mode, [FAR[code], code])
    plan.cycle(PERIOD[mode], CLOCK_AFTER)
    return plan, end, end + SETTLE_ROOM[mode] + (HOLD if hold else 0)


def change_plan():
    """A slow frame at one trim, then a fast frame at another that turns a trim group off: the plan and its ends."""
    (first_mode, first_code, first_trim), (mode, code, trim) = CHANGE["before"], CHANGE["after"]
    plan = Plan.reset({first_mode: first_trim, mode: trim}, first_mode)
    plan.run(first_mode, [first_code])
    plan.cycle(PERIOD[first_mode])
    plan.set_mode(mode, plan.time - PERIOD[first_mode] / 2)
    plan.cycle(PERIOD[mode], 2)
    end = plan.run(mode, [code])
    plan.cycle(PERIOD[mode], CLOCK_AFTER)
    return plan, end, end + SETTLE_ROOM[mode] + HOLD


def conversion(setting, trims, mode, code, hot):
    plan, end, stop = conversion_plan(trims, mode, code, mode == "fast")
    title = f"bourdac hold, {mode}, code {FAR[code]} then {code}, trim {trims[mode]}"
    return simulate(setting, f"hold_{mode}_{code}", title, plan, mode, end, stop, hot)


def mode_change(setting, hot):
    (first_mode, first_code, first_trim), (mode, code, trim) = CHANGE["before"], CHANGE["after"]
    plan, end, stop = change_plan()
    title = f"bourdac hold, {first_mode} code {first_code} at trim {first_trim}, then {mode} code {code} at trim {trim}"
    return simulate(setting, "hold_change", title, plan, mode, end, stop, hot)


def main():
    os.nice(NICENESS)
    setting = spice.Setting()
    try:
        code = int(float(os.environ["SIGNOFF_CODE"]))
    except (KeyError, ValueError):
        raise spice.SimulationError("the hold bench needs the row's code in SIGNOFF_CODE") from None
    if code not in FAR:
        raise spice.SimulationError(f"the hold bench takes code 8 or 255, not {code}")
    core, _ = blocks.simulate(setting, WORKERS)
    trims = {mode: relaxation.pick_trim(core, mode) for mode in PERIOD}
    figures = {f"{mode}_trim": trim for mode, trim in trims.items()}
    with ThreadPoolExecutor(WORKERS) as pool:
        hot = setting.temp >= HOT
        runs = {mode: pool.submit(conversion, setting, trims, mode, code, hot) for mode in PERIOD}
        change = pool.submit(mode_change, setting, hot) if code == CHANGE["after"][1] else None
        for mode, future in runs.items():
            waves, end = future.result()
            settle = settled(waves, end, setting.vref)
            figures[f"{mode}_settle_us"] = 1e6 * settle
            if mode == "fast":
                drift, rc_drift = drifts(waves, end + settle, HOLD, setting.vref)
                figures |= {"drift_lsb": abs(drift), "signed_drift_lsb": drift, "rc_drift_lsb": rc_drift}
        if change:
            waves, end = change.result()
            settle = settled(waves, end, setting.vref)
            drift, rc_drift = drifts(waves, end + settle, HOLD, setting.vref)
            figures |= {"change_settle_us": 1e6 * settle, "change_drift_lsb": abs(drift), "change_signed_drift_lsb": drift,
                        "change_rc_drift_lsb": rc_drift}
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
