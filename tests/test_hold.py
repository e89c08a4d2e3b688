import math

import numpy as np
import pytest

from benches.hold import drifts, merged, settled
from bourdac.frames import PERIOD, core_frames
from bourdac.measure import MeasurementError
from bourdac.stimulus import Signal

VREF = 1.2
LSB = VREF / 256


def change_signals():
    start = 1e-6
    second = start + 10 * PERIOD["slow"] + 2e-6
    signals = merged(core_frames([255], "slow", 224, start), core_frames([8], "fast", 222, second), second - 1e-6)
    return {signal.name: signal for signal in signals}, start, second


def test_mode_change_keeps_the_first_trim_until_the_next_clear():
    signals, start, second = change_signals()
    assert signals["SPEED"].level(second - 1.5e-6) == 0
    assert signals["SPEED"].level(second - 0.5e-6) == 1
    # bit 5 is on at trim 224 and off at trim 222; bit 1 the other way round
    assert signals["TQ5"].level(start + 5e-6) == 1
    assert signals["TQ5"].level(second - 0.5e-6) == 1
    assert signals["TQ5"].level(second + 0.5 * PERIOD["fast"]) == 1
    assert signals["TQ5"].level(second + 1.5 * PERIOD["fast"]) == 0
    assert signals["TQ1"].level(second - 0.5e-6) == 0
    assert signals["TQ1"].level(second + 1.5 * PERIOD["fast"]) == 1


def test_mode_change_moves_the_legs():
    signals, start, second = change_signals()
    # code 255 drives the slow leg up in every bit period, code 8 the fast leg only in bit 3
    assert signals["UP_S"].level(start + 1.5 * PERIOD["slow"]) == 1
    assert signals["UP_S"].level(second + 4.5 * PERIOD["fast"]) == 0
    assert signals["UP_F"].level(start + 1.5 * PERIOD["slow"]) == 0
    assert signals["UP_F"].level(second + 4.5 * PERIOD["fast"]) == 1
    assert signals["UP_F"].level(second + 3.5 * PERIOD["fast"]) == 0


def test_merge_refuses_overlap_and_strangers():
    with pytest.raises(ValueError, match="before"):
        merged(core_frames([255], "slow", 224, 1e-6), core_frames([8], "fast", 222, 5e-6), 10e-6)
    with pytest.raises(ValueError, match="not driven"):
        merged([Signal("CLR")], [Signal("CLR"), Signal("ODD")], 1e-6)


def follower(time, end, tau, step):
    rc = np.full_like(time, 0.6)
    vout = 0.6 + 0.002 + np.where(time < end, step, step * np.exp(-(time - end) / tau))
    return {"time": time, "vout": vout, "rc": rc}


def test_settling_after_the_frame_in_both_directions():
    time = np.linspace(0, 80e-6, 80001)
    end, tau = 5e-6, 2e-6
    expected = tau * math.log(0.3 / (0.1 * LSB))
    assert settled(follower(time, end, tau, 0.3), end, VREF) == pytest.approx(expected, abs=5e-9)
    assert settled(follower(time, end, tau, -0.3), end, VREF) == pytest.approx(expected, abs=5e-9)
    assert settled(follower(time, end, 2 * tau, 0.3), end, VREF) == pytest.approx(2 * expected, abs=5e-9)


def test_unsettled_follower_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError, match="not settled"):
        settled(follower(time, 1e-6, 20e-6, 0.3), 1e-6, VREF)
    with pytest.raises(MeasurementError, match="not settled"):
        settled(follower(time, 1e-6, 1.5e-6, 0.3), 1e-6, VREF)


def test_drifts_keep_sign_and_source():
    time = np.linspace(0, 200e-6, 2001)
    waves = {"time": time, "vout": 0.5 - 10.0 * time, "rc": 0.5 + 2.0 * time}
    vout, rc = drifts(waves, 50e-6, 100e-6, VREF)
    assert vout == pytest.approx(-1e-3 / LSB)
    assert rc == pytest.approx(0.2e-3 / LSB)
    with pytest.raises(MeasurementError, match="no sample"):
        drifts(waves, 150e-6, 100e-6, VREF)
