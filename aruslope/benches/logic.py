"""Logic bench of aru_logic: the deck's values from the sizing, and the figures from the windows that the deck prints
and the waveforms of its run."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .. import cputime, netlist, sizing as sizing_module, waveforms
from ..sizing.pump import EDGE
from . import clock_pulse, nanoseconds

WINDOW = re.compile(r"^logic_window name=(\w+) start=(\S+) stop=(\S+)\s*$")
WINDOWS = ("reset", "steady", "single", "reset_again")
SIGNALS = ("CK", "PUMP", "PUMP_EN", "RECH_EN", "RECH_ENB", "RST")
SUFFIXES = {"n": 1e-9, "u": 1e-6, "p": 1e-12, "": 1.0}


class LogicBenchError(ValueError):
    pass


# the deck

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


# figures

def _time(text, line):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([nup]?)", text)
    if not match:
        raise LogicBenchError(f"unparsed time in line {line!r}")
    return float(match[1]) * SUFFIXES[match[2]]


def parse(text):
    """{'windows': {name: (start, stop)}, 'cpu': seconds} from the deck's log."""
    windows, cpu = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("logic_window"):
            match = WINDOW.match(line)
            if not match or match[1] not in WINDOWS:
                raise LogicBenchError(f"unparsed line {line!r}")
            if match[1] in windows:
                raise LogicBenchError(f"window {match[1]} is printed twice")
            start, stop = _time(match[2], line), _time(match[3], line)
            if not stop > start >= 0:
                raise LogicBenchError(f"window {match[1]} does not run forward in line {line!r}")
            windows[match[1]] = (start, stop)
        elif line.startswith("logic_cpu"):
            try:
                cpu = cputime.seconds(line, "logic")
            except ValueError:
                raise LogicBenchError(f"unparsed line {line!r}") from None
    missing = [name for name in WINDOWS if name not in windows]
    if missing:
        raise LogicBenchError(f"no window {', '.join(missing)} was printed")
    if cpu is None:
        raise LogicBenchError("no processor time was printed")
    return {"windows": windows, "cpu": cpu}


def read_waveforms(path):
    """Time and each signal from the columns that wrdata writes."""
    try:
        times, values = waveforms.read(path, len(SIGNALS))
    except waveforms.WaveformError as error:
        raise LogicBenchError(str(error)) from None
    return times, dict(zip(SIGNALS, values))


def intervals(times, values, level, high):
    """(start, stop) of every stretch where values are above level (high) or below it."""
    starts = waveforms.crossings(times, values, level, high)
    stops = waveforms.crossings(times, values, level, not high)
    first_level = values[0] >= level
    if first_level == high:
        starts = [float(times[0])] + starts
    result = []
    for start in starts:
        later = [stop for stop in stops if stop > start]
        result.append((start, later[0] if later else float(times[-1])))
    return result


def level_at(times, values, when, level):
    return float(np.interp(when, times, values)) >= level


def missed_recharges(times, signals, pumps, clock_falls, clock_rises, level):
    """Pumps whose next cycle is not a recharge cycle, read at that cycle's mid-cycle CK edge: the recharge drives
    closed, and the pump drive and PUMP low."""
    missed = 0
    for when in pumps:
        before = [fall for fall in clock_falls if fall <= when]
        after = [fall for fall in clock_falls if fall > when]
        if not before or len(after) < 2:
            raise LogicBenchError(f"the pump at {when * 1e9:.2f} ns has no whole cycle after it in the run")
        middle = [rise for rise in clock_rises if after[0] < rise < after[1]]
        if len(middle) != 1:
            raise LogicBenchError(f"the cycle after the pump at {when * 1e9:.2f} ns has {len(middle)} rising CK edges")
        recharge = (level_at(times, signals["RECH_EN"], middle[0], level) and not level_at(times, signals["RECH_ENB"], middle[0], level)
                    and not level_at(times, signals["PUMP_EN"], middle[0], level) and not level_at(times, signals["PUMP"], middle[0], level))
        missed += not recharge
    return missed


def measure(times, signals, windows, vdd):
    """Pump counts per window, missed recharges, reset faults, the least non-overlap and the worst latency."""
    level = vdd / 2
    clock_falls = waveforms.crossings(times, signals["CK"], level, False)
    clock_rises = waveforms.crossings(times, signals["CK"], level, True)
    pumps = waveforms.crossings(times, signals["PUMP"], level, True)
    counts = {name: sum(1 for when in pumps if start <= when < stop) for name, (start, stop) in windows.items()}

    missed = missed_recharges(times, signals, pumps, clock_falls, clock_rises, level)
    latencies = [(when - [fall for fall in clock_falls if fall <= when][-1], when) for when in pumps]

    # in reset every mid-cycle edge must see the reset on, the recharge closed and the pump open
    faults = 0
    for name in ("reset", "reset_again"):
        start, stop = windows[name]
        for rise in (rise for rise in clock_rises if start < rise < stop):
            faults += not (level_at(times, signals["RST"], rise, level) and level_at(times, signals["RECH_EN"], rise, level)
                           and not level_at(times, signals["RECH_ENB"], rise, level)
                           and not level_at(times, signals["PUMP_EN"], rise, level))

    gaps = nonoverlaps(times, signals, level)
    if not latencies:
        raise LogicBenchError("no pump was seen, so no latency can be measured")
    if not gaps:
        raise LogicBenchError("the pump drive never closed, so no non-overlap can be measured")
    least = min(gaps, key=lambda gap: (gap[0], gap[2]))
    worst = max(latencies, key=lambda pair: (pair[0], -pair[1]))
    return {"counts": counts, "missed": missed, "reset_faults": faults, "nonoverlap": least[0], "nonoverlap_edge": least[1],
            "latency": worst[0]}


def nonoverlaps(times, signals, level):
    """(gap, kind, time) for every edge pair around every pump drive pulse; a negative gap is an overlap."""
    gaps = []
    recharge_low = intervals(times, signals["RECH_EN"], level, False)
    recharge_bar_high = intervals(times, signals["RECH_ENB"], level, True)
    for start, stop in intervals(times, signals["PUMP_EN"], level, True):
        if stop >= times[-1]:
            continue
        for name, opened in (("RECH_EN", recharge_low), ("RECH_ENB", recharge_bar_high)):
            around = [pair for pair in opened if pair[0] < stop and pair[1] > start]
            if len(around) != 1:
                # the recharge drive never opened, or opened twice, during this pump pulse
                gaps.append((-(stop - start), f"{name} around PUMP_EN", start))
                continue
            opened_at, closed_at = around[0]
            gaps.append((start - opened_at, f"{name} open to PUMP_EN closed", start))
            gaps.append((closed_at - stop, f"PUMP_EN open to {name} closed", stop))
    return gaps


def deviation(measured, predicted):
    try:
        return waveforms.deviation(measured, predicted)
    except waveforms.WaveformError as error:
        raise LogicBenchError(str(error)) from None


def figures(runs, measured, section, corner):
    prediction = section["corners"].get(corner)
    if prediction is None:
        raise LogicBenchError(f"the sizing has no logic prediction for corner {corner!r}")
    windows = runs["windows"]
    start, stop = windows["steady"]
    period_count = round((stop - start) / section["period"])
    if period_count < 2 or period_count % 2:
        raise LogicBenchError(f"the steady window holds {period_count} cycles, not an even number")
    counts = measured["counts"]
    return {
        "pumps_per_two_cycles": counts["steady"] / (period_count / 2),
        "missed_recharges": measured["missed"],
        "single_pumps": counts["single"],
        "reset_pumps": counts["reset"] + counts["reset_again"],
        "reset_faults": measured["reset_faults"],
        "nonoverlap_ns": 1e9 * measured["nonoverlap"],
        "nonoverlap_pred_dev_pct": deviation(measured["nonoverlap"], prediction["nonoverlap_least"]),
        "latency_ns": 1e9 * measured["latency"],
        "latency_pred_dev_pct": deviation(measured["latency"], prediction["latency"]),
        "cpu_seconds": runs["cpu"],
    }


def report(folder, sizing, corner, vdd):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise LogicBenchError(f"{log} does not exist")
    runs = parse(log.read_text(errors="replace"))
    if "logic" not in sizing:
        raise LogicBenchError("the sizing has no logic section; run the sizing again")
    section = {**sizing["logic"], "period": 1 / sizing["clock_frequency"]}
    times, signals = read_waveforms(folder / "logic.txt")
    measured = measure(times, signals, runs["windows"], vdd)
    values = figures(runs, measured, section, corner)
    return values, measured["nonoverlap_edge"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
        if not math.isfinite(vdd) or vdd <= 0:
            raise ValueError(f"SIGNOFF_VDD is {vdd}")
        values, edge = report(folder, sizing_module.load(os.environ.get("ARUSLOPE_SIZING", "build/sizing.json")), corner, vdd)
    except (LogicBenchError, sizing_module.SizingError, ValueError) as error:
        print(f"logic bench refused: {error}", file=sys.stderr)
        return 1
    print(f"least non-overlap: {edge}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
