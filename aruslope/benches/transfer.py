"""Transfer bench of aru_channel: the deck of a corner, its run and the figures, and the command that the start-up and
overload benches share with it."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from .. import calibration, netlist, readout, sizing as sizing_module, waveforms
from . import clock_pulse

# counted pumps per segment, and from which share of the largest current on the larger count
PUMPS_LOW = 4
PUMPS_HIGH = 20
HIGH_SHARE = 0.5
# cycles after each current step before a pump counts, and cycles of drift in the zero segments
SETTLE_CYCLES = 5
DRIFT_CYCLES = 40
MARGIN_CYCLES = 4
# stamp phases of every frame reading, and the offset resolution of the calibration
PHASES = 5
OFFSET_RESOLUTION = 10e-12
# Solver settings tried in this order. A run whose time step collapses is run again with the next; each
# collapse seen so far came at a clock edge, and a different step history passes it.
SOLVERS = ({"trtol": 7, "solver": "klu"}, {"trtol": 30, "solver": "klu"}, {"trtol": 7, "solver": "sparse"})
# time-step marks around every CK rising edge, where the comparator decides, and after every falling edge,
# where a pump starts, in ns from the start of the edge. The transfer deck leaves out the falling marks. They cost
# about a fifth of its time points, and every collapse of the time step that we saw without marks came at a
# rising edge.
MARKS = (-1, -0.5, 0.1, 0.2, 0.35, 0.75, 1.0, 1.5, 2, 3, 4)
FALLING_MARKS = (1, 2, 3, 4, 5, 6, 8)
TRANSFER_FALLING_MARKS = ()
MARKS_COMMENT = ["Time-step marks through each comparator decision and each pump start. With the longer steps that "
                 "the rest", "of the cycle allows, Newton failed now and then at these edges."]
RISING_MARKS_COMMENT = ["Time-step marks around each comparator decision, where Newton failed now and then with the "
                        "longer steps", "that the rest of the cycle allows. The pump starts run without marks."]
TRIM_LOW, TRIM_HIGH = "0", "{vdd}"
# the deck's source of each reference pin
REFERENCE_SOURCES = {"VINTREF": "VREF", "VINTTH": "VTHR", "VPUMPHI": "VHI", "VPUMPLO": "VLO", "VTRIMHI": "VTH"}
VECTORS = ("v(CK)", "v(PUMP)", "v(xdut.out)", "v(IN)", "i(VAVDD)", "i(VDVDD)", "@IBIAS[current]",
           *(f"i({source})" for source in REFERENCE_SOURCES.values()))


class TransferError(ValueError):
    pass


def nanoseconds(value):
    """A time as SPICE text in ns to 0.1 ps, with as many digits as the whole deck's 100 us need."""
    return f"{value * 1e9:.4f}".rstrip("0").rstrip(".") + "n"


# the deck

def reset_cycles(sizing):
    """Whole cycles of reset after the power-up ramp: twice the time that the slowest corner's follower takes to
    slew from zero to VINTREF."""
    period = 1 / sizing["clock_frequency"]
    slew = min(corner["slew_rate"] for corner in sizing["integrator"]["corners"].values())
    return math.ceil((period + 2 * sizing["packet"]["references"]["VINTREF"] / slew) / period)


def segments(sizing):
    """Segments of the staircase in time order, each long enough for its counted pumps at the largest packet."""
    transfer = sizing["transfer"]
    period = 1 / sizing["clock_frequency"]
    packet = max(corner["packet_in_loop"] for corner in transfer["corners"].values())
    capacitance = max(corner["integration_capacitance"] for corner in transfer["corners"].values())
    margin = sizing["comparator"]["threshold"]["margin"]
    settle = SETTLE_CYCLES * period
    release = (reset_cycles(sizing) + 0.25) * period
    lead = capacitance * margin / transfer["current_max"] + (SETTLE_CYCLES + MARGIN_CYCLES) * period
    found = [{"name": "lead", "current": transfer["current_max"], "leakage": 0.0, "start": release, "stop": release + lead,
              "pumps": 0}]
    drift = (SETTLE_CYCLES + DRIFT_CYCLES) * period
    for name, leakage in (("zero", 0.0), ("leakage", transfer["leakage"])):
        start = found[-1]["stop"]
        found.append({"name": name, "current": 0.0, "leakage": leakage, "start": start, "stop": start + drift, "pumps": 0})
    for current in transfer["currents"]:
        pumps = PUMPS_HIGH if current >= HIGH_SHARE * transfer["current_max"] else PUMPS_LOW
        if packet * sizing["clock_frequency"] / 2 <= current:
            raise TransferError(f"the staircase's {current * 1e9:g} nA is beyond full scale at a {packet * 1e15:.2f} fC packet")
        length = settle + pumps * packet / current + MARGIN_CYCLES * period
        length = math.ceil(length / period) * period
        start = found[-1]["stop"]
        found.append({"name": f"{current * 1e9:g}nA", "current": current, "leakage": 0.0, "start": start,
                      "stop": start + length, "pumps": pumps})
    for segment in found:
        segment["settle"] = settle
    return found


def steps(found, key):
    """PWL points of one source that holds each segment's value, with 1 ns edges at the segment starts."""
    points, level = [], 0.0
    for segment in found:
        if segment[key] != level:
            points += [f"{nanoseconds(segment['start'])} {level:.6g}", f"{nanoseconds(segment['start'] + 1e-9)} {segment[key]:.6g}"]
            level = segment[key]
    end = found[-1]["stop"]
    if level:
        points += [f"{nanoseconds(end)} {level:.6g}", f"{nanoseconds(end + 1e-9)} 0"]
    return points


def channel_values(sizing, corner, includes, vdd, cdet):
    """Values of the channel deck that every command bench shares: the cell, its supplies, references, trim code
    and clock, at the corner's predicted code."""
    transfer = sizing["transfer"]
    if corner not in transfer["corners"]:
        raise TransferError(f"the sizing predicts no trim code at corner {corner}")
    code = transfer["corners"][corner]["code"]
    bits = sizing["packet"]["trim_bits"]
    period = 1 / sizing["clock_frequency"]
    edge = sizing["comparator"]["clock_edge"]
    return {
        "corner": corner,
        "includes": list(includes),
        "vdd": vdd,
        "cdet": cdet,
        "code": code,
        "trim_pins": [f"TRIM{bit}" for bit in range(bits)],
        "trim": [(f"TRIM{bit}", TRIM_HIGH if code >> bit & 1 else TRIM_LOW) for bit in range(bits)],
        "references": sizing["packet"]["references"],
        "reference_steps": [],
        "threshold": f"{sizing['comparator']['threshold']['VINTTH']:g}",
        "bias_current": f"{sizing['bias_current']:g}",
        "pump_load": f"{sizing['logic']['external_loads']['PUMP']:.4g}",
        **clock_pulse(period, edge),
        "ramp": nanoseconds(period),
        "step": nanoseconds(period / 1000),
        "max_step": nanoseconds(period / 5),
    }


def context(sizing, corner, includes=(), vdd=3.3, cdet="0.5p"):
    values = channel_values(sizing, corner, includes, vdd, cdet)
    period = 1 / sizing["clock_frequency"]
    found = segments(sizing)
    release = found[0]["start"]
    return {
        **values,
        "bench": "transfer",
        "title": "aru_channel with its input current stepped from zero to full scale, PUMP and CK written for the "
                 "readout model",
        "reset_comment": ["CK rises half a period into every cycle. RSTN is held low until the integrator has slewed "
                          "to VINTREF,",
                          "and released a quarter period after a falling edge, away from the edge on which the logic "
                          "samples."],
        "reset": [f"{nanoseconds(release)} 0", f"{nanoseconds(release + sizing['comparator']['clock_edge'])} {{vdd}}"],
        "inputs": [
            {"name": "IIN", "points": steps(found, "current"),
             "comment": ["The signal leaves IN, as the sensor's electrons do. The leakage source carries 0.15 nA in its "
                         "own", "segment only."]},
            {"name": "ILEAK", "points": steps(found, "leakage"), "comment": []},
        ],
        **mark_values(found[-1]["stop"], period, TRANSFER_FALLING_MARKS),
        "stop": nanoseconds(found[-1]["stop"]),
        "vectors": list(VECTORS),
        "output": "transfer.txt",
        "record": found,
    }


def marks(stop, period, falling_marks=FALLING_MARKS):
    """Breakpoints around every CK rising edge and after every falling edge up to stop."""
    times = []
    for cycle in range(math.ceil(stop / period)):
        falling, rising = cycle * period, (cycle + 0.5) * period
        found = [falling + offset * 1e-9 for offset in falling_marks] + [rising + offset * 1e-9 for offset in MARKS]
        times += [nanoseconds(time) for time in found if 0 < time < stop]
    return times


def mark_values(stop, period, falling_marks=FALLING_MARKS):
    """The deck's marks and the comment above them, which says whether the pump starts have marks."""
    return {"marks": marks(stop, period, falling_marks),
            "marks_comment": MARKS_COMMENT if falling_marks else RISING_MARKS_COMMENT}


# figures

def decision_edges(clock_rises, pumps):
    """The CK rising edge on which each pump was decided: the last one before its PUMP edge."""
    clock_rises = np.asarray(clock_rises)
    found = []
    for pump in pumps:
        index = np.searchsorted(clock_rises, pump) - 1
        if index < 0:
            raise TransferError(f"the pump at {pump * 1e9:.1f} ns comes before the first CK rising edge")
        found.append(float(clock_rises[index]))
    return found


def packet_from_balance(current, times, charges):
    """Effective packet between the first and last of a segment's pumps, from the charge that left IN and the
    change of the integrator's charge, both read at the decision edges."""
    if len(times) < 2:
        raise TransferError("a charge balance needs at least two pumps")
    return (current * (times[-1] - times[0]) - (charges[-1] - charges[0])) / (len(times) - 1)


def released(times, clock, rstn, error=TransferError):
    """Half the supply, from CK's high level, and the first time that RSTN rises through it."""
    vdd = float(np.max(clock))
    if not vdd > 0:
        raise error("CK never rises")
    releases = waveforms.crossings(times, rstn, vdd / 2, True)
    if not releases:
        raise error("RSTN is never released")
    return vdd / 2, releases[0]


def integrator_charge(times, out, vin, capacitance, cdet, at):
    """Charge that has left IN and sits on C_int and the detector, at the times given."""
    at = np.asarray(at)
    inside = np.interp(at, times, vin)
    return capacitance * (np.interp(at, times, out) - inside) - cdet * inside


def drift_current(times, charges):
    """Current that leaves IN from the slope of the integrator's charge, fitted over the clock edges."""
    if len(times) < 3:
        raise TransferError("a drift needs at least three clock edges")
    return float(np.polyfit(np.asarray(times) - times[0], charges, 1)[0])


def frame_readings(current, packet, target, frequency, length, phases=PHASES):
    """Readings of a frame in both counter modes at every stamp phase: the second frame of a train, so that the
    continuous mode has the pump before it."""
    cycles = round(length * frequency)
    readings = []
    for phase in range(phases):
        train = readout.train(current, packet, frequency, 3 * cycles, charge=-packet * phase / phases)
        for mode in (readout.continuous, readout.restart):
            reading = mode(train, cycles, target, frequency, cycles, 1)[0]
            if reading is None:
                raise TransferError(f"a {length * 1e6:g} us frame at {current * 1e9:g} nA gives no reading in {mode.__name__} mode")
            readings.append(reading)
    return readings


def calibrate(offset_current, reference_current, leakage, packet, target, frequency, length, phase):
    """Offset from the continuous counter over zero-input frames, and the gain from one reference frame, which
    also carries the leakage."""
    cycles = round(length * frequency)
    frames = math.ceil(target / (OFFSET_RESOLUTION * length))
    zero = readout.train(offset_current, packet, frequency, (frames + 1) * cycles) if offset_current > 0 else []
    r0 = calibration.offset(zero, cycles, frames, cycles, target, frequency, OFFSET_RESOLUTION).reading
    train = readout.train(reference_current + leakage, packet, frequency, 3 * cycles, charge=-packet * phase / PHASES)
    return r0, calibration.gain(train, cycles, cycles, target, frequency, r0, reference_current)


def conversion_error(inputs, packets, reference, target, frequency, frames, offset_current, leakage=0.0):
    """Worst conversion error in % of reading over currents, frame lengths, counter modes and stamp phases of both
    the reading and the reference frame. The offset current is what the zero segment measured; a negative one
    gives no pump, so the counters read zero."""
    readings = {current: [reading for frame in frames
                          for reading in frame_readings(current + leakage, packets[current], target, frequency, frame)]
                for current in inputs}
    worst = 0.0
    for phase in range(PHASES):
        r0, g = calibrate(max(offset_current, 0.0), reference, leakage, packets[reference], target, frequency,
                          max(frames), phase)
        for current, values in readings.items():
            worst = max([worst] + [100 * abs(calibration.convert(reading, r0, g) / current - 1) for reading in values])
    return worst


def nonlinearity(inputs, packets, target, current_max):
    """INL in % of the largest current: mean readings against their best straight line."""
    currents = np.asarray(inputs)
    readings = np.asarray([current * target / packets[current] for current in inputs])
    fit = np.polyfit(currents, readings, 1)
    return float(100 * np.max(np.abs(readings - np.polyval(fit, currents))) / (fit[0] * current_max))


def mean_current(times, current, first, last):
    """Mean current drawn from a supply between two times, from the source's own current, which ngspice counts
    into its positive terminal."""
    if not last > first:
        raise TransferError("a mean supply current needs a later end than start")
    inside = (times > first) & (times < last)
    points = np.concatenate(([first], times[inside], [last]))
    values = np.concatenate(([np.interp(first, times, current)], current[inside], [np.interp(last, times, current)]))
    return float(-np.trapezoid(values, points) / (last - first))


def supply_currents(times, avdd, dvdd, bias, references, first, last):
    """Mean currents in uA between two times: AVDD, DVDD, the IBIAS input and each reference, and their total that a
    3.3 V rail delivers in the array. The current source's own current is positive into the channel. A reference
    that sinks current on the mean is left out of the total, because its periphery buffer does not draw that from a
    rail."""
    if len(references) != len(REFERENCE_SOURCES):
        raise TransferError(f"the run gives {len(references)} reference currents, not {len(REFERENCE_SOURCES)}")
    found = {"idd_analog_ua": mean_current(times, avdd, first, last) * 1e6,
             "idd_digital_ua": mean_current(times, dvdd, first, last) * 1e6,
             "idd_bias_ua": -mean_current(times, bias, first, last) * 1e6}
    sourced = 0.0
    for name, current in zip(REFERENCE_SOURCES, references):
        value = mean_current(times, current, first, last) * 1e6
        found[f"idd_{name.lower()}_ua"] = value
        sourced += max(value, 0.0)
    found["idd_total_ua"] = found["idd_analog_ua"] + found["idd_bias_ua"] + sourced
    return found


def split_segment(pumps, clock_rises, begin, end):
    """Stamps of a segment's pumps counted from the last clock edge before begin, and a frame of half its cycles."""
    period = clock_rises[1] - clock_rises[0]
    clocks = [time for time in clock_rises if begin - period <= time < end]
    inside = [time for time in pumps if begin <= time < end]
    return readout.stamps(inside, clocks), len(clocks) // 2


def netlist_kind(text):
    """'layout' for an extracted channel, which holds parasitic capacitors, else 'schematic', whose capacitors are
    all kit devices."""
    if not re.search(r"(?im)^\s*\.subckt\s+aru_channel\b", text):
        raise TransferError("the cell netlist holds no aru_channel")
    return "layout" if re.search(r"(?m)^\s*[cC]\S*\s+\S+\s+\S+\s+\S", text) else "schematic"


def figures(sizing, corner, found, times, signals, cdet, kind="layout"):
    """Figures of one run from the waveforms and the segments of its deck. The in-loop packet is predicted for
    the netlist kind that ran, because the schematic lacks the coupling of the pump array's top plate sheet."""
    transfer = sizing["transfer"]
    predicted = transfer["corners"][corner]
    frequency = sizing["clock_frequency"]
    target = sizing["packet"]["target"]
    clock, pump, out, vin, avdd, dvdd, bias, *references = signals
    vdd = float(np.max(clock))
    if not vdd > 0:
        raise TransferError("CK never rises")
    rises = waveforms.crossings(times, clock, vdd / 2, rising=True)
    pumps = waveforms.crossings(times, pump, vdd / 2, rising=True)
    capacitance = predicted["integration_capacitance"]

    def charge(at):
        return integrator_charge(times, out, vin, capacitance, cdet, at)

    results, packets, spans = {}, {}, {}
    for segment in found:
        begin, end = segment["start"] + segment["settle"], segment["stop"]
        if segment["pumps"]:
            inside = [time for time in pumps if begin <= time < end]
            if len(inside) < segment["pumps"]:
                raise TransferError(f"segment {segment['name']} holds {len(inside)} settled pumps, not {segment['pumps']}")
            edges = decision_edges(rises, inside)
            packets[segment["current"]] = packet_from_balance(segment["current"], edges, charge(edges))
            spans[segment["current"]] = (edges[0], edges[-1], begin, end)
        elif segment["name"] in ("zero", "leakage"):
            if any(begin <= time < end for time in pumps):
                raise TransferError(f"the {segment['name']} segment holds a pump")
            edges = [time for time in rises if begin <= time < end]
            results[segment["name"]] = drift_current(edges, charge(edges))

    inputs = transfer["currents"]
    reference = transfer["reference_current"]
    if any(current not in packets for current in inputs) or reference not in packets or len(results) != 2:
        raise TransferError("the segments do not cover the staircase and both zero-input segments")
    frames = transfer["frames"]
    figures = {
        "conv_err_pct": conversion_error(inputs, packets, reference, target, frequency, frames, results["zero"]),
        "conv_err_leak_pct": conversion_error(inputs, packets, reference, target, frequency, frames,
                                              results["leakage"], transfer["leakage"]),
        "inl_pct_fs": nonlinearity(inputs, packets, target, transfer["current_max"]),
    }

    first, last, begin, end = spans[transfer["current_max"]]
    figures.update(supply_currents(times, avdd, dvdd, bias, references, first, last))
    figures["idd_pred_dev_pct"] = waveforms.deviation(figures["idd_total_ua"] * 1e-6, predicted["analog_current"])
    packet = predicted["packet_in_loop" if kind == "layout" else "packet_in_loop_schematic"]
    figures["qeff_pred_dev_pct"] = waveforms.deviation(packets[reference], packet)
    for current in inputs:
        figures[f"qeff_{current * 1e9:g}na_fc".replace(".", "p")] = packets[current] * 1e15
    figures["offset_na"] = results["zero"] * 1e9
    figures["leakage_na"] = results["leakage"] * 1e9

    # the largest current's segment, read by both counter modes as the second of two frames
    stamps, length = split_segment(pumps, rises, begin, end)
    frame = readout.frames(stamps, length, 0, 2)[1]
    figures["segment_frame_cycles"] = length
    figures["segment_frame_pumps"] = frame.pumps
    figures["segment_continuous_na"] = readout.continuous(stamps, length, target, frequency, 0, 2)[1] * 1e9
    figures["segment_restart_na"] = readout.restart(stamps, length, target, frequency, 0, 2)[1] * 1e9
    return figures


# the command that signoff runs at each corner

def signoff_environment():
    """Corner, run folder, includes, supply and detector capacitance that signoff hands a command bench."""
    environment = os.environ
    try:
        return {"corner": environment["SIGNOFF_CORNER"], "folder": Path(environment["SIGNOFF_DIR"]),
                "includes": [environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]],
                "vdd": float(environment["SIGNOFF_VDD"]), "cdet": environment.get("SIGNOFF_CDET", "0.5p")}
    except (KeyError, ValueError) as error:
        raise TransferError(f"the sign-off environment lacks {error}") from None


def run_deck(folder, values):
    """Render and run a channel deck, each solver setting in turn until one runs through without its time step
    collapsing. Returns the number of runs and their processor seconds, or None where every run failed."""
    bench = values["bench"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for attempt, solver in enumerate(SOLVERS, 1):
        deck = netlist.environment().get_template("channel.sp.j2").render(**values, **solver)
        netlist.write(deck, folder / f"{bench}.sp")
        (folder / values["output"]).unlink(missing_ok=True)
        with open(folder / f"ngspice_{attempt}.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
        collapsed = "Timestep too small" in (folder / f"ngspice_{attempt}.log").read_text(errors="replace")
        if not status and not collapsed:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            return attempt, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        print(f"{bench}: run {attempt} ({solver['solver']}, trtol {solver['trtol']}) ended with status {status}"
              + (", its time step collapsed" if collapsed else ""), file=sys.stderr)
        if not collapsed:
            return None
    return None


def command(bench, context, figures):
    """The command that signoff runs at each corner: the corner's deck, its run and the figures it gives.

    context(sizing, run, kind) returns the deck's values, among them a record written to BENCH.json, and
    figures(sizing, run, values, times, signals, kind) the figures from the waveforms."""
    try:
        run = signoff_environment()
        sizing = sizing_module.load("build/sizing.json")
        kind = netlist_kind(Path(run["includes"][1]).read_text())
        values = context(sizing, run, kind)
    except (TransferError, sizing_module.SizingError, KeyError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 2
    folder = run["folder"]
    (folder / f"{bench}.json").write_text(json.dumps(values["record"], indent=1) + "\n")

    done = run_deck(folder, values)
    if done is None:
        return 1
    attempt, seconds = done
    try:
        times, signals = waveforms.read(folder / values["output"], len(values["vectors"]), repeats=True)
        results = figures(sizing, run, values, times, signals, kind)
    except (TransferError, waveforms.WaveformError, readout.ReadoutError, calibration.CalibrationError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"{bench}_runs = {attempt}")
    print(f"{bench}_cpu seconds={seconds:.2f}")
    return 0


def main(argv=None):
    return command("transfer",
                   lambda sizing, run, kind: context(sizing, run["corner"], run["includes"], run["vdd"], run["cdet"]),
                   lambda sizing, run, values, times, signals, kind: figures(
                       sizing, run["corner"], values["record"], times, signals, spice_number(run["cdet"]), kind))


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    text = str(text).strip().lower()
    try:
        if text and text[-1] in SCALES:
            return float(text[:-1]) * SCALES[text[-1]]
        return float(text)
    except ValueError:
        raise TransferError(f"{text!r} is not a SPICE number") from None


if __name__ == "__main__":
    sys.exit(main())
