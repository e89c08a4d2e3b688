"""Code error, steps and frame energies of the core, read from ngspice waveforms."""

import math
from pathlib import Path

import numpy as np

FRAME_PERIODS = 10
BITS = 8


class MeasurementError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file as {name: array}, with the shared time axis under "time".

    wrdata writes a time column before every vector, so the file holds 2 * len(names) columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: not a wrdata table ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {table.shape[1]} columns in {table.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def rising_edges(time, wave, threshold):
    """Times where wave crosses threshold upwards, interpolated between samples."""
    above = wave >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    low, high = wave[index], wave[index + 1]
    return time[index] + (threshold - low) / (high - low) * (time[index + 1] - time[index])


def falling_edges(time, wave, threshold):
    return rising_edges(time, -wave, -threshold)


def value_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"no sample at {when:.6g} s: the waveform spans {time[0]:.6g} to {time[-1]:.6g} s")
    return float(np.interp(when, time, wave))


def held_values(time, rc, clear, period, frames, threshold):
    """V(rc) at the end of each frame's settling period, one per rising edge of the clear signal.

    The sample is taken a fiftieth of a period before the end, clear of the next frame's edges.
    """
    starts = rising_edges(time, clear, threshold)
    if len(starts) != frames:
        raise MeasurementError(f"{len(starts)} clear periods found, expected {frames}")
    ends = falling_edges(time, clear, threshold)
    for start in starts:
        width = ends[ends > start]
        if not len(width) or not 0.5 * period < width[0] - start < 1.5 * period:
            raise MeasurementError(f"the clear period starting at {start:.6g} s is not one bit period long")
    return [value_at(time, rc, start + (FRAME_PERIODS - 0.02) * period) for start in starts]


def code_errors(held, codes, vref):
    """Error of each held voltage against code * vref / 256, in LSB."""
    if len(held) != len(codes):
        raise MeasurementError(f"{len(held)} held values for {len(codes)} codes")
    lsb = vref / 2 ** BITS
    errors = []
    for value, code in zip(held, codes):
        if not 0 <= code < 2 ** BITS or not math.isfinite(value):
            raise MeasurementError(f"code {code} or its held value {value} is out of range")
        errors.append((value - code * lsb) / lsb)
    return errors


def worst(errors, codes):
    """(largest |error|, its code)."""
    if not errors:
        raise MeasurementError("no code errors")
    index = max(range(len(errors)), key=lambda at: abs(errors[at]))
    return abs(errors[index]), codes[index]


def largest(values, codes):
    """(largest value, its code)."""
    if not len(values) or len(values) != len(codes):
        raise MeasurementError(f"{len(values)} values for {len(codes)} codes")
    index = max(range(len(values)), key=lambda at: values[at])
    return values[index], codes[index]


def spread(held, vref):
    """Largest minus smallest of one code's held values, in LSB."""
    if len(held) < 2 or not all(math.isfinite(value) for value in held):
        raise MeasurementError(f"a spread needs two finite held values or more: {held}")
    return (max(held) - min(held)) / (vref / 2 ** BITS)


def adjacent_steps(errors, codes):
    """DNL between neighbouring codes of the list, in LSB, with the upper code of each pair."""
    steps, uppers = [], []
    for index in range(1, len(codes)):
        if codes[index] == codes[index - 1] + 1:
            steps.append(errors[index] - errors[index - 1])
            uppers.append(codes[index])
    if not steps:
        raise MeasurementError("no two neighbouring codes in the list")
    return steps, uppers


def settled_at(time, follower, source, start, band):
    """First time after start from which follower - source stays within band of its final value."""
    if time[-1] <= start:
        raise MeasurementError(f"the waveform ends at {time[-1]:.6g} s, before {start:.6g} s")
    gap = follower - source
    outside = np.nonzero((time >= start) & (np.abs(gap - gap[-1]) > band))[0]
    if not len(outside):
        return float(start)
    if outside[-1] >= len(time) - 2:
        raise MeasurementError("the output has not settled by the end of the waveform")
    return float(time[outside[-1] + 1])


def drift(time, wave, start, window, vref):
    """Change of the wave over the window after start, in LSB, with its sign."""
    lsb = vref / 2 ** BITS
    return (value_at(time, wave, start + window) - value_at(time, wave, start)) / lsb


def integral(time, wave, begin, end):
    if begin < time[0] or end > time[-1]:
        raise MeasurementError(f"no samples from {begin:.6g} to {end:.6g} s")
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    return float(np.trapezoid(np.interp(points, time, wave), points))


def frame_energies(time, current, supply, begins, length):
    """Energy that a supply delivers in each frame, in joules, from the current through its source.

    ngspice gives a source's current into its positive terminal, so a delivering supply reads negative.
    """
    return [-supply * integral(time, current, begin, begin + length) for begin in begins]

