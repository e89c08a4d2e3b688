"""The hold bench: the far code, then the code, then 100 us of hold after VOUT has settled."""

import os
import sys

from bourdac import measure, spice
from bourdac.dac import PERIOD, core_deck, core_frames

MODE = "fast"
TRIM = 128
HOLD = 100e-6
SETTLE_ROOM = 15e-6
BAND_LSB = 0.1


def main():
    setting = spice.Setting()
    try:
        code = int(float(os.environ["SIGNOFF_CODE"]))
    except (KeyError, ValueError):
        raise spice.SimulationError("the hold bench needs the row's code in SIGNOFF_CODE") from None
    far = 255 if code < 128 else 0
    period = PERIOD[MODE]
    start = 5 * period
    end = start + 20 * period
    stop = end + SETTLE_ROOM + HOLD
    lines = core_deck(setting, f"bourdac hold, code {far} then {code}", core_frames([far, code], MODE, TRIM, start), stop, period,
                      ("v(vout)", "v(rc)"))
    lines += [".control", "run", "wrdata hold.txt v(vout) v(rc)", ".endc"]
    spice.run(setting.folder, "hold", lines)
    waves = measure.read_wrdata(setting.folder / "hold.txt", ["vout", "rc"])
    lsb = setting.vref / 2 ** measure.BITS
    settled = measure.settled_at(waves["time"], waves["vout"], waves["rc"], end, BAND_LSB * lsb)
    change = measure.drift(waves["time"], waves["vout"], settled, HOLD, setting.vref)
    rc_change = measure.drift(waves["time"], waves["rc"], settled, HOLD, setting.vref)
    print(f"settle_us = {1e6 * (settled - end):.6g}")
    print(f"drift_lsb = {abs(change):.6g}")
    print(f"signed_drift_lsb = {change:.6g}")
    print(f"rc_drift_lsb = {rc_change:.6g}")
    print(f"vout_minus_rc_mv = {1e3 * (waves['vout'][-1] - waves['rc'][-1]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
