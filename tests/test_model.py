import math
from pathlib import Path

import numpy as np
import pytest

from bourdac import measure
from model import blocks, relaxation
from model.relaxation import Core, ModelError, Path as LinePath, replace

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-9
C = 9e-12
VREF = 1.2
LSB = VREF / 256


def ideal(ratio=math.log(2), c_line=0.0):
    """A core whose fast path has T/tau = ratio at trim code 0, with a lumped line and an even driver."""
    resistance = PERIOD / ratio / C
    fast = LinePath(1, 0.99 * resistance, c_line, 0.01 * resistance, 0.01 * resistance)
    slow = LinePath(10, 9.9 * resistance, 0.0, 0.1 * resistance, 0.1 * resistance)
    return Core(fast, slow, C - c_line, (1e-15,) * 8, VREF).check()


# conversion

def test_ideal_line_at_ln2_gives_no_error():
    held = relaxation.transfer(ideal(), "fast", 0)
    assert np.abs(relaxation.code_error(held, VREF)).max() < 1e-6


def test_halved_tau_gives_quarter_decay_per_period():
    held = relaxation.transfer(ideal(2 * math.log(2)), "fast", 0)
    for code in (1, 128, 255, 170):
        expected = sum((code >> bit & 1) * 0.75 * 0.25 ** (7 - bit) for bit in range(8)) * VREF
        assert held[code] == pytest.approx(expected, abs=1e-9)
    assert relaxation.code_error(held, VREF)[128] == pytest.approx(0.75 * 256 - 128, abs=1e-6)


def test_bits_go_least_significant_first():
    held = relaxation.convert(ideal(), "fast", 0, [1, 128])
    assert held / LSB == pytest.approx([1, 128], abs=1e-6)
    # an msb-first order would have put code 1 at 128 and code 128 at 1
    assert relaxation.code_error(held[::-1], VREF, [1, 128]) == pytest.approx([127, -127], abs=1e-6)


def test_release_charge_moves_the_midscale_step_by_its_size():
    core = ideal()
    one, zero = 0.3 * C * LSB, -0.1 * C * LSB
    charged = replace(core, fast=replace(core.fast, q_one=one, q_zero=zero))
    before = relaxation.transfer(core, "fast", 0)
    after = relaxation.transfer(charged, "fast", 0)
    step = (after[128] - after[127]) - (before[128] - before[127])
    assert step / LSB == pytest.approx(0.4, abs=1e-3)
    assert (after[127] - before[127]) / LSB == pytest.approx(-0.1, abs=1e-3)


def test_line_charge_lands_at_release_with_the_sign_of_the_last_drive():
    held = relaxation.transfer(ideal(c_line=40e-15), "fast", 0)
    steps = relaxation.code_error(held, VREF)
    assert steps[128] - steps[127] > 0.4
    assert steps[128] > 0 > steps[127]


def test_trim_pick_finds_the_code_that_sets_tau():
    core = ideal()
    units = 0.01 * C
    trimmed = replace(core, c_base=C - 37 * units, c_trim=tuple(units * 2 ** bit for bit in range(8)))
    assert relaxation.pick_trim(trimmed, "fast", range(20, 60)) == 37
    assert relaxation.pick_trim(trimmed, "fast", range(59, 19, -1)) == 37


def test_trim_capacitance_adds_its_bits():
    core = replace(ideal(), c_trim=tuple(1e-15 * 2 ** bit for bit in range(8)))
    assert core.capacitance(5) - core.capacitance(0) == pytest.approx(5e-15)
    assert core.capacitance(255) - core.capacitance(0) == pytest.approx(255e-15)


# linearity figures

def test_dnl_and_inl_of_a_known_curve():
    held = np.arange(256) * LSB
    held[128:] += 0.5 * LSB
    held[-1] -= 0.5 * LSB
    assert relaxation.dnl(held)[127] == pytest.approx(0.5, abs=1e-9)
    assert relaxation.dnl(held)[254] == pytest.approx(-0.5, abs=1e-9)
    assert relaxation.inl(held)[200] == pytest.approx(0.5, abs=1e-9)
    assert relaxation.worst([0.1, -0.7, 0.3]) == (0.7, 1)
    assert relaxation.worst([0.7, -0.1, -0.3]) == (0.7, 0)


def test_falling_curve_is_refused():
    with pytest.raises(ModelError):
        relaxation.dnl(np.arange(256)[::-1] * LSB)
    with pytest.raises(ModelError):
        relaxation.inl(np.zeros(256))


def test_ktc_noise_of_nine_picofarads():
    core = replace(ideal(), temp=26.85)
    assert relaxation.ktc_noise_lsb(core, 0) * LSB == pytest.approx(math.sqrt(1.380649e-23 * 300 / C), rel=1e-3)


def test_jitter_of_code_one_from_its_two_edges_and_the_release():
    core = ideal()
    tau = PERIOD / math.log(2)
    held = relaxation.transfer(core, "fast", 0)[1]
    expected = math.sqrt((VREF / tau / 256) ** 2 + (VREF / tau / 128) ** 2 + (held / tau) ** 2) * 1e-10 / LSB
    assert relaxation.jitter_lsb(core, "fast", 0, 1e-10, [1])[0] == pytest.approx(expected, rel=1e-6)


def test_bad_parameters_are_refused():
    core = ideal()
    with pytest.raises(ModelError):
        replace(core, fast=replace(core.fast, r_up=-1.0)).check()
    with pytest.raises(ModelError):
        replace(core, c_trim=(1e-15,) * 7).check()
    with pytest.raises(ModelError):
        replace(core, leakage=(float("nan"),)).check()
    with pytest.raises(ModelError):
        relaxation.convert(core, "fast", 0, [256])


# block results

def capacitance_text():
    bare = [f"code{trim}" for trim in blocks.capacitance_codes()]
    loaded = ["fast0", "slow0"]
    lines = [f"v(vout_{name})-v(rc_{name}) = -1.2e-04" for name in loaded]
    lines += [f"cap_{name} = {6.7e-12 + 23e-15 * int(name[4:]):.6e}" for name in bare]
    lines += ["cap_fast0 = 6.72e-12", "cap_slow0 = 6.71e-12"]
    lines += ["Index   v-sweep   i(vrc_fast0)", "0\t1.0e-01\t-1.0e-13", "1\t6.0e-01\t-2.0e-13", "2\t1.1e+00\t-4.0e-13"]
    return "\n".join(lines), bare + loaded, loaded


def test_capacitance_run_is_read():
    text, names, loaded = capacitance_text()
    capacitance, offsets, leakage = blocks.read_capacitance(text, names, loaded)
    assert capacitance["code128"] - capacitance["code0"] == pytest.approx(128 * 23e-15)
    assert capacitance["fast0"] - capacitance["slow0"] == pytest.approx(1e-14)
    assert offsets["slow0"] == pytest.approx(-1.2e-4)
    assert leakage == pytest.approx([-1e-13, -2e-13, -4e-13])


def test_garbled_or_missing_capacitance_run_fails():
    text, names, loaded = capacitance_text()
    with pytest.raises(ModelError):
        blocks.read_capacitance(text.replace("cap_code16 =", "cap_code16 :"), names, loaded)
    with pytest.raises(ModelError):
        blocks.read_capacitance(text.replace("2\t1.1e+00\t-4.0e-13", ""), names, loaded)
    with pytest.raises(ModelError):
        blocks.read_capacitance(text + "\ncap_fast0 = 1e-12", names, loaded)
    with pytest.raises(ModelError):
        blocks.read_capacitance(text.replace("v(vout_slow0)-v(rc_slow0)", "v(vout_slow0)"), names, loaded)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "no_such_model_run.txt", ["rc", "leg"])


def ideal_path_waves(tau, period, step=1e-10):
    """V(rc) and the leg of the model's schedule on an ideal single-pole path, both 0.3 ns after each step."""
    starts, stop = blocks.instants()
    time = np.arange(0, stop * period, step)
    rc, leg = np.zeros(len(time)), np.zeros(len(time))
    level, value = None, 0.0
    for (action, _), begin in zip(blocks.SCHEDULE, starts):
        inside = (time >= begin * period) & (time < (begin + _) * period)
        start = begin * period
        target = {"up": VREF, "down": 0.0, "clear": 0.0, "off": None}[action]
        for index in np.nonzero(inside)[0]:
            elapsed = time[index] - start
            if action == "clear":
                rc[index] = value * math.exp(-elapsed / 1e-9)
            elif target is None:
                rc[index] = value
            else:
                rc[index] = target + (value - target) * math.exp(-elapsed / tau)
            leg[index] = rc[index] if target is None else target
        end = (begin + _) * period
        if action == "clear":
            value = value * math.exp(-(end - start) / 1e-9)
        elif target is not None:
            value = target + (value - target) * math.exp(-(end - start) / tau)
    delay = 3
    leg = np.concatenate([np.zeros(delay), leg[:-delay]])
    rc = np.concatenate([np.zeros(delay), rc[:-delay]])
    return {"time": time, "rc": rc, "leg": leg}


def test_path_run_of_an_ideal_path_reads_one_halving_and_no_jumps():
    period = 200e-9
    waves = ideal_path_waves(period / math.log(2), period)
    figures = blocks.path_figures(waves, period, VREF)
    assert figures["up_start"] == pytest.approx(0.0, abs=2e-4)
    assert figures["up_end"] == pytest.approx(VREF / 2, abs=2e-3)
    assert figures["down_end"] == pytest.approx(VREF / 2, abs=2e-3)
    for key in ("jump_up_half", "jump_up_full", "jump_down_half", "jump_down_full"):
        assert abs(figures[key]) < 2e-3
    assert figures["clear_left"] == pytest.approx(0.0, abs=1e-6)


def test_path_run_without_leg_edges_fails():
    period = 200e-9
    waves = ideal_path_waves(period / math.log(2), period)
    waves["leg"] = np.zeros(len(waves["time"]))
    with pytest.raises(ModelError):
        blocks.path_figures(waves, period, VREF)
