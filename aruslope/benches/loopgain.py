"""Loop-gain bench of aru_integrator with aru_pump: the deck's values from the sizing, and the figures from the loop
gain that the deck writes for each state."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .. import cputime, netlist, sizing as sizing_module
from ..sizing import integrator as integrator_module, loop

STATES = ("recharge", "pump", "reset")
INTEGRATING = ("recharge", "pump")
SUPPLY = re.compile(r"^loopgain_supply state=(\w+) current=(\S+)\s*$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class LoopgainError(ValueError):
    pass


# the deck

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


# figures

def spice_number(text):
    """A SPICE value such as 0.5p or 1e-13 as a float."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)\s*", text or "")
    if not match:
        raise LoopgainError(f"unparsed value {text!r}")
    return float(match[1]) * SUFFIXES[match[2]]


def read_loop(path):
    """Frequency and complex loop gain from the three columns that wrdata writes."""
    path = Path(path)
    if not path.is_file():
        raise LoopgainError(f"{path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopgainError(f"{path} is garbled ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise LoopgainError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not frequency, real and imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def parse_log(text):
    """The supply current of each state and the processor time that the deck printed."""
    supplies, cpu = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("loopgain_supply"):
            match = SUPPLY.match(line)
            try:
                value = float(match[2]) if match else math.nan
            except ValueError:
                value = math.nan
            if not match or not math.isfinite(value) or match[1] not in STATES:
                raise LoopgainError(f"unparsed line {line!r}")
            supplies[match[1]] = value
        elif line.startswith("loopgain_cpu"):
            try:
                cpu = cputime.seconds(line, "loopgain")
            except ValueError:
                raise LoopgainError(f"unparsed line {line!r}") from None
    missing = [state for state in STATES if state not in supplies]
    if missing:
        raise LoopgainError(f"no supply current was printed for {', '.join(missing)}")
    if cpu is None:
        raise LoopgainError("no processor time was printed")
    return supplies, cpu


def prediction_for(sizing, corner, detector):
    """The predicted crossover and phase margin of each state at a corner and detector capacitance."""
    corners = sizing.get("integrator", {}).get("corners", {})
    if corner not in corners:
        raise LoopgainError(f"the sizing has no integrator prediction for corner {corner!r} (it has {', '.join(corners)})")
    found = {item["state"]: item for item in corners[corner]["loop"] if abs(item["detector"] - detector) <= 1e-3 * detector}
    missing = [state for state in STATES if state not in found]
    if missing:
        raise LoopgainError(f"the sizing predicts no {', '.join(missing)} state at {detector:g} F and {corner}")
    return found, corners[corner]["supply"]


def figures(measured, predicted):
    """Figures from the measured (crossover, margin) of each state against the predictions.

    pm_deg and ugf_hz are of the integrating state with the lower margin (the pump state where both are equal),
    and the prediction deviations are the largest over all three states.
    """
    for state in STATES:
        if state not in measured:
            raise LoopgainError(f"no loop gain was measured in the {state} state")
    worst = min(INTEGRATING, key=lambda state: (measured[state][1], INTEGRATING.index(state) == 0))
    crossover_deviation = max(100 * abs(measured[state][0] - predicted[state]["crossover"]) / predicted[state]["crossover"]
                              for state in STATES)
    margin_deviation = max(100 * abs(measured[state][1] - predicted[state]["phase_margin"]) / predicted[state]["phase_margin"]
                           for state in STATES)
    return {
        "pm_deg": measured[worst][1],
        "ugf_hz": measured[worst][0],
        "pm_worst_state": worst,
        "pm_reset_deg": measured["reset"][1],
        "ugf_reset_hz": measured["reset"][0],
        "pm_pred_dev_pct": margin_deviation,
        "ugf_pred_dev_pct": crossover_deviation,
    }


def report(folder, sizing, corner, detector):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise LoopgainError(f"{log} does not exist")
    supplies, cpu = parse_log(log.read_text(errors="replace"))
    measured = {}
    for state in STATES:
        try:
            measured[state] = loop.margins(*read_loop(folder / f"loop_{state}.txt"))
        except loop.LoopError as error:
            raise LoopgainError(f"{state} state: {error}") from None
    predicted, supply = prediction_for(sizing, corner, detector)
    values = figures(measured, predicted)
    values.update({f"pm_{state}_deg": measured[state][1] for state in STATES})
    values.update({f"ugf_{state}_hz": measured[state][0] for state in STATES})
    values["idd_ota_ua"] = 1e6 * supplies["recharge"]
    values["idd_pred_dev_pct"] = 100 * abs(supplies["recharge"] - supply) / supply
    values["cpu_seconds"] = cpu
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        detector = spice_number(os.environ.get("SIGNOFF_CDET", "0.5p"))
        values = report(folder, sizing_module.load(os.environ.get("ARUSLOPE_SIZING", "build/sizing.json")), corner, detector)
    except (LoopgainError, sizing_module.SizingError) as error:
        print(f"loopgain bench refused: {error}", file=sys.stderr)
        return 1
    print(f"worst integrating state: {values.pop('pm_worst_state')}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
