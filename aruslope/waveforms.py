"""Waveforms that a deck writes with wrdata, their level crossings, and a deviation from a prediction."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, count, least_rows=10, repeats=False):
    """Time and count signals from the time and value pairs that wrdata writes, one time axis for all.

    wrdata prints times to nine digits, which late in a long run merges the sub-picosecond steps after a
    breakpoint. With repeats, of the samples at one printed time the last is kept.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path} is garbled ({error})") from None
    if data.shape[0] < least_rows or data.shape[1] != 2 * count:
        raise WaveformError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not {count} time and value pairs")
    times = data[:, 0]
    gaps = np.diff(times)
    if any(not np.array_equal(times, data[:, 2 * index]) for index in range(1, count)) \
            or np.any(gaps < 0 if repeats else gaps <= 0):
        raise WaveformError(f"{path} does not hold one rising time axis")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds values that are not finite")
    keep = np.append(gaps > 0, True)
    return times[keep], [data[keep, 2 * index + 1] for index in range(count)]


def crossings(times, values, level, rising, start=-math.inf, stop=math.inf):
    """Times in [start, stop] where values cross level in the given direction, interpolated."""
    found = []
    inside = np.nonzero((times >= start) & (times <= stop))[0]
    for index in inside[:-1]:
        first, second = values[index], values[index + 1]
        if (first < level <= second) if rising else (first > level >= second):
            found.append(float(times[index] + (level - first) * (times[index + 1] - times[index]) / (second - first)))
    return found


def deviation(measured, predicted):
    """Deviation of a measured figure from its prediction, in % of the prediction."""
    if not predicted or not math.isfinite(predicted):
        raise WaveformError(f"the prediction is {predicted!r}, not a finite number other than zero")
    return 100 * abs(measured - predicted) / abs(predicted)
