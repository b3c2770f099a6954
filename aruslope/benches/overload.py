"""Overload bench of aru_channel: a burst above full scale, the pump rate under it, and the recovery after it."""

import math
import os
import sys

import numpy as np

from .. import readout, waveforms
from ..sizing.overload import BURST_CYCLES, input_charge
from . import logic as logic_bench, transfer
from .transfer import TransferError, nanoseconds

# the run lasts this share longer than the longest predicted recovery, and then holds this many pumps more
RECOVERY_MARGIN = 0.3
TAIL_PUMPS = 3
# OUT is read this long before a rising CK edge for the level that the comparator decides on
DECISION_LEAD = 0.3e-9
VECTORS = ("v(CK)", "v(PUMP)", "v(RSTN)", "v(xdut.pump_en)", "v(xdut.rech_en)", "v(xdut.rech_enb)", "v(xdut.out)", "v(IN)")


class OverloadBenchError(TransferError):
    pass


# the sizing's predictions

def burst_form(sizing, cycles=BURST_CYCLES):
    for form in sizing["overload"]["bursts"]:
        if form["burst_cycles"] == cycles:
            return form
    raise OverloadBenchError(f"the sizing predicts no burst of {cycles} periods")


# the deck

def timeline(sizing, corner, kind="layout", cycles=BURST_CYCLES):
    section = burst_form(sizing, cycles)
    if corner not in section["corners"]:
        raise OverloadBenchError(f"the sizing predicts no overload at corner {corner}")
    predicted = section["corners"][corner]
    period = 1 / sizing["clock_frequency"]
    release = (transfer.reset_cycles(sizing) + 0.5) * period
    recovery = predicted[kind]["recovery"]
    interval = predicted[kind]["packets"][1] / section["current"]
    length = section["burst_length"] + (1 + RECOVERY_MARGIN) * recovery + (TAIL_PUMPS + 1) * interval
    return {"release": release, "burst_end": release + section["burst_length"],
            "stop": release + math.ceil(length / period) * period}


def context(sizing, corner, includes=(), vdd=3.3, cdet="0.5p", kind="layout", cycles=BURST_CYCLES):
    values = transfer.channel_values(sizing, corner, includes, vdd, cdet)
    section = burst_form(sizing, cycles)
    times = timeline(sizing, corner, kind, cycles)
    period = 1 / sizing["clock_frequency"]
    edge = sizing["comparator"]["clock_edge"]
    release, end = times["release"], times["burst_end"]
    burst, after = section["burst_current"], section["current"]
    return {
        **values,
        "bench": "overload",
        "title": "aru_channel released from reset into a burst above full scale, then a current below it",
        "reset_comment": ["CK rises half a period into every cycle. RSTN is released with a rising CK edge, half a "
                          "period after the", "falling edge on which the logic samples."],
        "reset": [f"{nanoseconds(release)} 0", f"{nanoseconds(release + edge)} {{vdd}}"],
        "inputs": [{"name": "IIN", "points": [f"{nanoseconds(release)} 0", f"{nanoseconds(release + edge)} {burst:.6g}",
                                              f"{nanoseconds(end)} {burst:.6g}", f"{nanoseconds(end + edge)} {after:.6g}"],
                    "comment": ["The burst leaves IN from the release on, and the current after it from its end."]}],
        **transfer.mark_values(times["stop"], period),
        "stop": nanoseconds(times["stop"]),
        "vectors": list(VECTORS),
        "output": "overload.txt",
        "record": times,
    }


# figures

def burst_rate(pumps, clock_falls, burst_end):
    """Pumps per two periods from the cycle of the first pump to the burst's end, over an even number of cycles."""
    if not pumps:
        raise OverloadBenchError("no pump follows the release")
    starts = [fall for fall in clock_falls if fall <= pumps[0]]
    if len(clock_falls) < 2 or not starts:
        raise OverloadBenchError("the first pump has no falling CK edge before it")
    period = clock_falls[1] - clock_falls[0]
    first = starts[-1]
    cycles = 2 * math.floor((burst_end - first) / (2 * period))
    if cycles < 2:
        raise OverloadBenchError(f"the first pump at {pumps[0] * 1e9:.1f} ns leaves no two whole cycles of the burst")
    count = sum(1 for pump in pumps if first <= pump < first + cycles * period)
    return count / (cycles / 2), cycles


def recovery_end(pumps, period, burst_end):
    """Where the first free cycle after the burst's end would have pumped: two periods after the last pump of the
    train that pumps on every second cycle."""
    for earlier, later in zip(pumps, pumps[1:]):
        if later - earlier > 2.5 * period and earlier + 2 * period > burst_end:
            return earlier + 2 * period
    raise OverloadBenchError("the pump train does not slow down after the burst within the run")


def decided_peak(times, out, rises, start, stop, before=DECISION_LEAD):
    """Highest OUT that a decision sees from start to stop, read just before each rising CK edge, clear of the
    kick that each decision and each packet put on OUT."""
    edges = [edge - before for edge in rises if start < edge < stop]
    if not edges:
        raise OverloadBenchError("no rising CK edge falls inside the overload")
    return float(np.max(np.interp(edges, times, out)))


def figures(sizing, corner, times, signals, cdet, kind="layout", cycles=BURST_CYCLES):
    section = burst_form(sizing, cycles)
    if corner not in section["corners"]:
        raise OverloadBenchError(f"the sizing predicts no overload at corner {corner}")
    predicted = section["corners"][corner][kind]
    frequency = sizing["clock_frequency"]
    period = 1 / frequency
    clock, pump, rstn, pump_en, rech_en, rech_enb, out, vin = signals
    level, release = transfer.released(times, clock, rstn, OverloadBenchError)
    burst_end = release + section["burst_length"]
    rises = waveforms.crossings(times, clock, level, True)
    falls = waveforms.crossings(times, clock, level, False)
    pumps = waveforms.crossings(times, pump, level, True)
    early = [time for time in pumps if time < release]
    if early:
        raise OverloadBenchError(f"{len(early)} pumps come before the release")

    rate, counted = burst_rate(pumps, falls, burst_end)
    end = recovery_end(pumps, period, burst_end)
    overloaded = [time for time in pumps if time < end]
    named = {"CK": clock, "PUMP": pump, "PUMP_EN": pump_en, "RECH_EN": rech_en, "RECH_ENB": rech_enb}
    try:
        missed = logic_bench.missed_recharges(times, named, overloaded, falls, rises, level)
    except logic_bench.LogicBenchError as error:
        raise OverloadBenchError(str(error)) from None

    # effective packet under overload, from the charge balance between the first and last pump of the train
    capacitance = sizing["integrator"]["corners"][corner]["integration_capacitance"]
    edges = transfer.decision_edges(rises, overloaded)
    charges = transfer.integrator_charge(times, out, vin, capacitance, cdet, [edges[0], edges[-1]])
    inputs = [input_charge(edge - release, section["burst_current"], section["burst_length"], section["current"])
              for edge in (edges[0], edges[-1])]
    packet = (inputs[1] - inputs[0] - (charges[1] - charges[0])) / (len(edges) - 1)

    recovery = end - burst_end
    results = {
        "pumps_per_two_cycles": rate,
        "burst_cycles_counted": counted,
        "missed_recharges": missed,
        "overload_pumps": len(overloaded),
        "first_pump_ns": (pumps[0] - release) * 1e9,
        "recovery_us": recovery * 1e6,
        "recovery_pred_us": predicted["recovery"] * 1e6,
        "recovery_pred_dev_pct": waveforms.deviation(recovery, predicted["recovery"]),
        "overload_packet_fc": packet * 1e15,
        "out_peak_v": decided_peak(times, out, rises, release, end),
        "out_peak_pred_v": predicted["out_peak"],
    }

    # the counters on the frame that holds the burst and the one after it, from the release's rising edge
    clocks = [time for time in rises if time >= release - period / 4]
    try:
        stamps = readout.stamps([time for time in pumps if time < clocks[-1] + period], clocks)
        target = sizing["packet"]["target"]
        for mode in (readout.restart, readout.continuous):
            readings = mode(stamps, cycles, target, frequency, 0, 2)
            for name, reading in zip(("burst", "after"), readings):
                if reading is None:
                    raise OverloadBenchError(f"the {name} frame gives no reading in {mode.__name__} mode")
                results[f"{name}_frame_{mode.__name__}_na"] = reading * 1e9
    except readout.ReadoutError as error:
        raise OverloadBenchError(f"readout: {error}") from None
    results["frame_cycles"] = cycles
    results["full_scale_na"] = target * frequency / 2 * 1e9
    return results


# the command that signoff runs at each corner

def burst_cycles(text):
    """The bench parameter burst, a whole number of periods, which signoff hands over as a number such as 200.0."""
    try:
        value = float(text)
    except ValueError:
        raise OverloadBenchError(f"the burst parameter {text!r} is not a number of periods") from None
    if not value.is_integer() or value < 1:
        raise OverloadBenchError(f"the burst parameter {text!r} is not a whole number of periods")
    return int(value)


def main(argv=None):
    def values(sizing, run, kind):
        cycles = burst_cycles(os.environ.get("SIGNOFF_BURST", str(BURST_CYCLES)))
        return {**context(sizing, run["corner"], run["includes"], run["vdd"], run["cdet"], kind, cycles), "cycles": cycles}

    return transfer.command(
        "overload", values,
        lambda sizing, run, found, times, signals, kind: figures(
            sizing, run["corner"], times, signals, transfer.spice_number(run["cdet"]), kind, found["cycles"]))


if __name__ == "__main__":
    sys.exit(main())
