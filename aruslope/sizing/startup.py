"""Start-up predictions: the first pump after reset with an input that puts the crossing of VINTTH in mid-period, and
the follower slope on a VINTREF step, at every corner."""

import math

import numpy as np

from .. import gmid
from . import SizingError, comparator, follower
from .timing import NMOS

# VINTREF step of the slew measurement, and the shares of it between which the slew is timed
REFERENCE_STEP = 0.3
SLEW_SHARES = (0.2, 0.8)
# Pumps after the first that must come at the input's rate, their mean interval within this share of the
# predicted one. The run before the second reset allows the same share on the first pump and every interval.
REGULAR_PUMPS = 8
INTERVAL_TOLERANCE = 0.2
# the follower counts as settled within this share of the step
SETTLED = 0.02


class StartupError(SizingError):
    pass


def first_pump(capacitance, swing, frequency, current_max, latency):
    """Whole periods from the release to the last low decision, the input that puts the crossing of VINTTH half a
    period after that decision at no more than current_max, and the time of the first pump: decided on the rising
    edge after the crossing and taken by the logic on the falling edge half a period later."""
    cycles = math.ceil(capacitance * swing * frequency / current_max - 0.5)
    if cycles < 2:
        raise StartupError(f"fields clock.frequency and signal.current_max put the crossing of VINTTH "
                           f"{capacitance * swing * frequency / current_max:.2f} periods after a reset at the largest "
                           f"current, too soon for a crossing in mid-period")
    current = capacitance * swing * frequency / (cycles + 0.5)
    return cycles, current, (cycles + 1.5) / frequency + latency


def follower_step(integrator, corner, tables, detector, step=REFERENCE_STEP, shares=SLEW_SHARES):
    """The slope between the two shares of the step, as the bench measures it, and the time after which the
    modelled OUT stays within SETTLED of the step around its final value."""
    try:
        times, out = follower.step_response(integrator, corner.name, corner.vdd, tables, detector, step)
        measured = follower.slope(times, out, step, shares)
    except (follower.FollowerError, gmid.TableError) as error:
        raise StartupError(f"start-up: {error}") from None
    outside = np.nonzero(np.abs(out - out[-1]) > SETTLED * step)[0]
    return {"detector": detector, "slope": measured, "peak": float(np.max(out)),
            "settled": float(times[outside[-1] + 1] if len(outside) else times[0])}


def predict(spec, sizing, corners, folder):
    """First pump after reset and the follower slope at every corner, and the input that puts the crossing of VINTTH
    in mid-period."""
    try:
        tables = gmid.corner_tables(corners, folder)
    except gmid.TableError as error:
        raise StartupError(f"start-up: {error}") from None
    integrator, packet = sizing["integrator"], sizing["packet"]
    reference = packet["references"]["VINTREF"]
    threshold = sizing["comparator"]["threshold"]["VINTTH"]
    period = 1 / spec.clock_frequency
    found = {}
    for corner in corners:
        name = corner.name
        values = integrator["corners"][name]
        capacitance = values["integration_capacitance"]
        pedestal = comparator.reset_pedestal(integrator, corner, tables[name][NMOS], reference)
        swing = threshold - reference - pedestal
        latency = sizing["logic"]["corners"][name]["latency"]
        cycles, current, first = first_pump(capacitance, swing, spec.clock_frequency, spec.current_max, latency)
        loop_packets = sizing["transfer"]["corners"][name]
        found[name] = {
            "integration_capacitance": capacitance,
            "reset_pedestal": pedestal,
            "swing": swing,
            "ramp_cycles": cycles,
            "current": current,
            "crossing": (cycles + 0.5) * period,
            "latency": latency,
            "first_pump": first,
            "pump_interval": {kind: loop_packets[key] * spec.clock_frequency / current
                              for kind, key in (("layout", "packet_in_loop"), ("schematic", "packet_in_loop_schematic"))},
            "slew": [follower_step(integrator, corner, tables[name], detector)
                     for detector in (spec.detector_min, spec.detector_max)],
        }
    return {"reference_step": REFERENCE_STEP, "slew_shares": list(SLEW_SHARES), "regular_pumps": REGULAR_PUMPS,
            "interval_tolerance": INTERVAL_TOLERANCE, "corners": found}
