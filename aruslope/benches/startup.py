"""Start-up bench of aru_channel: the first pump after reset, regular pumping after it, and the follower slew."""

import math
import sys

import numpy as np

from .. import waveforms
from ..sizing.startup import INTERVAL_TOLERANCE, REFERENCE_STEP, REGULAR_PUMPS, SLEW_SHARES
from . import transfer
from .transfer import TransferError, nanoseconds

# the run allows this multiple of the time that the follower takes to settle
SETTLE_MARGIN = 2
# the step starts this share of a period after a rising CK edge, once the decision's kick has passed
STEP_PHASE = 0.25
VECTORS = ("v(CK)", "v(PUMP)", "v(RSTN)", "v(VINTREF)", "v(xdut.out)", "v(IN)")


class StartupBenchError(TransferError):
    pass


# the sizing's predictions

def slope_at(predicted, detector):
    for entry in predicted["slew"]:
        if math.isclose(entry["detector"], detector, rel_tol=1e-3):
            return entry["slope"]
    raise StartupBenchError(f"the sizing predicts no follower slew with {detector:g} F on IN")


# the deck

def timeline(sizing, corner, kind="layout"):
    """Release, end of the regular pumps, the second reset, the VINTREF step and the end of the run."""
    section = sizing["startup"]
    if corner not in section["corners"]:
        raise StartupBenchError(f"the sizing predicts no start-up at corner {corner}")
    predicted = section["corners"][corner]
    period = 1 / sizing["clock_frequency"]
    release = (transfer.reset_cycles(sizing) + 0.5) * period
    late = 1 + INTERVAL_TOLERANCE
    running = late * (predicted["first_pump"] + (REGULAR_PUMPS + 1) * predicted["pump_interval"][kind] * period)
    again = (math.ceil((release + running) / period) + 0.25) * period
    settled = SETTLE_MARGIN * max(entry["settled"] for entry in predicted["slew"])
    step = (math.ceil(again / period) + math.ceil(settled / period) + 0.5 + STEP_PHASE) * period
    stop = step + math.ceil(settled / period) * period
    return {"release": release, "running_end": release + running, "reset_again": again, "step": step, "stop": stop}


def context(sizing, corner, includes=(), vdd=3.3, cdet="0.5p", kind="layout"):
    values = transfer.channel_values(sizing, corner, includes, vdd, cdet)
    times = timeline(sizing, corner, kind)
    predicted = sizing["startup"]["corners"][corner]
    period = 1 / sizing["clock_frequency"]
    edge = sizing["comparator"]["clock_edge"]
    reference = sizing["packet"]["references"]["VINTREF"]
    release, again, step = times["release"], times["reset_again"], times["step"]
    return {
        **values,
        "bench": "startup",
        "title": "aru_channel released from reset into a steady input, then a VINTREF step with RSTN low",
        "reset_comment": ["CK rises half a period into every cycle. RSTN is released with a rising CK edge, half a "
                          "period after the",
                          "falling edge on which the logic samples, and pulled low again a quarter period after a "
                          "falling edge."],
        "reset": [f"{nanoseconds(release)} 0", f"{nanoseconds(release + edge)} {{vdd}}",
                  f"{nanoseconds(again)} {{vdd}}", f"{nanoseconds(again + edge)} 0"],
        "reference_steps": [f"{nanoseconds(step)} {reference:g}", f"{nanoseconds(step + edge)} {reference + REFERENCE_STEP:g}"],
        "inputs": [{"name": "IIN", "points": [f"{values['ramp']} {predicted['current']:.6g}"],
                    "comment": ["The signal leaves IN from the power-up on. Its value puts the crossing of VINTTH half a "
                                "period", "after a rising CK edge."]}],
        **transfer.mark_values(times["stop"], period),
        "stop": nanoseconds(times["stop"]),
        "vectors": list(VECTORS),
        "output": "startup.txt",
        "record": times,
    }


# figures

def regular(pumps, widths, period, interval, count=REGULAR_PUMPS, tolerance=INTERVAL_TOLERANCE):
    """Whether at least count pumps follow the first at the input's rate: their mean interval within tolerance of
    the predicted one, none closer than the two periods of a pump and its recharge or further apart than twice the
    predicted interval and a period, and every pump over within one and a half periods."""
    if len(pumps) < count + 1:
        return False
    cycles = [round((later - earlier) / period) for earlier, later in zip(pumps, pumps[1:])]
    mean = (pumps[-1] - pumps[0]) / period / (len(pumps) - 1)
    return (abs(mean / interval - 1) <= tolerance and min(cycles) >= 2 and max(cycles) <= 2 * interval + 1
            and all(width < 1.5 * period for width in widths))


def slope(times, reference, out, shares=SLEW_SHARES, least_step=REFERENCE_STEP / 2, after=0.0):
    """Mean slope of OUT between two shares of the VINTREF step that follows the time after."""
    before = float(np.interp(after, times, reference))
    final = float(reference[-1])
    step = final - before
    if step < least_step:
        raise StartupBenchError(f"VINTREF steps by {step * 1e3:.1f} mV after {after * 1e9:.1f} ns, not by at least "
                           f"{least_step * 1e3:.0f} mV")
    starts = waveforms.crossings(times, reference, before + step / 2, True, start=after)
    if not starts:
        raise StartupBenchError("VINTREF never crosses the middle of its step")
    base = float(np.interp(starts[0], times, out))
    found = []
    for share in shares:
        crossing = waveforms.crossings(times, out, base + share * step, True, start=starts[0])
        if not crossing:
            raise StartupBenchError(f"OUT never reaches {100 * share:g} % of the VINTREF step")
        found.append(crossing[0])
    if not found[1] > found[0]:
        raise StartupBenchError("OUT reaches the upper share of the step before the lower one")
    return (shares[1] - shares[0]) * step / (found[1] - found[0])


def figures(sizing, corner, times, signals, cdet, kind="layout"):
    section = sizing["startup"]
    if corner not in section["corners"]:
        raise StartupBenchError(f"the sizing predicts no start-up at corner {corner}")
    predicted = section["corners"][corner]
    period = 1 / sizing["clock_frequency"]
    clock, pump, rstn, reference, out, _ = signals
    level, release = transfer.released(times, clock, rstn, StartupBenchError)
    resets = waveforms.crossings(times, rstn, level, False, start=release)
    if not resets:
        raise StartupBenchError("RSTN is not pulled low again after the release")
    again = resets[0]
    rises = waveforms.crossings(times, pump, level, True)
    falls = waveforms.crossings(times, pump, level, False)
    running = [time for time in rises if release <= time < again]
    widths = []
    for start in running:
        ends = [time for time in falls if time > start]
        widths.append((ends[0] if ends else float(times[-1])) - start)

    results = {"pumps_in_reset": sum(1 for time in rises if time < release or time >= again)}
    results["pumps_after_release"] = len(running)
    started = bool(running) and results["pumps_in_reset"] == 0
    if running:
        first = running[0] - release
        results["first_pump_ns"] = first * 1e9
        results["first_pump_pred_ns"] = predicted["first_pump"] * 1e9
        results["first_pump_pred_dev_pct"] = waveforms.deviation(first, predicted["first_pump"])
        started = started and regular(running, widths, period, predicted["pump_interval"][kind])
    results["starts"] = int(started)

    measured, expected = slope(times, reference, out, after=again), slope_at(predicted, cdet)
    results["slew_v_per_us"] = measured * 1e-6
    results["slew_pred_v_per_us"] = expected * 1e-6
    results["slew_pred_dev_pct"] = waveforms.deviation(measured, expected)
    return results


# the command that signoff runs at each corner

def main(argv=None):
    return transfer.command(
        "startup",
        lambda sizing, run, kind: context(sizing, run["corner"], run["includes"], run["vdd"], run["cdet"], kind),
        lambda sizing, run, values, times, signals, kind: figures(
            sizing, run["corner"], times, signals, transfer.spice_number(run["cdet"]), kind))


if __name__ == "__main__":
    sys.exit(main())
