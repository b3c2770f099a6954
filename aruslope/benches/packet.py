"""Packet bench of aru_pump: the deck's values from the sizing, and the figures from the lines that the deck prints.

The deck does the trim search inside ngspice, so that a Monte Carlo sample keeps its mismatch. This
script replays every decision of that search from the printed charges and refuses the run where the
deck and the replay disagree, then prints the figures that sign-off judges.
"""

import math
import os
import re
import sys
from pathlib import Path

from .. import cputime, netlist, sizing as sizing_module
from ..sizing.pump import EDGE, GAP, TRIM_EDGE, packet_timing
from . import BenchError, nanoseconds

# measured slots of the deck, and the lead before the first slot and the guard before each window in periods;
# the switch edges and the other slot times are the sizing's (aruslope.sizing.pump)
SLOTS = 6
LEAD = 0.2
GUARD = 0.05
LINE = re.compile(r"^packet_run kind=(\w+) code=(\S*)(?: charge=(\S*))?\s*$")


class PacketError(ValueError):
    pass


# the deck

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


# figures

def _code(text, bits, line):
    if not re.fullmatch(r"\d+", text) or int(text) >= 2**bits:
        raise PacketError(f"unparsed code in line {line!r}")
    return int(text)


def _charge(text, line):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PacketError(f"unparsed charge in line {line!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise PacketError(f"charge is not a positive finite number in line {line!r}")
    return value


def parse(text, bits):
    """{'step': [(code, charge)], 'search': [...], 'check': [...], 'chosen': code, 'cpu': seconds}."""
    runs = {"step": [], "search": [], "check": []}
    chosen, cpu = None, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("packet_cpu"):
            try:
                cpu = cputime.seconds(line, "packet")
            except ValueError:
                raise PacketError(f"unparsed line {line!r}") from None
            continue
        if not line.startswith("packet_run"):
            continue
        match = LINE.match(line)
        if not match or match[1] not in (*runs, "chosen"):
            raise PacketError(f"unparsed line {line!r}")
        code = _code(match[2], bits, line)
        if match[1] == "chosen":
            if chosen is not None:
                raise PacketError("the chosen code is printed twice")
            chosen = code
        else:
            runs[match[1]].append((code, _charge(match[3], line)))

    expected_steps = [0] + [2**bit for bit in range(bits)]
    if [code for code, _ in runs["step"]] != expected_steps:
        raise PacketError(f"the step run gave codes {[code for code, _ in runs['step']]}, not {expected_steps}")
    if len(runs["search"]) != bits:
        raise PacketError(f"the search ran {len(runs['search'])} trials, not {bits}")
    if len(runs["check"]) != 3:
        raise PacketError(f"the neighbour check ran {len(runs['check'])} codes, not 3")
    if chosen is None:
        raise PacketError("no chosen code was printed")
    if cpu is None:
        raise PacketError("no processor time was printed")
    return {**runs, "chosen": chosen, "cpu": cpu}


def search(measure, target, bits):
    """Successive approximation, MSB first: a bit stays set while the packet is not above the target."""
    code, trials = 0, []
    for bit in reversed(range(bits)):
        trial = code + 2**bit
        charge = measure(trial)
        trials.append((trial, charge))
        if charge <= target:
            code = trial
    return code, trials


def nearest(candidates, target):
    """The candidate (code, charge) nearest the target; of two equally near, the lower code."""
    if not candidates:
        raise PacketError("no candidates to choose from")
    return min(candidates, key=lambda pair: (abs(pair[1] - target), pair[0]))


def neighbours(code, bits):
    return [max(code - 1, 0), code, min(code + 1, 2**bits - 1)]


def replay(runs, target, bits):
    """Check each decision of the deck's search and return (chosen code, its charge)."""
    printed = iter(runs["search"])

    def measure(trial):
        code, charge = next(printed)
        if code != trial:
            raise PacketError(f"the deck tried code {code} where the search tries {trial}")
        return charge

    code, _ = search(measure, target, bits)
    if [pair[0] for pair in runs["check"]] != neighbours(code, bits):
        raise PacketError(f"the neighbour check ran codes {[pair[0] for pair in runs['check']]} around {code}")
    best = nearest(runs["check"], target)
    if best[0] != runs["chosen"]:
        raise PacketError(f"the deck chose code {runs['chosen']}, the nearest to the target is {best[0]}")
    return best


def figures(runs, prediction, target, bits):
    code, charge = replay(runs, target, bits)
    predicted = prediction["packet"][code]
    steps = dict(runs["step"])
    deviations = []
    for bit in range(bits):
        measured = steps[2**bit] - steps[0]
        expected = prediction["step"][bit]
        deviations.append(100 * abs(measured - expected) / expected)
    return {
        "q_err_pct": 100 * abs(charge - target) / target,
        "q_pred_dev_pct": 100 * abs(charge - predicted) / predicted,
        "trim_step_dev_pct": max(deviations),
        "trim_step_worst_bit": max(range(bits), key=lambda bit: (deviations[bit], -bit)),
        "trim_code": code,
        "trim_code_predicted": prediction["code"],
        "packet_fc": charge * 1e15,
        "cpu_seconds": runs["cpu"],
    }


def netlist_kind(text):
    """'layout' for an extracted netlist, which holds parasitic capacitors, else 'schematic'."""
    if not text.strip():
        raise PacketError("the cell netlist is empty")
    if not re.search(r"(?im)^\s*\.subckt\s+aru_pump\b", text):
        raise PacketError("the cell netlist holds no aru_pump")
    return "layout" if re.search(r"(?m)^\s*[cC]\S*\s+\S+\s+\S+\s+\S", text) else "schematic"


def prediction_for(sizing, corner, kind="layout"):
    corners = sizing["packet"]["corners"]
    if corner not in corners:
        raise PacketError(f"the sizing has no prediction for corner {corner!r} (it has {', '.join(corners)})")
    if kind == "layout":
        return corners[corner]
    if kind == "schematic":
        return corners[corner]["schematic"]
    raise PacketError(f"no prediction for a {kind} netlist")


def report(log_path, sizing, corner):
    """Figures of one run; the prediction follows the netlist that the run simulated, beside its log."""
    path = Path(log_path)
    cells = path.with_name("cells.spice")
    for needed in (path, cells):
        if not needed.is_file():
            raise PacketError(f"{needed} does not exist")
    kind = netlist_kind(cells.read_text(errors="replace"))
    packet = sizing["packet"]
    runs = parse(path.read_text(errors="replace"), packet["trim_bits"])
    values = figures(runs, prediction_for(sizing, corner, kind), packet["target"], packet["trim_bits"])
    return {**values, "netlist": kind}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = argv[0] if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        values = report(log, sizing_module.load(os.environ.get("ARUSLOPE_SIZING", "build/sizing.json")), corner)
    except (PacketError, sizing_module.SizingError) as error:
        print(f"packet bench refused: {error}", file=sys.stderr)
        return 1
    print(f"prediction taken for the {values.pop('netlist')} netlist")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
