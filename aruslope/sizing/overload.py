"""Overload predictions: the pumps under a burst above full scale and the recovery after it, at every corner, from a
cycle-by-cycle model of the state machine."""

import math

from . import SizingError

# burst and the current after it, in shares of the largest signal current
BURST_SHARE = 2.5
RECOVERY_SHARE = 0.5
# Burst length in periods. The sign-off runs the short burst. The long one is 20 us at 10 MHz, and with the 5.5 pF
# C_int of the default specification it needs 31 to 43 us to recover, 64 us of extracted channel and 1000 to
# 1150 s of processor time per corner, so it runs outside CI with the bench parameter burst.
BURST_CYCLES = 50
FULL_BURST_CYCLES = 200


class OverloadError(SizingError):
    pass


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
