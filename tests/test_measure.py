import math

import numpy as np
import pytest

from bourdac.measure import (MeasurementError, adjacent_steps, code_errors, drift, frame_energies,
                             held_values, largest, read_wrdata, rising_edges, settled_at, spread, worst)

VREF = 1.2
LSB = VREF / 256
PERIOD = 200e-9
TAU = PERIOD / math.log(2)
POINTS = 40


def relaxation(codes, tau=TAU, msb_first=False, offset=0.0, vdd=1.8):
    """Time, V(rc) and the clear signal of frames back to back, built from exact exponentials."""
    times, rc, clear = [], [], []
    value = 0.7
    for frame, code in enumerate(codes):
        bits = [(code >> bit) & 1 for bit in range(8)]
        if msb_first:
            bits.reverse()
        for period in range(10):
            start = (10 * frame + period) * PERIOD
            local = np.linspace(0, PERIOD, POINTS, endpoint=False)
            if period == 0:
                target, constant = 0.0, PERIOD / 30
            elif period <= 8:
                target, constant = bits[period - 1] * VREF, tau
            else:
                target, constant = value, tau
            wave = target + (value - target) * np.exp(-local / constant)
            value = target + (value - target) * math.exp(-PERIOD / constant)
            times.append(start + local)
            rc.append(wave + offset * (period == 9))
            clear.append(np.where((period == 0) & (local > 1e-9), vdd, 0.0))
    times.append([len(codes) * 10 * PERIOD])
    rc.append([value + offset])
    clear.append([0.0])
    return np.concatenate(times), np.concatenate(rc), np.concatenate(clear)


def ideal_errors(codes, tau=TAU, msb_first=False):
    decay = math.exp(-PERIOD / tau)
    errors = []
    for code in codes:
        bits = [(code >> bit) & 1 for bit in range(8)]
        if msb_first:
            bits.reverse()
        value = 0.0
        for bit in bits:
            value = bit * VREF + (value - bit * VREF) * decay
        errors.append((value - code * LSB) / LSB)
    return errors


def measure(codes, **options):
    time, rc, clear = relaxation(codes, **options)
    return code_errors(held_values(time, rc, clear, PERIOD, len(codes), 0.9), codes, VREF)


CODES = [0, 1, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 191, 192, 254, 255]


def test_exact_period_gives_no_error():
    assert max(map(abs, measure(CODES))) < 1e-6


def test_halved_tau():
    found = measure(CODES, tau=TAU / 2)
    expected = ideal_errors(CODES, tau=TAU / 2)
    assert found == pytest.approx(expected, abs=1e-6)
    # a quarter is kept per period, so the MSB alone lands at 3/4 of VREF: 64 LSB high
    assert found[CODES.index(128)] == pytest.approx(64, abs=1e-6)


def test_reversed_bit_order():
    found = measure([1, 128, 254], msb_first=True)
    assert found == pytest.approx([127, -127, 127 - 254], abs=1e-6)


def test_error_sign_follows_the_held_value():
    assert measure([100], offset=2 * LSB) == pytest.approx([2.0], abs=1e-6)
    assert measure([100], offset=-0.5 * LSB) == pytest.approx([-0.5], abs=1e-6)


def test_samples_at_the_end_of_the_settling_period():
    # a step in the last period shows only if the sample is taken late in the frame
    time, rc, clear = relaxation([64])
    late = time > 9.5 * PERIOD
    rc = rc + np.where(late, LSB, 0.0)
    assert code_errors(held_values(time, rc, clear, PERIOD, 1, 0.9), [64], VREF) == pytest.approx([1.0], abs=1e-6)


def test_worst_in_both_orders():
    assert worst([0.2, -0.7, 0.5], [1, 2, 3]) == (0.7, 2)
    assert worst([0.5, -0.7, 0.2], [3, 2, 1]) == (0.7, 2)
    assert worst([-0.3, 0.9], [5, 6]) == (0.9, 6)
    assert worst([0.9, -0.3], [6, 5]) == (0.9, 6)


def test_wrong_frame_count_fails():
    time, rc, clear = relaxation(CODES[:3])
    with pytest.raises(MeasurementError, match="3 clear periods"):
        held_values(time, rc, clear, PERIOD, 4, 0.9)


def test_short_waveform_fails():
    time, rc, clear = relaxation([5, 9])
    cut = time < 19 * PERIOD
    with pytest.raises(MeasurementError, match="no sample"):
        held_values(time[cut], rc[cut], clear[cut], PERIOD, 2, 0.9)


def test_clear_of_wrong_length_fails():
    time, rc, clear = relaxation([5])
    clear = np.where((time > 1e-9) & (time < 3 * PERIOD), 1.8, 0.0)
    with pytest.raises(MeasurementError, match="not one bit period"):
        held_values(time, rc, clear, PERIOD, 1, 0.9)


def test_code_count_must_match():
    with pytest.raises(MeasurementError):
        code_errors([0.1, 0.2], [1], VREF)
    with pytest.raises(MeasurementError):
        worst([], [])


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 2.0])
    assert rising_edges(time, wave, 0.5) == pytest.approx([0.5, 2.25])


def test_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    table = np.column_stack([time, time * 2, time, time * 3])
    path = tmp_path / "wave.txt"
    np.savetxt(path, table)
    waves = read_wrdata(path, ["a", "b"])
    assert waves["b"] == pytest.approx(time * 3)
    assert waves["a"] == pytest.approx(time * 2)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="no waveform"):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 nonsense\n")
    with pytest.raises(MeasurementError):
        read_wrdata(garbled, ["a"])
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 1\n1e-9 2\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(narrow, ["a", "b"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("1e-9 1\n0 2\n")
    with pytest.raises(MeasurementError, match="backwards"):
        read_wrdata(backwards, ["a"])


def test_settling_of_a_known_exponential():
    time = np.linspace(0, 20e-6, 20001)
    source = np.full_like(time, 0.6)
    follower = 0.6 + 0.002 + 0.1 * np.exp(-time / 1e-6)
    band = 0.1 * LSB
    found = settled_at(time, follower, source, 0.0, band)
    assert found == pytest.approx(1e-6 * math.log(0.1 / band), abs=2e-9)
    # a falling step settles at the same time
    assert settled_at(time, 1.2 - follower, 1.2 - source, 0.0, band) == pytest.approx(found, abs=2e-9)


def test_settling_follows_a_drifting_source():
    time = np.linspace(0, 20e-6, 2001)
    source = 0.3 + 1e3 * time
    assert settled_at(time, source + 0.001, source, 2e-6, 0.1 * LSB) == pytest.approx(2e-6)


def test_unsettled_output_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_at(time, time * 1e6, np.zeros(11), 0.0, 1e-4)
    with pytest.raises(MeasurementError, match="before"):
        settled_at(time, time, time, 2e-6, 1e-4)


def test_drift_has_its_sign_and_unit():
    time = np.linspace(0, 200e-6, 201)
    wave = 0.5 - 10.0 * time
    assert drift(time, wave, 50e-6, 100e-6, VREF) == pytest.approx(-1e-3 / LSB)
    assert drift(time, -wave, 50e-6, 100e-6, VREF) == pytest.approx(1e-3 / LSB)
    with pytest.raises(MeasurementError, match="no sample"):
        drift(time, wave, 150e-6, 100e-6, VREF)


def test_adjacent_steps_take_the_upper_minus_the_lower():
    steps, uppers = adjacent_steps([0.1, 0.3, -0.2, 0.4], [7, 8, 15, 16])
    assert steps == pytest.approx([0.2, 0.6])
    assert uppers == [8, 16]
    with pytest.raises(MeasurementError):
        adjacent_steps([0.1, 0.2], [1, 7])
    with pytest.raises(MeasurementError):
        adjacent_steps([0.5, 0.0], [128, 127])


def test_adjacent_steps_on_a_halved_tau():
    codes = [127, 128]
    steps, _ = adjacent_steps(measure(codes, tau=TAU / 2), codes)
    expected = ideal_errors(codes, tau=TAU / 2)
    assert steps == pytest.approx([expected[1] - expected[0]], abs=1e-6)




def test_largest_in_both_orders():
    assert largest([2.0, 3.5, -4.0], [10, 171, 12]) == (3.5, 171)
    assert largest([-4.0, 3.5, 2.0], [12, 171, 10]) == (3.5, 171)
    with pytest.raises(MeasurementError):
        largest([], [])
    with pytest.raises(MeasurementError):
        largest([1.0, 2.0], [1])


def test_spread_of_one_code_after_three_others():
    held = [128 * LSB, 128.03 * LSB, 127.98 * LSB]
    assert spread(held, VREF) == pytest.approx(0.05)
    assert spread(held[::-1], VREF) == pytest.approx(0.05)
    with pytest.raises(MeasurementError):
        spread([0.6], VREF)
    with pytest.raises(MeasurementError):
        spread([0.6, float("nan")], VREF)


def test_frame_energies_of_a_known_current():
    # 1 mA drawn from a 1.8 V supply for the first frame, a ramp from 0 to 2 mA over the second
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time <= 1e-6, -1e-3, -2e-3 * (time - 1e-6) / 1e-6)
    energies = frame_energies(time, current, 1.8, [0.0, 1e-6], 1e-6)
    assert energies == pytest.approx([1.8e-9, 1.8e-9], rel=1e-3)
    assert frame_energies(time, -current, 1.8, [0.0], 0.5e-6) == pytest.approx([-0.9e-9])
    with pytest.raises(MeasurementError, match="no samples"):
        frame_energies(time, current, 1.8, [1.5e-6], 1e-6)

