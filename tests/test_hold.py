import math

import numpy as np
import pytest

from benches.hold import FAR, HOLD, PERIOD, change_plan, conversion_plan, drifts, frame_end, settled
from bourdac.frames import Plan, frame_signals
from bourdac.measure import MeasurementError

VREF = 1.2
LSB = VREF / 256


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


def busy_wave(falls, stop=20e-6, step=1e-9):
    time = np.arange(0, stop, step)
    busy = np.zeros_like(time)
    for rise, fall in falls:
        busy[(time >= rise) & (time < fall)] = 1.8
    return {"time": time, "busy": busy}


def test_frame_end_takes_the_last_fall_of_busy():
    waves = busy_wave([(1e-6, 3e-6), (5e-6, 7.0001e-6)])
    assert frame_end(waves, 0.9, 7e-6, 200e-9) == pytest.approx(7.0001e-6, abs=2e-9)
    with pytest.raises(MeasurementError, match="does not fall"):
        frame_end(waves, 0.9, 3e-6, 200e-9)


def test_frame_end_refuses_a_missing_fall():
    with pytest.raises(MeasurementError, match="does not fall"):
        frame_end(busy_wave([]), 0.9, 7e-6, 200e-9)
    with pytest.raises(MeasurementError, match="does not fall"):
        frame_end(busy_wave([(1e-6, 30e-6)]), 0.9, 7e-6, 200e-9)


def test_reset_holds_the_sequencer_for_two_edges():
    plan = Plan.reset({"fast": 97, "slow": 98}, "slow")
    period = PERIOD["slow"]
    assert plan.time == pytest.approx(4 * period)
    assert plan.signals["RST_N"].level(2 * period) == 0
    assert plan.signals["RST_N"].level(3 * period) == 1
    assert plan.signals["SPEED"].level(0.0) == 0
    # trim 98 is 0b01100010
    assert [plan.signals[f"TRIM{bit}"].level(0.0) for bit in range(8)] == [0, 1, 0, 0, 0, 1, 1, 0]


def test_conversion_plan_takes_the_far_code_first():
    plan, end, stop = conversion_plan({"fast": 97, "slow": 98}, "fast", 8, True)
    period = PERIOD["fast"]
    first, second = plan.frames
    assert (first[1], second[1]) == (FAR[8], 8)
    assert second[2] - first[2] == pytest.approx(10 * period)
    assert end == pytest.approx(second[2] + 10 * period)
    assert stop - end > HOLD
    assert conversion_plan({"fast": 97, "slow": 98}, "fast", 8, False)[2] - end < HOLD
    # code 8 is on the inputs when the second frame is accepted, START low after it
    assert [plan.signals[f"CODE{bit}"].level(second[2]) for bit in range(8)] == [0, 0, 0, 1, 0, 0, 0, 0]
    assert plan.signals["START"].level(second[2] + period) == 0


def test_change_plan_turns_trim_bit_5_off_while_idle():
    plan, end, stop = change_plan()
    (slow_mode, slow_code, slow_start), (fast_mode, fast_code, fast_start) = plan.frames
    assert (slow_mode, slow_code, fast_mode, fast_code) == ("slow", 255, "fast", 8)
    idle = fast_start - 1.5 * PERIOD["fast"]
    assert idle > slow_start + 10 * PERIOD["slow"]
    assert plan.signals["SPEED"].level(slow_start) == 0 and plan.signals["SPEED"].level(fast_start) == 1
    assert plan.signals["TRIM5"].level(slow_start) == 1 and plan.signals["TRIM5"].level(fast_start) == 0
    assert plan.signals["TRIM1"].level(slow_start) == 0 and plan.signals["TRIM1"].level(fast_start) == 1
    assert stop - end > HOLD


def test_frame_sources_follow_the_change_plan():
    plan, end, stop = change_plan()
    (_, _, slow_start), (_, _, fast_start) = plan.frames
    signals = {signal.name: signal for signal in frame_signals(plan.frames, plan.trims)}
    fast, slow = PERIOD["fast"], PERIOD["slow"]
    # code 255 drives the slow leg up in every bit period, code 8 the fast leg only in bit 3
    assert signals["UP_S"].level(slow_start + 1.5 * slow) == 1
    assert signals["UP_F"].level(slow_start + 1.5 * slow) == 0
    assert signals["UP_F"].level(fast_start + 4.5 * fast) == 1
    assert signals["UP_F"].level(fast_start + 3.5 * fast) == 0
    assert signals["DN_F"].level(fast_start + 3.5 * fast) == 1
    # every trim switch closes in each clear period, then takes the frame's own trim
    assert signals["TQ5"].level(slow_start + 5 * slow) == 1
    assert signals["TQ5"].level(fast_start + 0.5 * fast) == 1
    assert signals["TQ5"].level(fast_start + 1.5 * fast) == 0
    assert signals["TQ1"].level(slow_start + 5 * slow) == 0
    assert signals["TQ1"].level(fast_start + 1.5 * fast) == 1
    assert signals["SPEED"].level(slow_start) == 0 and signals["SPEED"].level(fast_start) == 1
    assert signals["UP_F"].level(end + fast) == 0 and signals["DN_F"].level(end + fast) == 0
