"""Bench decks rendered from the sizing."""

import dataclasses
import math
from pathlib import Path

from . import integrator as integrator_module, netlist

# The switch edges and the non-overlap of the pump and recharge phases are those of the channel's own
# drivers, so they stay fixed when the clock changes. Every other time of the packet deck is a fraction
# of the clock period.
EDGE = 0.5e-9
GAP = 2.5e-9
SLOTS = 6
LEAD = 0.2
GUARD = 0.05
WINDOW = 0.4
TRIM_MARGIN = 0.1
TRIM_EDGE = 0.01


class BenchError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class PacketTiming:
    """Times of one slot of the packet deck, from the slot start where recharge opens.

    The pump closes one gap after the slot start and opens one period after it. The charge window ends
    window_end after the slot start, and the trim code of the next slot changes at trim_change.
    """

    period: float
    settle: float
    window_end: float
    trim_change: float

    @property
    def pump_closed(self):
        return self.period - GAP - EDGE

    @property
    def highest_clock(self):
        return (1 - TRIM_MARGIN - TRIM_EDGE) / (GAP + EDGE + self.settle)


def packet_timing(frequency, settle):
    """Slot times at a clock, or a refusal where the pump cannot settle inside them.

    The window holds the recharge edge after the pump opens and its settling, and it closes at least a
    tenth of a period before the next trim change, which must finish before the next slot starts.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise BenchError(f"field clock.frequency must be a positive number, not {frequency!r}")
    if not (math.isfinite(settle) and settle > 0):
        raise BenchError(f"the settle time of the pump must be a positive number, not {settle!r}")
    period = 1 / frequency
    after_pump = max(WINDOW * period, GAP + EDGE + settle)
    timing = PacketTiming(period, settle, period + after_pump, period + after_pump + TRIM_MARGIN * period)
    if timing.pump_closed < settle or timing.trim_change + TRIM_EDGE * period > 2 * period:
        raise BenchError(
            f"field clock.frequency = {frequency / 1e6:g} MHz is too fast for the pump, which needs {settle * 1e9:.1f} ns "
            f"to settle after each switch edge besides the {GAP * 1e9:g} ns non-overlap; at this packet the highest "
            f"clock that the packet bench can time is {timing.highest_clock / 1e6:.2f} MHz")
    return timing


def nanoseconds(value):
    return f"{round(value * 1e9, 4):g}n"


def clock_pulse(period, edge):
    """Times of a PULSE source for CK that rises half a period into every cycle."""
    return {"period": nanoseconds(period), "half": nanoseconds(period / 2), "edge": nanoseconds(edge),
            "high": nanoseconds(period / 2 - edge)}


def packet_context(sizing, cell_include="../netlist/aru_pump.spice", vdd=3.3):
    packet = sizing["packet"]
    if "settle" not in packet:
        raise BenchError("the sizing gives no settle time of the pump; run the sizing again")
    timing = packet_timing(sizing["clock_frequency"], packet["settle"]["time"])
    period = timing.period
    slot = 2 * period
    # Every code is held for two pumps and only the second is measured. The first pump from the operating
    # point, or after a trim change, is not a steady-state packet, because the node between a bit's select
    # and drive switches floats in the recharge cycle and starts where leakage or the old code left it.
    hold = 2 * slot
    lead = LEAD * period
    first = lead + slot
    measured = [first + index * hold for index in range(SLOTS)]
    changes = [start - hold + timing.trim_change for start in measured]
    ends = [start + timing.window_end for start in measured]
    return {
        "cell_include": cell_include,
        "vdd": vdd,
        "slots": SLOTS,
        "trim_bits": packet["trim_bits"],
        "trim_pins": [f"TRIM{bit}" for bit in range(packet["trim_bits"])],
        "references": packet["references"],
        "target": f"{packet['target']:.6e}",
        "gap_ns": f"{GAP * 1e9:g}",
        "lead": nanoseconds(lead),
        "edge": nanoseconds(EDGE),
        "slot_length": nanoseconds(slot),
        "recharge_off": nanoseconds(period + GAP - EDGE),
        "pump_delay": nanoseconds(lead + GAP),
        "pump_on": nanoseconds(period - GAP - EDGE),
        "switch_times": [nanoseconds(change) for change in changes],
        "switch_ends": [nanoseconds(change + TRIM_EDGE * period) for change in changes],
        "windows": [(nanoseconds(start - GUARD * period), nanoseconds(end)) for start, end in zip(measured, ends)],
        "stops": [""] + [nanoseconds(end + TRIM_EDGE * period) for end in ends],
        "step": nanoseconds(period / 1000),
        "max_step": nanoseconds(period / 100),
    }


def render_packet(sizing, output, **options):
    return netlist.write(netlist.environment().get_template("packet.sp.j2").render(**packet_context(sizing, **options)), output)


LOOP_STATES = (
    # name, RST, PUMP_EN, RECH_EN; a reset holds recharge closed and the pump open, as RSTN low does
    ("recharge", 0, 0, 1),
    ("pump", 0, 1, 0),
    ("reset", 1, 0, 1),
)


def loopgain_context(sizing, integrator_include="../netlist/aru_integrator.spice",
                     pump_include="../netlist/aru_pump.spice", vdd=3.3, cdet="0.5p"):
    packet, integrator = sizing["packet"], sizing["integrator"]
    low, high, points_per_decade = integrator_module.SWEEP
    code = packet["corners"].get("tt", next(iter(packet["corners"].values())))["code"]
    states = []
    for index, (name, reset, pump, recharge) in enumerate(LOOP_STATES):
        states.append({"name": name, "rst": reset, "pump": pump, "recharge": recharge,
                       "voltage_plot": f"ac{2 * index + 1}", "current_plot": f"ac{2 * index + 2}"})
    return {
        "integrator_include": integrator_include,
        "pump_include": pump_include,
        "vdd": vdd,
        "cdet": cdet,
        "trim_bits": packet["trim_bits"],
        "trim_pins": [f"TRIM{bit}" for bit in range(packet["trim_bits"])],
        "trim_levels": ["{vdd}" if code >> bit & 1 else "0" for bit in range(packet["trim_bits"])],
        "references": packet["references"],
        "bias_current": f"{sizing['bias_current']:g}",
        "output_allowance": f"{integrator['output_allowance']:g}",
        "dc_path": f"{integrator['dc_path']:g}",
        "states": states,
        "points_per_decade": points_per_decade,
        "low": f"{low:g}",
        "high": f"{high:g}",
    }


def render_loopgain(sizing, output, **options):
    return netlist.write(netlist.environment().get_template("loopgain.sp.j2").render(**loopgain_context(sizing, **options)), output)




# The comparator bench decides over this many cycles at 1 mV of overdrive and measures all but the first two.
COMPARATOR_CYCLES = 8
COMPARATOR_SKIPPED = 2
# the offset search spans this many offset limits either side, in this many halvings
SEARCH_SPAN = 2.0
SEARCH_STEPS = 14
INPUT_STEP = 0.1
INPUT_EDGE = 1e-9


def comparator_context(sizing, cell_include="../netlist/aru_comp.spice", vdd=3.3):
    comparator = sizing["comparator"]
    period = 1 / sizing["clock_frequency"]
    edge = comparator["clock_edge"]
    changes = []
    for cycle in range(1, COMPARATOR_CYCLES):
        start = cycle * period + INPUT_STEP * period
        before, after = ("+", "-") if cycle % 2 else ("-", "+")
        changes.append({"start": nanoseconds(start), "end": nanoseconds(start + INPUT_EDGE), "before": before, "after": after})
    return {
        "cell_include": cell_include,
        "vdd": vdd,
        "threshold": f"{comparator['threshold']['VINTTH']:g}",
        "load": f"{comparator['load']:.4g}",
        **clock_pulse(period, edge),
        "changes": changes,
        "overdrive": f"{comparator['overdrive']:g}",
        "search_range": f"{SEARCH_SPAN * comparator['threshold']['limit']:.6g}",
        "search_steps": SEARCH_STEPS,
        "trial_stop": nanoseconds(2 * period),
        "trial_read": nanoseconds(1.95 * period),
        "stop": nanoseconds((COMPARATOR_CYCLES + 0.25) * period),
        "step": nanoseconds(period / 1000),
        "max_step": nanoseconds(period / 1000),
    }


def render_comparator(sizing, output, **options):
    text = netlist.environment().get_template("comparator.sp.j2").render(**comparator_context(sizing, **options))
    return netlist.write(text, output)


# Cycles of the logic bench: reset with COMP high, a steady high decision, a single high decision after
# idle cycles, and reset again with COMP high. Each window counts the pumps that start inside it.
LOGIC_WINDOWS = (("reset", 0, 4), ("steady", 4, 12), ("single", 14, 22), ("reset_again", 23, 27))
LOGIC_CYCLES = 28
DECISION_DELAY = 0.1


def logic_context(sizing, cell_include="../netlist/aru_logic.spice", vdd=3.3):
    period = 1 / sizing["clock_frequency"]
    edge = sizing["comparator"]["clock_edge"]

    def at(cycles):
        return nanoseconds(cycles * period)

    def rise(cycle):
        # COMP follows the decision of the rising edge half a period into the cycle
        return (cycle + 0.5 + DECISION_DELAY) * period

    def steps(start_level, changes):
        points, level = [], start_level
        for time, new_level in changes:
            points += [{"time": nanoseconds(time), "level": "{vdd}" if level else "0"},
                       {"time": nanoseconds(time + EDGE), "level": "{vdd}" if new_level else "0"}]
            level = new_level
        return points

    comp_points = steps(1, ((rise(11), 0), (rise(16), 1), (rise(17), 0), (rise(22), 1)))
    rstn_points = steps(0, (((4 - 0.25) * period, 1), ((23 - 0.25) * period, 0)))
    loads = {net: f"{value:.4g}" for net, value in sizing["logic"]["external_loads"].items()}
    return {
        "cell_include": cell_include,
        "vdd": vdd,
        **clock_pulse(period, edge),
        "comp_start": "{vdd}",
        "comp_points": comp_points,
        "rstn_start": "0",
        "rstn_points": rstn_points,
        "loads": loads,
        "windows": [{"name": name, "start": at(start), "stop": at(stop)} for name, start, stop in LOGIC_WINDOWS],
        "step": nanoseconds(period / 1000),
        "stop": at(LOGIC_CYCLES),
        "max_step": nanoseconds(period / 200),
    }


def render_logic(sizing, output, **options):
    text = netlist.environment().get_template("logic.sp.j2").render(**logic_context(sizing, **options))
    return netlist.write(text, output)


def render_all(sizing, folder):
    render_packet(sizing, Path(folder) / "packet.sp")
    render_loopgain(sizing, Path(folder) / "loopgain.sp")
    render_comparator(sizing, Path(folder) / "comparator.sp")
    render_logic(sizing, Path(folder) / "logic.sp")
