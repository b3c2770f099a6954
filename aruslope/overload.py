"""Overload bench of aru_channel: a burst above full scale, the pump rate under it, and the recovery after it."""

import math
import os
import sys

import numpy as np

from . import logic_bench, readout, transfer, waveforms
from .transfer import TransferError, nanoseconds

# burst and the current after it, in shares of the largest signal current
BURST_SHARE = 2.5
RECOVERY_SHARE = 0.5
# Burst length in periods. The sign-off runs the short burst. The long one is 20 us at 10 MHz, and with the 5.5 pF
# C_int of the default specification it needs 31 to 43 us to recover, 64 us of extracted channel and 1000 to
# 1150 s of processor time per corner, so it runs outside CI with the bench parameter burst.
BURST_CYCLES = 50
FULL_BURST_CYCLES = 200
# the run lasts this share longer than the longest predicted recovery, and then holds this many pumps more
RECOVERY_MARGIN = 0.3
TAIL_PUMPS = 3
# OUT is read this long before a rising CK edge for the level that the comparator decides on
DECISION_LEAD = 0.3e-9
VECTORS = ("v(CK)", "v(PUMP)", "v(RSTN)", "v(xdut.pump_en)", "v(xdut.rech_en)", "v(xdut.rech_enb)", "v(xdut.out)", "v(IN)")


class OverloadError(TransferError):
    pass


# predictions

def input_charge(time, burst_current, burst_length, current):
    """Charge that has left IN since the release, with the burst from the release on."""
    if time <= burst_length:
        return burst_current * time
    return burst_current * burst_length + current * (time - burst_length)


def pump_cycles(start, threshold, packets, burst_current, burst_length, current, period, limit):
    """The state machine cycle by cycle from a release on a rising CK edge. Each rising edge decides on the
    integrator's charge then, the next falling edge starts a pump if the decision is high and the cycle before was
    no pump, and a pump's packet has landed by the decision after the next. packets gives the packet during and
    after the burst. Returns the rising edges whose decisions started a pump, the first edge after the burst
    whose low decision left a free cycle without one, and the largest charge decided on."""
    pumps, returned, pumping, peak = [], 0.0, False, start
    for edge in range(limit):
        time = edge * period
        charge = start + input_charge(time, burst_current, burst_length, current) - returned
        peak = max(peak, charge)
        if charge > threshold and not pumping:
            pumps.append(edge)
            returned += packets[0] if time + period / 2 < burst_length else packets[1]
            pumping = True
        elif not pumping and pumps and time + period / 2 > burst_length:
            return pumps, edge, peak
        else:
            pumping = False
    raise OverloadError(f"the channel does not recover from the burst within {limit} periods")


def recovery_time(edge, latency, period, burst_length):
    """From the end of the burst to the free cycle that shows regular pumping again, timed where its pump would
    have risen: the falling edge after the deciding edge plus the logic's latency."""
    return (edge + 0.5) * period + latency - burst_length


def predict_burst(spec, sizing, cycles):
    """Pumps under a burst of so many periods and the recovery after it at every corner, for the layout's and the
    schematic's packet."""
    integrator, startup = sizing["integrator"], sizing["startup"]
    frequency = spec.clock_frequency
    period = 1 / frequency
    burst_current = BURST_SHARE * spec.current_max
    burst_length = cycles * period
    current = RECOVERY_SHARE * spec.current_max
    threshold = sizing["comparator"]["threshold"]["VINTTH"] - sizing["packet"]["references"]["VINTREF"]
    corners = {}
    for name in sizing["transfer"]["corners"]:
        capacitance = integrator["corners"][name]["integration_capacitance"]
        eps = integrator["corners"][name]["eps"]
        latency = sizing["logic"]["corners"][name]["latency"]
        start = capacitance * startup["corners"][name]["reset_pedestal"]
        kinds = {}
        pump = sizing["packet"]["corners"][name]
        for kind, at_code in (("layout", pump["packet_at_code"]), ("schematic", pump["schematic"]["packet"][pump["code"]])):
            # the ramp error grows with the slope between pumps, which the input current sets
            packets = [at_code * (1 + eps * value / spec.current_max) for value in (burst_current, current)]
            margin = packets[1] * frequency / 2 - current
            if margin <= 0:
                raise OverloadError(f"the {kind} packet at {name} gives a full scale below the {current * 1e9:g} nA after the burst")
            limit = cycles + math.ceil(4 * burst_current * burst_length / margin / period)
            pumps, edge, peak = pump_cycles(start, capacitance * threshold, packets, burst_current, burst_length, current,
                                            period, limit)
            kinds[kind] = {
                "packets": packets,
                "first_pump": (pumps[0] + 0.5) * period + latency,
                "burst_pumps": sum(1 for pump in pumps if (pump + 0.5) * period < burst_length),
                "recovery_edge": edge,
                "recovery": recovery_time(edge, latency, period, burst_length),
                "out_peak": sizing["packet"]["references"]["VINTREF"] + peak / capacitance,
            }
        corners[name] = {"latency": latency, "start_charge": start, **kinds}
    return {"burst_cycles": cycles, "burst_current": burst_current, "burst_length": burst_length, "current": current,
            "corners": corners}


def predict(spec, sizing):
    full_scale = sizing["packet"]["target"] * spec.clock_frequency / 2
    if BURST_SHARE * spec.current_max <= full_scale:
        raise OverloadError(f"field signal.current_max = {spec.current_max:g} A gives a burst of "
                            f"{BURST_SHARE * spec.current_max * 1e9:g} nA, which does not pass full scale "
                            f"({full_scale * 1e9:g} nA)")
    return {"bursts": [predict_burst(spec, sizing, cycles) for cycles in (BURST_CYCLES, FULL_BURST_CYCLES)]}


def burst_form(sizing, cycles=BURST_CYCLES):
    for form in sizing["overload"]["bursts"]:
        if form["burst_cycles"] == cycles:
            return form
    raise OverloadError(f"the sizing predicts no burst of {cycles} periods")


# the deck

def timeline(sizing, corner, kind="layout", cycles=BURST_CYCLES):
    section = burst_form(sizing, cycles)
    if corner not in section["corners"]:
        raise OverloadError(f"the sizing predicts no overload at corner {corner}")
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
        "marks": transfer.marks(times["stop"], period),
        "stop": nanoseconds(times["stop"]),
        "vectors": list(VECTORS),
        "output": "overload.txt",
        "record": times,
    }


# figures

def burst_rate(pumps, clock_falls, burst_end):
    """Pumps per two periods from the cycle of the first pump to the burst's end, over an even number of cycles."""
    if not pumps:
        raise OverloadError("no pump follows the release")
    starts = [fall for fall in clock_falls if fall <= pumps[0]]
    if len(clock_falls) < 2 or not starts:
        raise OverloadError("the first pump has no falling CK edge before it")
    period = clock_falls[1] - clock_falls[0]
    first = starts[-1]
    cycles = 2 * math.floor((burst_end - first) / (2 * period))
    if cycles < 2:
        raise OverloadError(f"the first pump at {pumps[0] * 1e9:.1f} ns leaves no two whole cycles of the burst")
    count = sum(1 for pump in pumps if first <= pump < first + cycles * period)
    return count / (cycles / 2), cycles


def recovery_end(pumps, period, burst_end):
    """Where the first free cycle after the burst's end would have pumped: two periods after the last pump of the
    train that pumps on every second cycle."""
    for earlier, later in zip(pumps, pumps[1:]):
        if later - earlier > 2.5 * period and earlier + 2 * period > burst_end:
            return earlier + 2 * period
    raise OverloadError("the pump train does not slow down after the burst within the run")


def decided_peak(times, out, rises, start, stop, before=DECISION_LEAD):
    """Highest OUT that a decision sees from start to stop, read just before each rising CK edge, clear of the
    kick that each decision and each packet put on OUT."""
    edges = [edge - before for edge in rises if start < edge < stop]
    if not edges:
        raise OverloadError("no rising CK edge falls inside the overload")
    return float(np.max(np.interp(edges, times, out)))


def figures(sizing, corner, times, signals, cdet, kind="layout", cycles=BURST_CYCLES):
    section = burst_form(sizing, cycles)
    if corner not in section["corners"]:
        raise OverloadError(f"the sizing predicts no overload at corner {corner}")
    predicted = section["corners"][corner][kind]
    frequency = sizing["clock_frequency"]
    period = 1 / frequency
    clock, pump, rstn, pump_en, rech_en, rech_enb, out, vin = signals
    level, release = transfer.released(times, clock, rstn, OverloadError)
    burst_end = release + section["burst_length"]
    rises = waveforms.crossings(times, clock, level, True)
    falls = waveforms.crossings(times, clock, level, False)
    pumps = waveforms.crossings(times, pump, level, True)
    early = [time for time in pumps if time < release]
    if early:
        raise OverloadError(f"{len(early)} pumps come before the release")

    rate, counted = burst_rate(pumps, falls, burst_end)
    end = recovery_end(pumps, period, burst_end)
    overloaded = [time for time in pumps if time < end]
    named = {"CK": clock, "PUMP": pump, "PUMP_EN": pump_en, "RECH_EN": rech_en, "RECH_ENB": rech_enb}
    try:
        missed = logic_bench.missed_recharges(times, named, overloaded, falls, rises, level)
    except logic_bench.LogicBenchError as error:
        raise OverloadError(str(error)) from None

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
                    raise OverloadError(f"the {name} frame gives no reading in {mode.__name__} mode")
                results[f"{name}_frame_{mode.__name__}_na"] = reading * 1e9
    except readout.ReadoutError as error:
        raise OverloadError(f"readout: {error}") from None
    results["frame_cycles"] = cycles
    results["full_scale_na"] = target * frequency / 2 * 1e9
    return results


# the command that signoff runs at each corner

def burst_cycles(text):
    """The bench parameter burst, a whole number of periods, which signoff hands over as a number such as 200.0."""
    try:
        value = float(text)
    except ValueError:
        raise OverloadError(f"the burst parameter {text!r} is not a number of periods") from None
    if not value.is_integer() or value < 1:
        raise OverloadError(f"the burst parameter {text!r} is not a whole number of periods")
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
