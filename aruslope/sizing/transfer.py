"""Channel-level predictions of the transfer bench: its input staircase, and the in-loop packet and the analog
current at every corner."""

import math

# Leakage at IN of the second review of the plan (finding S1), which the calibration must measure.
LEAKAGE = 0.15e-9


def staircase(spec):
    """Input currents of the bench: the reference and the least current, the largest, and the 1-2-5 series between
    from twice the least current."""
    points = {spec.current_min, spec.reference_current, spec.current_max}
    decade = 10.0 ** math.floor(math.log10(spec.current_min))
    while decade < spec.current_max:
        for step in (1, 2, 5):
            value = round(step * decade, 15)
            if 2 * spec.current_min <= value < spec.current_max:
                points.add(value)
        decade *= 10
    return sorted(points)


def predict(spec, packet, loop, analog):
    """The in-loop packet at the reference current and the analog current, at every corner."""
    corners = {}
    for name, values in packet["corners"].items():
        eps = loop["corners"][name]["eps"]
        share = spec.reference_current / spec.current_max
        schematic = values["schematic"]["packet"][values["code"]]
        corners[name] = {
            "code": values["code"],
            "packet": values["packet_at_code"],
            "packet_in_loop": values["packet_at_code"] * (1 + eps * share),
            "packet_in_loop_schematic": schematic * (1 + eps * share),
            "integration_capacitance": loop["corners"][name]["integration_capacitance"],
            "analog_current": analog[name]["total"],
        }
    return {
        "currents": staircase(spec),
        "reference_current": spec.reference_current,
        "current_max": spec.current_max,
        "frames": list(spec.frames),
        "leakage": LEAKAGE,
        "corners": corners,
    }
