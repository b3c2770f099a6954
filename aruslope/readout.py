"""Pump counters and time latches outside the channel, in both time-counter modes."""

import bisect
import dataclasses
import math
import numbers
from typing import NamedTuple

# Allow this round-off (in packets) in the charge of train(), so that a train with a whole number
# of cycles per pump fires on the expected edge.
TOLERANCE = 1e-9


class ReadoutError(ValueError):
    pass


class Frame(NamedTuple):
    pumps: int
    first: int | None
    last: int | None


@dataclasses.dataclass(frozen=True)
class Series:
    reading: float
    pumps: int
    resolution: float


# input checks, shared with the calibration, which raises its own error
def number(value, name, error=ReadoutError):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise error(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise error(f"{name} must be finite, not {value!r}")
    return float(value)


def positive(value, name, error=ReadoutError):
    value = number(value, name, error)
    if value <= 0:
        raise error(f"{name} must be above zero, not {value!r}")
    return value


def whole(value, name, low, error=ReadoutError):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or value != math.floor(value):
        raise error(f"{name} must be a whole number, not {value!r}")
    if value < low:
        raise error(f"{name} must be at least {low}, not {value!r}")
    return int(value)


def _increasing(values, name, check):
    if values is None or isinstance(values, (str, bytes)):
        raise ReadoutError(f"the {name}s must be a sequence of numbers, not {values!r}")
    try:
        values = list(values)
    except TypeError:
        raise ReadoutError(f"the {name}s must be a sequence of numbers, not {values!r}") from None
    values = [check(value, f"{name} {index}") for index, value in enumerate(values)]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            raise ReadoutError(f"{name} {index} repeats {name} {index - 1} ({values[index]!r})")
        if values[index] < values[index - 1]:
            raise ReadoutError(f"the {name}s are not sorted: {name} {index} ({values[index]!r}) "
                               f"comes before {name} {index - 1} ({values[index - 1]!r})")
    return values


def _stamps(values):
    return _increasing(values, "stamp", lambda value, name: whole(value, name, 0))


def stamps(pump_edges, clock_edges):
    clock = _increasing(clock_edges, "clock edge", number)
    if len(clock) < 2:
        raise ReadoutError(f"the clock needs at least two rising edges to give a period, not {len(clock)}")
    pumps = _increasing(pump_edges, "pump edge", number)

    period = clock[-1] - clock[-2]
    if pumps and pumps[0] < clock[0]:
        raise ReadoutError(f"pump edge 0 at {pumps[0]!r} s comes before the first clock edge at {clock[0]!r} s")
    if pumps and pumps[-1] >= clock[-1] + period:
        raise ReadoutError(f"pump edge {len(pumps) - 1} at {pumps[-1]!r} s comes after the last clock cycle, "
                           f"which ends at {clock[-1] + period!r} s")

    result = [bisect.bisect_right(clock, time) - 1 for time in pumps]
    for index in range(1, len(result)):
        if result[index] == result[index - 1]:
            raise ReadoutError(f"pump edges {index - 1} and {index} fall in the same clock cycle {result[index]}")
    return result


# frame windows
def _windows(stamps, length, start, count):
    length = whole(length, "frame length", 1)
    start = whole(start, "frame start", 0)
    if count is None:
        if not stamps or stamps[-1] < start:
            raise ReadoutError(f"no pump is stamped at or after the frame start {start}, so the frame count must be given")
        count = (stamps[-1] - start) // length + 1
    else:
        count = whole(count, "frame count", 1)

    windows = []
    for index in range(count):
        begin = start + index * length
        windows.append((begin, bisect.bisect_left(stamps, begin), bisect.bisect_left(stamps, begin + length)))
    return windows


def frames(stamps, length, start=0, count=None):
    stamps = _stamps(stamps)
    result = []
    for _, low, high in _windows(stamps, length, start, count):
        if high == low:
            result.append(Frame(0, None, None))
        else:
            result.append(Frame(high - low, stamps[low], stamps[high - 1]))
    return result


def _unit(packet, frequency):
    return positive(packet, "packet") * positive(frequency, "clock frequency")


def restart(stamps, length, packet, frequency, start=0, count=None):
    unit = _unit(packet, frequency)
    result = []
    for frame in frames(stamps, length, start, count):
        if frame.pumps < 2:
            result.append(None)
        else:
            result.append((frame.pumps - 1) * unit / (frame.last - frame.first))
    return result


def _interpolated(pumps, first, last, begin, previous, unit):
    # A single pump on the frame start leaves 0 / 0 in the general form, whose limit is one packet over the gap.
    if pumps == 1:
        return unit / (first - previous)
    carried = (begin - previous) / (first - previous)
    return (pumps - carried) * unit / (last - begin)


def continuous(stamps, length, packet, frequency, start=0, count=None):
    unit = _unit(packet, frequency)
    stamps = _stamps(stamps)
    result = []
    for begin, low, high in _windows(stamps, length, start, count):
        pumps = high - low
        previous = stamps[low - 1] if low > 0 else None
        following = stamps[high] if high < len(stamps) else None

        if pumps == 0:
            reading = None if previous is None or following is None else unit / (following - previous)
        elif previous is None:
            reading = (pumps - 1) * unit / (stamps[high - 1] - stamps[low]) if pumps >= 2 else None
        else:
            reading = _interpolated(pumps, stamps[low], stamps[high - 1], begin, previous, unit)
        result.append(reading)
    return result


def series(stamps, start, stop, packet, frequency):
    unit = _unit(packet, frequency)
    stamps = _stamps(stamps)
    start = whole(start, "series start", 0)
    stop = whole(stop, "series stop", start + 1)

    low, high = bisect.bisect_left(stamps, start), bisect.bisect_left(stamps, stop)
    pumps = high - low
    resolution = unit / (stop - start)
    if pumps == 0:
        return Series(0.0, 0, resolution)

    if low > 0:
        reading = _interpolated(pumps, stamps[low], stamps[high - 1], start, stamps[low - 1], unit)
    elif pumps >= 2:
        reading = (pumps - 1) * unit / (stamps[high - 1] - stamps[low])
    else:
        raise ReadoutError(f"the series from cycle {start} to {stop} holds one pump and none before it, "
                           f"which gives no reading")
    return Series(reading, pumps, resolution)


def train(current, packet, frequency, cycles, charge=0.0):
    current = number(current, "current")
    packet = positive(packet, "packet")
    frequency = positive(frequency, "clock frequency")
    cycles = whole(cycles, "cycle count", 1)
    charge = number(charge, "starting charge")
    if current < 0:
        raise ReadoutError(f"current {current!r} A flows into IN, and the channel pumps only for current leaving it")
    full_scale = packet * frequency / 2
    if current >= full_scale:
        raise ReadoutError(f"current {current!r} A is at or beyond full scale ({full_scale!r} A)")

    # Work in packets from the starting charge, so that the level at edge k carries no summed round-off.
    step = current / frequency / packet
    level = charge / packet
    pumps = []
    for k in range(cycles):
        ready = not pumps or pumps[-1] != k - 1
        if ready and level + k * step - len(pumps) >= -TOLERANCE:
            pumps.append(k)
    return pumps
