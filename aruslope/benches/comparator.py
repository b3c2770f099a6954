"""Comparator bench of aru_comp: the deck's values from the sizing, and the figures from the search lines of its log
and the waveforms of its decision run."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .. import cputime, netlist, sizing as sizing_module, waveforms
from . import clock_pulse, nanoseconds

TRIAL = re.compile(r"^comparator_trial vdiff=(\S+) comp=(\S+) supply=(\S+)\s*$")
OFFSET = re.compile(r"^comparator_offset vdiff=(\S+)\s*$")
METER = 1e-12
# the kickback window closes this far ahead of the CK edge that ends it, as a fraction of the period
WINDOW_GUARD = 0.02


class ComparatorBenchError(ValueError):
    pass


# the deck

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


# figures

def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ComparatorBenchError(f"unparsed number in line {line!r}") from None
    if not math.isfinite(value):
        raise ComparatorBenchError(f"a number is not finite in line {line!r}")
    return value


def parse(text):
    """{'trials': [(vdiff, decided high)], 'offset': vdiff, 'cpu': seconds} from the deck's log."""
    trials, offset, cpu = [], None, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("comparator_trial"):
            match = TRIAL.match(line)
            if not match:
                raise ComparatorBenchError(f"unparsed line {line!r}")
            vdiff, level, supply = (_number(match[index], line) for index in (1, 2, 3))
            if supply <= 0:
                raise ComparatorBenchError(f"the supply is not positive in line {line!r}")
            trials.append((vdiff, level > supply / 2))
        elif line.startswith("comparator_offset"):
            match = OFFSET.match(line)
            if not match:
                raise ComparatorBenchError(f"unparsed line {line!r}")
            if offset is not None:
                raise ComparatorBenchError("the offset is printed twice")
            offset = _number(match[1], line)
        elif line.startswith("comparator_cpu"):
            try:
                cpu = cputime.seconds(line, "comparator")
            except ValueError:
                raise ComparatorBenchError(f"unparsed line {line!r}") from None
    if len(trials) != SEARCH_STEPS:
        raise ComparatorBenchError(f"the search ran {len(trials)} trials, not {SEARCH_STEPS}")
    if offset is None:
        raise ComparatorBenchError("no offset was printed")
    if cpu is None:
        raise ComparatorBenchError("no processor time was printed")
    return {"trials": trials, "offset": offset, "cpu": cpu}


def replay(trials, span):
    """The trip point that the search's decisions give; a trial other than the search's own is refused."""
    low, high = -span, span
    for vdiff, high_decision in trials:
        middle = (low + high) / 2
        if not math.isclose(vdiff, middle, rel_tol=1e-4, abs_tol=1e-9):
            raise ComparatorBenchError(f"the deck tried {vdiff:g} V where the search tries {middle:g} V")
        low, high = (low, middle) if high_decision else (middle, high)
    return (low + high) / 2, high - low


def read_waveforms(path):
    """Time, CK, COMP and the three charge meters from the columns that wrdata writes."""
    try:
        times, (clock, comp, kick, supply, digital) = waveforms.read(path, 5)
    except waveforms.WaveformError as error:
        raise ComparatorBenchError(str(error)) from None
    return times, clock, comp, kick * METER, supply * METER, digital * METER


def measure(traces, period, vdd, cycles, skipped):
    """Decision times, kickback per decision and mean AVDD and DVDD currents over the measured cycles.

    Even cycles decide high and odd ones low; a cycle whose COMP does not move the expected way is refused.
    """
    times, clock, comp, kick, supply, digital = traces
    if times[-1] < cycles * period * (1 - 1e-6):
        raise ComparatorBenchError(f"the run ends at {times[-1] * 1e9:.1f} ns, before its {cycles} cycles")
    level = vdd / 2
    decisions, kicks = [], []
    for cycle in range(skipped, cycles):
        start = cycle * period
        edges = waveforms.crossings(times, clock, level, True, start, start + period)
        falls = waveforms.crossings(times, clock, level, False, start + period / 2, start + 1.25 * period)
        if len(edges) != 1 or len(falls) != 1:
            raise ComparatorBenchError(f"cycle {cycle} has {len(edges)} rising and {len(falls)} falling CK edges, not one each")
        expected_high = cycle % 2 == 0
        moves = waveforms.crossings(times, comp, level, expected_high, edges[0], falls[0])
        if not moves:
            raise ComparatorBenchError(f"COMP did not go {'high' if expected_high else 'low'} after the CK edge of cycle {cycle}")
        decisions.append((moves[0] - edges[0], cycle))
        before, after = edges[0] - WINDOW_GUARD * period, falls[0] - WINDOW_GUARD * period
        kicks.append(np.interp(after, times, kick) - np.interp(before, times, kick))
    first, last = skipped * period, cycles * period
    currents = [(np.interp(last, times, meter) - np.interp(first, times, meter)) / (last - first) for meter in (supply, digital)]
    worst = max(decisions, key=lambda pair: (pair[0], -pair[1]))
    return {"decision": worst[0], "decision_cycle": worst[1], "kickback": float(np.mean(kicks)), "supply": float(currents[0]),
            "supply_digital": float(currents[1])}


def deviation(measured, predicted):
    try:
        return waveforms.deviation(measured, predicted)
    except waveforms.WaveformError as error:
        raise ComparatorBenchError(str(error)) from None


def figures(runs, measured, section, corner, period):
    prediction = section["corners"].get(corner)
    if prediction is None:
        raise ComparatorBenchError(f"the sizing has no comparator prediction for corner {corner!r}")
    limit = section["threshold"]["limit"]
    span = SEARCH_SPAN * limit
    offset, resolution = replay(runs["trials"], span)
    if not math.isclose(offset, runs["offset"], rel_tol=1e-4, abs_tol=1e-9):
        raise ComparatorBenchError(f"the deck printed an offset of {runs['offset']:g} V, its trials give {offset:g} V")
    if abs(offset) >= span - resolution:
        raise ComparatorBenchError(f"the trip point lies at the end of the {span * 1e3:.1f} mV search range")
    return {
        "offset_mv": 1e3 * offset,
        "offset_limit_pct": 100 * abs(offset) / limit,
        "offset_sigma_ratio": offset / section["offset_sigma"],
        "decision_ns": 1e9 * measured["decision"],
        "decision_half_period_pct": 100 * measured["decision"] / (period / 2),
        "decision_pred_dev_pct": deviation(measured["decision"], prediction["decision_time"]),
        "kickback_fc": 1e15 * measured["kickback"],
        "kickback_pred_dev_pct": deviation(measured["kickback"], prediction["kickback"]),
        "idd_comp_ua": 1e6 * measured["supply"],
        "idd_pred_dev_pct": deviation(measured["supply"], prediction["supply"]),
        "idd_comp_dvdd_ua": 1e6 * measured["supply_digital"],
        "idd_dvdd_pred_dev_pct": deviation(measured["supply_digital"], prediction["supply_digital"]),
        "cpu_seconds": runs["cpu"],
    }


def report(folder, sizing, corner, vdd):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise ComparatorBenchError(f"{log} does not exist")
    runs = parse(log.read_text(errors="replace"))
    if "comparator" not in sizing:
        raise ComparatorBenchError("the sizing has no comparator section; run the sizing again")
    period = 1 / sizing["clock_frequency"]
    measured = measure(read_waveforms(folder / "comparator.txt"), period, vdd,
                       COMPARATOR_CYCLES, COMPARATOR_SKIPPED)
    return figures(runs, measured, sizing["comparator"], corner, period)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
        values = report(folder, sizing_module.load(os.environ.get("ARUSLOPE_SIZING", "build/sizing.json")), corner, vdd)
    except (ComparatorBenchError, sizing_module.SizingError, ValueError) as error:
        print(f"comparator bench refused: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
