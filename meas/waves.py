"""Waveform files and tone amplitudes."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or result that cannot give a figure."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.shape[1] != len(names) or any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: the first column does not rise")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def window(time, stop, periods, frequency):
    """Start of a window of whole periods of frequency that ends at stop, checked against the data."""
    start = stop - periods / frequency
    if periods < 1 or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"a window of {periods} periods at {frequency:.6g} Hz ending at {stop:.6g} s "
                           f"does not fit the run from {time[0]:.6g} to {time[-1]:.6g} s")
    return start


def tone(time, value, frequency, stop, periods, points_per_period=64):
    """Complex peak amplitude of value at frequency, over whole periods ending at stop.

    The waveform is resampled on a uniform grid and weighted by a Hann window, so a DC drift or a tone
    a few bins away leaks far less than with a plain rectangle. The window's coherent gain is divided out.
    """
    if periods < 2:
        raise MeasureError("a Hann window needs two periods or more to keep DC out of the tone")
    start = window(time, stop, periods, frequency)
    count = int(periods * points_per_period)
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, value)
    weight = 0.5 - 0.5 * np.cos(2 * math.pi * (grid - start) / (stop - start))
    phasor = np.exp(-2j * math.pi * frequency * (grid - start))
    return 2 * np.sum(weight * samples * phasor) / np.sum(weight)


def average(time, value, stop, periods, frequency):
    """Mean of value over whole periods of frequency ending at stop, by the trapezoid rule."""
    start = window(time, stop, periods, frequency)
    grid = np.linspace(start, stop, int(periods * 64) + 1)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def db(ratio):
    if not ratio > 0:
        raise MeasureError(f"a ratio of {ratio} has no decibel value")
    return 20 * math.log10(ratio)


def dbm(peak_volts, ohms=100.0):
    """Power in dBm of a sine of this peak voltage across ohms."""
    if not peak_volts > 0:
        raise MeasureError(f"a peak of {peak_volts} V has no power")
    return 10 * math.log10(peak_volts ** 2 / (2 * ohms) / 1e-3)


def worst(values, key=min):
    """The worst of named values: (name, value). Fails on an empty set or a value that is not finite."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    for name, number in values.items():
        if not math.isfinite(number):
            raise MeasureError(f"{name} is {number}")
    name = key(values, key=values.get)
    return name, values[name]


def read_complex(path):
    """Complex columns of an ngspice wrdata file of AC vectors: a scale, then a real and an imaginary column each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    header = path.read_text().split("\n", 1)[0].split()
    names = header[1::2]
    if len(header) < 3 or len(header) % 2 == 0 or names != header[2::2]:
        raise MeasureError(f"{path}: the header {header} is not a scale and pairs of real and imaginary columns")
    table = read_table_rows(path, len(header))
    found = {header[0].lower(): table[:, 0]}
    for index, name in enumerate(names):
        found[name.lower()] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    return found


def read_table_rows(path, width):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines()[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header has {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unreadable number ({error})") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table


def edges(time, value, start):
    """Mean 10-90% rise and fall times of a two-level wave after start, in seconds, and its swing.

    The levels are the medians of the samples above and below the midpoint, and each crossing of the
    midpoint is timed from its 10% to its 90% point by interpolation.
    """
    inside = time >= start
    t, v = time[inside], value[inside]
    if t.size < 4:
        raise MeasureError("too few samples to time edges")
    middle = (v.max() + v.min()) / 2
    above, below = v[v > middle], v[v < middle]
    if not above.size or not below.size:
        raise MeasureError("the wave has no two levels")
    low, high = float(np.median(below)), float(np.median(above))
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)

    def crossing(index, level):
        return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])

    rises, falls = [], []
    for index in np.nonzero(np.diff(np.sign(v - middle)) != 0)[0]:
        rising = v[index + 1] > v[index]
        first, last = (ten, ninety) if rising else (ninety, ten)
        before, after = index, index + 1
        while before > 0 and (v[before] > first if rising else v[before] < first):
            before -= 1
        while after < v.size - 1 and (v[after] < last if rising else v[after] > last):
            after += 1
        if before == 0 or after == v.size - 1:
            continue
        (rises if rising else falls).append(crossing(after - 1, last) - crossing(before, first))
    if len(rises) < 2 or len(falls) < 2:
        raise MeasureError(f"found {len(rises)} rising and {len(falls)} falling edges, too few to time")
    return float(np.mean(rises)), float(np.mean(falls)), float(high - low)
