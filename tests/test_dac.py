from types import SimpleNamespace

import numpy as np
import pytest

from benches import dac
from benches.dac import by_code, linearity, section, sweep_figures, sweep_plan, write_codes
from bourdac.measure import MeasurementError
from bourdac.plots import read_codes

VREF = 1.2
LSB = VREF / 256


@pytest.fixture
def ideal_model(monkeypatch):
    """The model's conversion replaced by an ideal one, every code held at code * LSB whatever came before."""
    monkeypatch.setattr(dac.relaxation, "sequence", lambda core, mode, trim, codes: np.asarray(codes) * LSB)


def frames_of(plan, value):
    return [[value(previous, code) for previous, code in zip([None, *codes], codes)] for codes in plan]


# runs over the 256 codes

def test_every_run_opens_with_the_codes_before_its_first():
    plan = sweep_plan(4)
    assert [codes[:4] for codes in plan] == [[253, 254, 255, 0], [61, 62, 63, 64], [125, 126, 127, 128], [189, 190, 191, 192]]
    assert [len(codes) for codes in plan] == [67, 67, 67, 70]
    assert plan[-1][-4:] == [255, 128, 0, 128]
    assert sweep_plan(1)[0][:5] == [253, 254, 255, 0, 1]
    with pytest.raises(ValueError):
        sweep_plan(3)


def test_codes_are_taken_after_the_code_below_them():
    plan = sweep_plan(4)
    held, history = by_code(plan, frames_of(plan, lambda previous, code: code + (previous or 0) / 1000))
    assert held[0] == pytest.approx(0.255)
    assert held[64] == pytest.approx(64.063)
    assert held[128] == pytest.approx(128.127)
    assert held[192] == pytest.approx(192.191)
    assert history == pytest.approx({127: 128.127, 255: 128.255, 0: 128.0})
    opened = frames_of(plan, lambda previous, code: code + (previous or 0) / 1000)
    for run in opened:
        run[:3] = [float("nan")] * 3
    assert by_code(plan, opened) == (held, history)
    single = sweep_plan(1)
    assert by_code(single, frames_of(single, lambda previous, code: code + (previous or 0) / 1000)) == (held, history)


def test_missing_or_garbled_frames_fail():
    plan = sweep_plan(4)
    values = frames_of(plan, lambda previous, code: float(code))
    with pytest.raises(MeasurementError, match="frames"):
        by_code(plan, [values[0][:-1], *values[1:]])
    with pytest.raises(MeasurementError, match="not converted"):
        by_code(plan[1:], values[1:])
    values[2][5] = float("nan")
    with pytest.raises(MeasurementError, match="finite"):
        by_code(plan, values)


# linearity of held values

def test_linearity_of_a_known_step():
    held = np.arange(256) * LSB
    held[192:] += 0.3 * LSB
    found = linearity(held)
    mean = (255 + 0.3) / 255
    assert found["dnl"] == pytest.approx((1.3 / mean - 1, 192))
    assert found["carries"][192] == pytest.approx(1.3 / mean - 1)
    assert found["carries"][64] == pytest.approx(1 / mean - 1)
    # the end-point line runs above the codes below the step
    assert found["inl"] == pytest.approx((191 * 0.3 / 255.3, 191))
    assert found["bends"][191] < 0 < found["bends"][192]
    assert len(found["steps"]) == 256 and found["steps"][0] == 0.0


def test_halved_step_reads_minus_half():
    held = np.arange(256) * LSB
    held[64:] -= 0.5 * LSB
    held[192:] += 0.5 * LSB
    found = linearity(held)
    assert found["dnl"] == pytest.approx((0.5, 64))
    assert found["carries"][64] == pytest.approx(-0.5)
    assert found["carries"][192] == pytest.approx(0.5)
    assert found["carries"][128] == pytest.approx(0.0, abs=1e-12)
    assert found["inl"][0] == pytest.approx(0.5)
    assert 64 <= found["inl"][1] < 192
    assert found["bends"][100] == pytest.approx(-0.5)


def test_swapped_pair_is_seen_with_its_signs():
    held = np.arange(256) * LSB
    held[[191, 192]] = held[[192, 191]]
    found = linearity(held)
    assert found["dnl"] == pytest.approx((2.0, 192))
    assert found["steps"][191] == pytest.approx(1.0)
    assert found["carries"][192] == pytest.approx(-2.0)
    assert found["inl"][0] == pytest.approx(1.0)


def test_linearity_refuses_short_garbled_or_falling_curves():
    held = np.arange(256) * LSB
    with pytest.raises(MeasurementError):
        linearity(held[:-1])
    with pytest.raises(MeasurementError):
        linearity(np.where(np.arange(256) == 77, np.nan, held))
    with pytest.raises(MeasurementError, match="rise"):
        linearity(held[::-1])


# figures of one mode

def sweep_case(offset):
    """Runs of ideal held values, raised by offset from code 128 up, with no model core behind them."""
    plan = sweep_plan(4)
    runs = []
    for codes in plan:
        held = [(code + (offset if code >= 128 else 0.0)) * LSB for code in codes]
        vdd = [1e-12] * len(codes)
        vref = [(2 - ((code - 171) / 171) ** 2) * 1e-12 for code in codes]
        runs.append((held, vdd, vref))
    setting = SimpleNamespace(trims={"fast": 0}, vref=VREF)
    return setting, None, plan, runs


def test_sweep_figures_of_a_known_case(ideal_model):
    setting, core, plan, runs = sweep_case(0.2)
    figures, rows = sweep_figures(setting, core, "fast", plan, runs, 2.0)
    assert figures["fast_model_dnl_lsb"] < 1e-6
    assert figures["fast_core_step128_lsb"] == pytest.approx(0.2, abs=2e-3)
    assert figures["fast_core_dnl_code"] == 128
    assert figures["fast_model_steps_lsb"] == pytest.approx(0.2, abs=2e-3)
    assert figures["fast_code128_history_lsb"] < 1e-6
    assert figures["fast_code128_after255_lsb"] == pytest.approx(0.2, abs=1e-6)
    # 1 pJ a frame at 500 kS/s is 0.5 uW, and code 171 takes 2 pJ from VREF
    assert figures["fast_core_vdd_power_uw"] == pytest.approx(0.5)
    assert figures["fast_vdd_power_uw"] == pytest.approx(2.5)
    assert figures["fast_worst_power_uw"] == pytest.approx(2.5 + 1.0)
    assert figures["fast_worst_power_code"] == 171
    assert figures["fast_power_uw"] == pytest.approx(figures["fast_vdd_power_uw"] + figures["fast_vref_power_uw"])
    assert [row["code"] for row in rows] == list(range(256))


def test_sweep_figures_see_a_history_on_code_128(ideal_model):
    setting, core, plan, runs = sweep_case(0.0)
    last = runs[-1]
    held = list(last[0])
    held[-3] += 0.04 * LSB
    held[-1] -= 0.03 * LSB
    runs[-1] = (held, *last[1:])
    figures, _ = sweep_figures(setting, core, "fast", plan, runs, 0.0)
    assert figures["fast_code128_history_lsb"] == pytest.approx(0.07, abs=1e-6)
    assert figures["fast_code128_after255_lsb"] - figures["fast_code128_after127_lsb"] == pytest.approx(0.04, abs=1e-6)


def test_table_round_trip_and_garbled_table(tmp_path, ideal_model):
    rows = []
    for mode in ("fast", "slow"):
        setting, core, plan, runs = sweep_case(0.1)
        rows += sweep_figures(setting, core, "fast", plan, runs, 1.0)[1]
        for row in rows[-256:]:
            row["mode"] = mode
    path = tmp_path / "core_codes.csv"
    write_codes(path, rows)
    table = read_codes(path)
    assert table["slow"]["core_dnl_lsb"][128] == pytest.approx(0.1, abs=2e-3)
    assert table["fast"]["code"] == list(range(256))
    with pytest.raises(MeasurementError, match="no table"):
        read_codes(tmp_path / "absent.csv")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        read_codes(path)
    lines[5] = lines[5].replace("fast,0,4,", "fast,0,four,")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_codes(path)


# whole-DAC sections

def test_section_keeps_the_sample_after_the_last_hold():
    period = 2e-6
    time = np.array([-1.2e-6, -0.9e-6, 0.0, 20e-6, 39.957e-6, 40.007e-6, 40.9e-6, 41.1e-6])
    kept = time[section(time, [0.0, 20e-6], period)]
    assert list(kept) == list(time[1:7])
    assert kept[-1] > 20e-6 + 9.98 * period
