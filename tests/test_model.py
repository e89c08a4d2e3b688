import math
from pathlib import Path

import numpy as np
import pytest

from bourdac import measure
from model import bench, blocks, relaxation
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


def with_leg(core, c_leg):
    """The core with a leg capacitance on the fast path, held by a driver far stiffer than the line."""
    stiff = 1e-5 * core.fast.r_line
    return replace(core, fast=replace(core.fast, c_leg=c_leg, r_up=stiff, r_down=stiff))


def test_leg_charge_is_shared_at_the_release_after_the_msb_alone():
    c_leg = 48e-15
    bare = with_leg(ideal(), 0.0)
    legged = with_leg(ideal(), c_leg)
    held = relaxation.transfer(bare, "fast", 0)
    shared = relaxation.transfer(legged, "fast", 0)
    codes = np.arange(256)
    expected = held + c_leg * (VREF * (codes >> 7) - held) / (C + c_leg)
    assert shared == pytest.approx(expected, abs=1e-7)
    jump = (shared - held) / LSB
    assert jump[128] == pytest.approx(c_leg * (VREF - held[128]) / (C + c_leg) / LSB, rel=1e-3)
    assert jump[128] > 0.6 and jump[127] < -0.6

    # before the release the leg trades nothing with the RC node
    for core in (bare, legged):
        network, up, down, _ = relaxation.periods(core, "fast", 0)
        state = np.zeros(network.size)
        for bit in range(7):
            state = up @ (state - VREF) + VREF if bit % 2 else down @ state
        # bit 6 pulls down, so the leg stands at the driver's drop above 0
        if core is bare:
            before = state[network.rc]
        else:
            assert state[network.rc] == pytest.approx(before, abs=1e-6)
            assert state[0] == pytest.approx(0.0, abs=1e-5)


def test_leg_capacitance_is_taken_out_of_the_rc_node_when_switched_off():
    core = relaxation.without(with_leg(ideal(), 48e-15), "leg")
    assert core.fast.c_leg == 0.0
    assert core.c_base == pytest.approx(C + 48e-15)


def test_trim_switch_drop_leaves_the_rc_node_once_current_stops():
    c_bit, resistance = 2.8e-12, 850.0
    core = replace(ideal(), c_base=C - c_bit, c_trim=(1e-15,) * 7 + (c_bit,))
    switched = replace(core, r_trim=(0.0,) * 7 + (resistance,))
    network, up, _, hold = relaxation.periods(switched, "fast", 128)
    state = up @ (np.zeros(network.size) - VREF) + VREF
    current = (VREF - state[network.rc]) / (core.fast.r_line + core.fast.r_up)
    drop = state[network.rc] - (hold @ state)[network.rc]
    assert drop == pytest.approx(current * (c_bit / C) ** 2 * resistance, rel=0.03)
    # the charge is the same as without the switch, apart from the slightly longer tau
    plain = relaxation.transfer(core, "fast", 128)[128]
    assert relaxation.transfer(switched, "fast", 128)[128] == pytest.approx(plain, rel=2e-3)


def test_trim_pick_finds_the_code_that_sets_tau():
    core = ideal()
    units = 0.01 * C
    trimmed = replace(core, c_base=C - 37 * units, c_trim=tuple(units * 2 ** bit for bit in range(8)))
    assert relaxation.pick_trim(trimmed, "fast", range(20, 60)) == 37
    assert relaxation.pick_trim(trimmed, "fast", range(59, 19, -1)) == 37


def test_trim_capacitance_adds_its_bits_and_their_neighbours():
    core = replace(ideal(), c_trim=tuple(1e-15 * 2 ** bit for bit in range(8)))
    assert core.capacitance(5) - core.capacitance(0) == pytest.approx(5e-15)
    assert core.capacitance(255) - core.capacitance(0) == pytest.approx(255e-15)
    paired = replace(core, c_pair=(0.0,) * 6 + (-3e-15,))
    assert paired.capacitance(64) == pytest.approx(core.capacitance(64))
    assert paired.capacitance(128 + 32) == pytest.approx(core.capacitance(128 + 32))
    assert paired.capacitance(192) - core.capacitance(192) == pytest.approx(-3e-15)
    assert paired.capacitance(255) - core.capacitance(255) == pytest.approx(-3e-15)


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
    with pytest.raises(ModelError):
        replace(core, fast=replace(core.fast, c_leg=-1e-15)).check()
    with pytest.raises(ModelError):
        replace(core, r_trim=(0.0,) * 7 + (-1.0,)).check()
    with pytest.raises(ModelError):
        replace(core, r_trim=(0.0,) * 7).check()


# block results

SWITCH_OMEGA = 2 * math.pi * blocks.SWITCH_FREQUENCY


def capacitance_text(switch=850.0, loss=0.0):
    bare = [f"code{trim}" for trim in blocks.capacitance_codes()]
    loaded = ["fast0", "slow0"]
    bodies = ["body_fast", "body_slow"]
    lines = [f"v(vout_{name})-v(rc_{name}) = -1.2e-04" for name in loaded]
    lines += [f"switch_frequency = {blocks.SWITCH_FREQUENCY:.6e}"]
    lines += [f"cap_{name} = {6.7e-12 + 23e-15 * int(name[4:]):.9e}" for name in bare]
    lines += ["cap_fast0 = 6.72e-12", "cap_slow0 = 6.71e-12", "cap_body_fast = 5.4e-15", "cap_body_slow = 5.4e-14"]
    lines += [f"g_{name} = {2e-8 + (SWITCH_OMEGA * 23e-15 * int(name[4:])) ** 2 * switch + (loss if int(name[4:]) else 0):.9e}"
              for name in bare]
    lines += ["Index   v-sweep   i(vrc_fast0)", "0\t1.0e-01\t-1.0e-13", "1\t6.0e-01\t-2.0e-13", "2\t1.1e+00\t-4.0e-13"]
    return "\n".join(lines), bare + loaded + bodies, loaded, bare


def test_capacitance_run_is_read():
    text, names, loaded, bare = capacitance_text()
    capacitance, conductance, offsets, leakage = blocks.read_capacitance(text, names, loaded, bare)
    assert capacitance["code128"] - capacitance["code0"] == pytest.approx(128 * 23e-15)
    assert capacitance["fast0"] - capacitance["slow0"] == pytest.approx(1e-14)
    assert capacitance["body_slow"] == pytest.approx(10 * capacitance["body_fast"])
    assert conductance["code0"] == pytest.approx(2e-8)
    assert offsets["slow0"] == pytest.approx(-1.2e-4)
    assert leakage == pytest.approx([-1e-13, -2e-13, -4e-13])


def test_trim_array_reads_both_decks():
    text, names, loaded, bare = capacitance_text()
    array = "\n".join(line for line in text.splitlines() if line.startswith(("switch", "cap_code", "cap_body", "g_")))
    buffered = "\n".join(line for line in text.splitlines() if line not in array.splitlines())
    capacitance, conductance, leakage = blocks.trim_array([array, buffered], names, loaded, bare)
    assert capacitance["fast0"] == pytest.approx(6.72e-12)
    assert conductance["code128"] > conductance["code0"]
    assert leakage == pytest.approx([-1e-13, -2e-13, -4e-13])
    with pytest.raises(ModelError):
        blocks.trim_array([array], names, loaded, bare)
    with pytest.raises(ModelError):
        blocks.trim_array([buffered], names, loaded, bare)
    with pytest.raises(ModelError):
        blocks.trim_array([array, buffered.replace("= -1.2e-04", "= 0.2")], names, loaded, bare)


def test_switch_resistance_of_the_trim_bits():
    for loss in (0.0, 3e-12, -3e-12):
        text, names, loaded, bare = capacitance_text(switch=850.0, loss=loss)
        capacitance, conductance, _, _ = blocks.read_capacitance(text, names, loaded, bare)
        assert blocks.switch_resistance(capacitance, conductance) == pytest.approx(850.0, rel=1e-4)
    text, names, loaded, bare = capacitance_text(switch=425.0)
    capacitance, conductance, _, _ = blocks.read_capacitance(text, names, loaded, bare)
    assert blocks.switch_resistance(capacitance, conductance) == pytest.approx(425.0, rel=1e-4)
    text, *_ = capacitance_text(switch=0.0, loss=3e-12)
    capacitance, conductance, _, _ = blocks.read_capacitance(text, names, loaded, bare)
    with pytest.raises(ModelError):
        blocks.switch_resistance(capacitance, conductance)


def test_garbled_or_missing_capacitance_run_fails():
    text, names, loaded, bare = capacitance_text()
    with pytest.raises(ModelError):
        blocks.read_capacitance(text.replace("cap_code16 =", "cap_code16 :"), names, loaded, bare)
    with pytest.raises(ModelError):
        blocks.read_capacitance(text.replace("cap_body_slow", "cap_body"), names, loaded, bare)
    with pytest.raises(ModelError):
        blocks.read_capacitance(text.replace("g_code64 =", "g_code64"), names, loaded, bare)
    with pytest.raises(ModelError):
        blocks.read_capacitance(text.replace("switch_frequency = 1.0", "switch_frequency = 5.05"), names, loaded, bare)
    with pytest.raises(ModelError):
        blocks.read_capacitance(text.replace("2\t1.1e+00\t-4.0e-13", ""), names, loaded, bare)
    with pytest.raises(ModelError):
        blocks.read_capacitance(text + "\ncap_fast0 = 1e-12", names, loaded, bare)
    with pytest.raises(ModelError):
        blocks.read_capacitance(text.replace("v(vout_slow0)-v(rc_slow0)", "v(vout_slow0)"), names, loaded, bare)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "no_such_model_run.txt", ["rc", "leg"])


# line bodies

def test_line_bodies_are_read_from_the_netlist():
    bodies = blocks.line_bodies((CASES / "model_lines.spice").read_text())
    assert [line.split()[0] for line in bodies["fast"] if line.startswith("x")] == ["xbody_fast_X2", "xbody_fast_X1"]
    assert [line.split()[0] for line in bodies["slow"] if line.startswith("x")] == ["xbody_slow_X3", "xbody_slow_X4", "xbody_slow_X5"]
    assert len([line for line in bodies["fast"] if line.startswith("cbody")]) == 4
    assert len([line for line in bodies["slow"] if line.startswith("cbody")]) == 6
    assert "xbody_slow_X4 body_slow body_slow VSS sky130_fd_pr__res_high_po_0p35 l=7.07" in bodies["slow"]
    assert "cbody_fast_X1_a body_fast VSS 5.14815e-16 m={sw_fox_poly_cap}" in bodies["fast"]
    assert not any("Cw1" in line or "X6" in line for line in bodies["fast"] + bodies["slow"])


def test_broken_or_branching_lines_fail():
    text = (CASES / "model_lines.spice").read_text()
    with pytest.raises(ModelError):
        blocks.line_bodies(text.replace("X5 leg_s net_3", "X5 leg_x net_3"))
    with pytest.raises(ModelError):
        blocks.line_bodies(text.replace("X6 RC VSS sky130_fd_pr__cap_mim_m3_1", "X6 net_2 net_9 VSS sky130_fd_pr__res_high_po_0p35"))
    with pytest.raises(ModelError):
        blocks.line_bodies(text.replace("X3 RC net_2", "X3 RC leg_f"))
    with pytest.raises(ModelError):
        blocks.line_bodies(text.replace("cbody_X4_a net_2 VSS", "cbody_X4_a VDD VSS"))
    with pytest.raises(ModelError):
        blocks.line_bodies("* no line\n.subckt core RC\n.ends core\n")
    with pytest.raises(ModelError):
        blocks.line_bodies(text + text.replace(".subckt core", ".subckt other"))


def test_lines_of_the_schematic_are_found_in_their_subcircuit():
    text = (CASES / "model_lines.spice").read_text()
    wrapped = text.replace(".subckt core VDD VSS VREF UP_F DN_F UP_S DN_S CLR TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 RC",
                           ".subckt rcnet VSS leg_f leg_s RC")
    wrapped += ".subckt bias VDD VSS IREF\nxr1 net_1 net_3 VSS sky130_fd_pr__res_high_po_0p35 l=20\n.ends bias\n"
    bodies = blocks.line_bodies(wrapped)
    assert [line.split()[0] for line in bodies["fast"] if line.startswith("x")] == ["xbody_fast_X2", "xbody_fast_X1"]


# fit of the leg capacitance

class Corner:
    vref = VREF
    temp = 27.0


def planted_core(c_leg_fast, c_leg_slow):
    units = 23e-15
    fast = LinePath(1, 32e3, 5.4e-15, 300.0, 250.0, c_leg=c_leg_fast)
    slow = LinePath(10, 320e3, 54e-15, 3000.0, 2500.0, c_leg=c_leg_slow)
    return Core(fast, slow, 6.8e-12, tuple(units * 2 ** bit for bit in range(8)), VREF,
                r_trim=(850.0,) * 8, c_pair=tuple(-1e-15 * (1 + bit) for bit in range(7))).check()


def synthetic_blocks(core):
    """Block figures that the planted core itself gives, with the same gate edges after every release."""
    loaded = core.total(0)
    capacitance = {"fast0": loaded, "slow0": loaded, "code0": 6.7e-12,
                   "body_fast": core.fast.c_line, "body_slow": core.slow.c_line}
    conductance = {"code0": 2e-8}
    for bit in range(8):
        capacitance[f"code{1 << bit}"] = capacitance["code0"] + core.c_trim[bit]
        conductance[f"code{1 << bit}"] = 2e-8 + (SWITCH_OMEGA * core.c_trim[bit]) ** 2 * core.r_trim[bit]
    for bit in range(7):
        capacitance[f"code{3 << bit}"] = capacitance["code0"] + core.capacitance(3 << bit) - core.capacitance(0)
        conductance[f"code{3 << bit}"] = 2e-8
    runs, edge = {}, 0.01 * LSB
    for mode in ("fast", "slow"):
        path = getattr(core, mode)
        for trim in blocks.TRIMS:
            total = loaded + core.capacitance(trim) - core.capacitance(0)
            runs[mode, trim] = {
                "up_leg": 1.0, "up_rc": 0.5, "up_slope": 0.5 / (path.r_line * total),
                "up_start": 0.0, "up_end": blocks.one_period(core, mode, trim, path.r_up, 0.0, VREF),
                "down_start": VREF, "down_end": blocks.one_period(core, mode, trim, path.r_down, VREF, 0.0),
                "jump_up_half": blocks.release_jump(core, mode, trim, 0.0, VREF) + edge, "jump_up_full": edge,
                "jump_down_half": blocks.release_jump(core, mode, trim, VREF, 0.0) - edge, "jump_down_full": -edge,
                "clear_from": 1.0, "clear_left": 0.0}
    return capacitance, conductance, [0.0, 0.0, 0.0], runs


def test_fit_recovers_the_planted_leg_capacitance():
    planted = planted_core(48e-15, 20e-15)
    core, _ = blocks.parameters(Corner, *synthetic_blocks(planted))
    assert core.fast.c_leg == pytest.approx(48e-15, rel=0.01)
    assert core.slow.c_leg == pytest.approx(20e-15, rel=0.01)
    assert core.fast.c_line == pytest.approx(5.4e-15)
    assert core.fast.r_up == pytest.approx(300.0, rel=0.01)
    assert core.slow.r_down == pytest.approx(2500.0, rel=0.01)
    assert core.r_trim == pytest.approx((850.0,) * 8, rel=1e-6)
    assert core.c_pair == pytest.approx(planted.c_pair, rel=1e-6)
    assert core.total(0) == pytest.approx(planted.total(0))

    # the jumps of twice the leg give twice the leg, in either path
    core, _ = blocks.parameters(Corner, *synthetic_blocks(planted_core(96e-15, 10e-15)))
    assert core.fast.c_leg == pytest.approx(96e-15, rel=0.01)
    assert core.slow.c_leg == pytest.approx(10e-15, rel=0.01)


def test_fit_fails_without_a_line_body_or_with_jumps_beyond_reach():
    capacitance, conductance, leakage, runs = synthetic_blocks(planted_core(48e-15, 20e-15))
    with pytest.raises(ModelError):
        blocks.parameters(Corner, {**capacitance, "body_slow": 0.0}, conductance, leakage, runs)
    with pytest.raises(KeyError):
        blocks.parameters(Corner, {key: value for key, value in capacitance.items() if key != "body_fast"},
                          conductance, leakage, runs)
    far = dict(runs)
    far["fast", 0] = {**runs["fast", 0], "jump_up_half": 50 * runs["fast", 0]["jump_up_half"]}
    far["fast", 255] = {**runs["fast", 255], "jump_up_half": 50 * runs["fast", 255]["jump_up_half"]}
    with pytest.raises(ModelError):
        blocks.parameters(Corner, capacitance, conductance, leakage, far)


def ideal_path_waves(tau, period, step=1e-10):
    """V(rc) and the leg of the model's schedule on an ideal single-pole path, both 0.3 ns after each step."""
    starts, stop = blocks.instants()
    time = np.arange(0, stop * period, step)
    rc, leg = np.zeros(len(time)), np.zeros(len(time))
    value = 0.0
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


# steps at the carries against the core

def test_carry_steps_of_the_core_and_the_model():
    codes = [0, 63, 64, 127, 128, 191, 192, 255]
    core = [0.0, 0.1, -0.4, -0.2, 0.2, 0.2, -0.4, 0.0]
    model = [0.0, 0.1, -0.3, -0.2, 0.3, 0.2, -0.25, 0.0]
    carries, gap = bench.carry_steps(core, model, codes)
    assert carries[64] == pytest.approx((-0.5, -0.4))
    assert carries[128] == pytest.approx((0.4, 0.5))
    assert carries[192] == pytest.approx((-0.6, -0.45))
    assert gap == pytest.approx(0.15)
    # the larger gap wins whichever carry holds it and whatever its sign
    codes = [63, 64, 127, 128, 191, 192]
    flat = [0.0] * 6
    _, gap = bench.carry_steps(flat, [0.0, 0.3, 0.0, 0.0, 0.0, -0.1], codes)
    assert gap == pytest.approx(0.3)
    _, gap = bench.carry_steps(flat, [0.0, 0.1, 0.0, 0.0, 0.0, -0.3], codes)
    assert gap == pytest.approx(0.3)


def test_carry_steps_need_every_carry():
    with pytest.raises(ModelError):
        bench.carry_steps([0.0, 0.1, 0.2], [0.0, 0.1, 0.2], [63, 64, 128])
    with pytest.raises(measure.MeasurementError):
        bench.carry_steps([0.0, 0.1], [0.0, 0.1], [63, 65])
