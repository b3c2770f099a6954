"""Offset and gain calibration of the channel readings."""

import dataclasses
import math

from . import readout


class CalibrationError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Calibration:
    r0: float
    resolution: float
    rref: float
    g: float

    def convert(self, reading):
        return convert(reading, self.r0, self.g)


def _number(value, name):
    return readout.number(value, name, CalibrationError)


def _positive(value, name):
    return readout.positive(value, name, CalibrationError)


def _whole(value, name, low):
    return readout.whole(value, name, low, CalibrationError)


def _least(passes, guess, low):
    """Smallest whole number from low upwards that passes a monotonic test, starting near a guess."""
    count = max(low, guess)
    while count > low and passes(count - 1):
        count -= 1
    while not passes(count):
        count += 1
    return count


def offset(stamps, start, frames, length, packet, frequency, resolution=10e-12):
    start = _whole(start, "series start", 0)
    frames = _whole(frames, "zero-input frame count", 1)
    length = _whole(length, "frame length", 1)
    unit = _positive(packet, "packet") * _positive(frequency, "clock frequency")
    resolution = _positive(resolution, "offset resolution")

    bound = unit / (frames * length)
    if bound > resolution:
        needed = _least(lambda count: unit / (count * length) <= resolution, math.ceil(unit / (resolution * length)), 1)
        raise CalibrationError(f"the zero-input series of {frames * length} cycles resolves only {bound * 1e12:.3g} pA, "
                               f"not the offset resolution of {resolution * 1e12:.3g} pA, "
                               f"and needs at least {needed} frames of {length} cycles")
    return readout.series(stamps, start, start + frames * length, packet, frequency)


def reference(stamps, start, length, packet, frequency, reference_current, residue=0.0025):
    start = _whole(start, "reference frame start", 0)
    length = _whole(length, "frame length", 1)
    unit = _positive(packet, "packet") * _positive(frequency, "clock frequency")
    reference_current = _positive(reference_current, "reference current")
    residue = _positive(residue, "calibration residue")

    # The stamps are quantized to one clock period at each end of the span.
    frame = readout.frames(stamps, length, start, 1)[0]
    span = frame.last - frame.first if frame.pumps >= 2 else 0
    if frame.pumps < 2 or 2 / span > residue:
        spacing = span / (frame.pumps - 1) if frame.pumps >= 2 else unit / reference_current
        needed = _least(lambda count: 2 / ((count - 1) * spacing) <= residue, math.ceil(2 / residue / spacing) + 1, 2)
        pumps = "1 pump" if frame.pumps == 1 else f"{frame.pumps} pumps"
        raise CalibrationError(f"the {reference_current * 1e9:.3g} nA reference frame holds {pumps}, "
                               f"and a residue of {residue:.3%} needs at least {needed}")
    return readout.continuous(stamps, length, packet, frequency, start, 1)[0]


def gain(reference_stamps, start, length, packet, frequency, r0, reference_current, residue=0.0025):
    r0 = _number(r0, "offset reading R0")
    reading = reference(reference_stamps, start, length, packet, frequency, reference_current, residue)
    g = (reading - r0) / reference_current
    if g <= 0:
        raise CalibrationError(f"the reference frame reads {reading!r} A, which is not above the offset {r0!r} A")
    return g


def convert(reading, r0, g):
    if reading is None:
        raise CalibrationError("there is no reading to convert")
    reading = _number(reading, "reading")
    r0 = _number(r0, "offset reading R0")
    g = _positive(g, "gain g")
    return (reading - r0) / g
