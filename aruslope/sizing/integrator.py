"""Sizing of the OTA and the integrator from the gm/ID tables, with the loop predicted in its three states."""

import dataclasses
import math

import numpy as np

from .. import gmid, kit
from . import loop

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
STATES = ("recharge", "pump", "reset")
# the loop-gain bench sweeps this range, and the prediction uses the same points
SWEEP = (1e3, 1e9, 40)
DC_PATH = 1e9
MIM_SIDE_MAX = 75e-6


class IntegratorError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Choices:
    """Design choices of the integrator that the specification does not fix."""

    tail_current: float = 2e-6
    bias_branch_current: float = 0.5e-6
    second_stage_currents: tuple = (3e-6, 4e-6, 5e-6, 6e-6)
    pair_length: float = 0.5e-6
    pair_gm_id: float = 18.0
    load_length: float = 2e-6
    load_gm_id: float = 16.0
    source_length: float = 3e-6
    source_gm_id: float = 8.0
    bias_length: float = 5e-6
    bias_gm_id: float = 10.0
    eps_target: float = 0.0025
    eps_limit: float = 0.003
    phase_margin_design: float = 66.0
    residue_limit: float = 0.0005
    # comparator input and wiring on OUT
    output_allowance: float = 0.15e-12
    # part of the 10 uA analog row kept for the comparator
    comparator_allowance: float = 1.5e-6
    analog_limit: float = 10e-6
    gbw_steps: tuple = tuple(round(value * 1e6) for value in np.arange(14.0, 4.9, -0.5))
    zero_factors: tuple = (1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
    resistor_width: float = 0.5e-6
    resistor_segment_max: float = 40e-6
    switch_width: float = 1e-6
    switch_length: float = 0.45e-6


def density_for(table, length, vds, vsb, gm_id):
    """Current density (A/m) at which a device of this length reaches the given gm/ID."""
    return table.lookup(length, vds, vsb, gm_id=gm_id)["ids"]


def point(table, length, width, current, vds, vsb):
    """Small-signal figures of one device at its current, from its corner's table, in SI units."""
    values = table.lookup(length, vds, vsb, density=current / width)
    return {
        **{name: values[name] * width for name in ("gm", "gds", "gmb", "cgsol", "cgdol", "cjd", "cjs")},
        "intrinsic": {name: values[name] * width for name in gmid.INTRINSIC},
        # the whole gate to source capacitance, for the input load of the pair
        "cgs": (values["cgs"] + values["cgsol"]) * width,
        "vgs": values["vgs"],
        "gm_id": values["gm_id"],
        "vdss": values["vdss"],
    }


def transconductance_limit(table, length, current, vds, vsb, width_max=100e-6):
    """Largest gm a device of this length reaches at the current, over widths up to width_max."""
    peak, density = table.peak_gm_id(int(np.argmin(np.abs(table.lengths - length))), vds, vsb)
    if current / density > width_max:
        return table.lookup(length, vds, vsb, density=current / width_max)["gm_id"] * current
    return peak * current


def check_transconductance(table, length, current, wanted, vds, vsb, what):
    """Refuse a transconductance above what the table's gm/ID allows at this current."""
    limit = transconductance_limit(table, length, current, vds, vsb)
    if wanted > limit:
        raise IntegratorError(f"{what} needs gm = {wanted * 1e6:.2f} uS at {current * 1e6:.3g} uA, but the gm/ID table of "
                              f"{table.corner} allows at most {limit * 1e6:.2f} uS ({limit / current:.2f} 1/V)")


def _grid(value, step=10e-9):
    return round(round(value / step) * step, 12)


def _diode_vgs(table, length, width, current, vsb=0.0):
    """VGS of a diode-connected device, where VDS equals VGS."""
    vds = 0.7
    for _ in range(4):
        vds = table.lookup(length, max(vds, table.vds[0]), vsb, density=current / width)["vgs"]
    return vds


def mim_side(capacitance, model):
    """Side of the square cap_cmim with the given capacitance, on the 10 nm grid."""
    side = math.sqrt(capacitance / model.area_density)
    for _ in range(20):
        side = side - (model.capacitance(side, side) - capacitance) / (2 * model.area_density * side + 8 * model.perimeter_density)
    return _grid(side)


def devices(spec, choices, tables, second_stage):
    """Device sizes of the OTA and the reset switch, from the densities of the typical corner's tables."""
    nmos, pmos = tables[NMOS], tables[PMOS]
    unit_current = choices.bias_branch_current
    tail_units = round(choices.tail_current / unit_current)
    second_units = round(second_stage / unit_current)
    bias_units = spec.bias_current / unit_current
    if abs(bias_units - round(bias_units)) > 1e-6 or round(bias_units) < 1:
        raise IntegratorError(f"field references.bias_current = {spec.bias_current:g} A is not a whole multiple of the "
                              f"{unit_current * 1e6:g} uA bias branch")
    bias_units = round(bias_units)
    pair_current = tail_units * unit_current / 2

    pair_width = pair_current / density_for(pmos, choices.pair_length, 1.0, 0.0, choices.pair_gm_id)
    load_width = pair_current / density_for(nmos, choices.load_length, 0.7, 0.0, choices.load_gm_id)
    source_width = unit_current / density_for(pmos, choices.source_length, 1.0, 0.0, choices.source_gm_id)
    bias_width = unit_current / density_for(nmos, choices.bias_length, 1.0, 0.0, choices.bias_gm_id)

    def device(model, width, length, m, role):
        return {"model": model, "w": _grid(width), "l": _grid(length), "m": m, "role": role}

    # the pair and the load are two units a side, so each side can sit in common centroid
    pair_unit, load_unit = pair_width / 2, load_width / 2
    # the second stage takes units of the load, so that it runs at the load's current density
    second_load_units = round(2 * second_units * unit_current / pair_current)
    return {
        "MB0": device(NMOS, bias_width, choices.bias_length, bias_units, "bias.reference"),
        "MB1": device(NMOS, bias_width, choices.bias_length, 1, "bias.mirror"),
        "MB2": device(PMOS, source_width, choices.source_length, 1, "bias.diode"),
        "M5": device(PMOS, source_width, choices.source_length, tail_units, "tail"),
        "M1": device(PMOS, pair_unit, choices.pair_length, 2, "match.pair.a"),
        "M2": device(PMOS, pair_unit, choices.pair_length, 2, "match.pair.b"),
        "M3": device(NMOS, load_unit, choices.load_length, 2, "match.load.a"),
        "M4": device(NMOS, load_unit, choices.load_length, 2, "match.load.b"),
        "M6": device(NMOS, load_unit, choices.load_length, second_load_units, "second.gain"),
        "M7": device(PMOS, source_width, choices.source_length, second_units, "second.source"),
        "MRST": device(NMOS, choices.switch_width, choices.switch_length, 1, "switch.reset"),
    }


def currents(parts, unit_current):
    return {
        "bias": unit_current * parts["MB1"]["m"],
        "tail": unit_current * parts["M5"]["m"],
        "second": unit_current * parts["M7"]["m"],
    }


class Operating:
    """DC operating point of the OTA at one corner, with every device's small-signal figures.

    The mirrors are solved with their drains where they sit, so each current carries its channel-length
    modulation: MB1 runs at the gate voltage of the IBIAS diode with its drain at VBP, and M5 and M7 at the
    gate voltage of the MB2 diode with their drains at TAIL and OUT.
    """

    def __init__(self, parts, flows, corner, tables, reference, output):
        nmos, pmos = tables[NMOS], tables[PMOS]
        vdd = corner.vdd

        def dims(name):
            part = parts[name]
            return part["l"], part["w"] * part["m"]

        def mirrored(table, name, vgs, vds):
            length, width = dims(name)
            return table.at_bias(length, vgs, max(vds, table.vds[0]), 0.0)["ids"] * width

        reference_current = flows["bias"] * parts["MB0"]["m"] / parts["MB1"]["m"]
        self.ibias = _diode_vgs(nmos, *dims("MB0"), reference_current)
        bias = flows["bias"]
        for _ in range(4):
            self.vbp = vdd - _diode_vgs(pmos, *dims("MB2"), bias)
            bias = mirrored(nmos, "MB1", self.ibias, self.vbp)
        source = vdd - self.vbp

        tail = reference + 0.8
        for _ in range(4):
            tail_current = mirrored(pmos, "M5", source, vdd - tail)
            half = tail_current / 2
            self.d1 = _diode_vgs(nmos, *dims("M3"), half)
            length, width = dims("M1")
            tail = reference + pmos.lookup(length, max(tail - self.d1, pmos.vds[0]), 0.0, density=half / width)["vgs"]
        self.tail = tail
        second = mirrored(pmos, "M7", source, vdd - output)
        self.output = output
        self.reference = reference
        self.currents = {"bias": bias, "tail": tail_current, "second": second}

        biases = {
            "MB0": (nmos, self.ibias, 0.0, reference_current),
            "MB1": (nmos, self.vbp, 0.0, bias),
            "MB2": (pmos, source, 0.0, bias),
            "M5": (pmos, vdd - self.tail, 0.0, tail_current),
            "M1": (pmos, self.tail - self.d1, 0.0, half),
            "M2": (pmos, self.tail - self.d1, 0.0, half),
            "M3": (nmos, self.d1, 0.0, half),
            "M4": (nmos, self.d1, 0.0, half),
            "M6": (nmos, output, 0.0, second),
            "M7": (pmos, vdd - output, 0.0, second),
        }
        self.points = {}
        for name, (table, vds, vsb, current) in biases.items():
            part = parts[name]
            self.points[name] = point(table, part["l"], part["w"] * part["m"], current, max(vds, table.vds[0]), vsb)

        # the reset switch, on between OUT and SUM, and off with both sides at the reference
        switch = parts["MRST"]
        values = nmos.at_bias(switch["l"], vdd - reference, nmos.vds[0], reference)
        self.switch_on = values["ids"] / nmos.vds[0] * switch["w"]
        off = nmos.at_bias(switch["l"], 0.0, nmos.vds[0], reference)
        self.switch_cap = (off["cgdol"] + off["cjd"]) * switch["w"]
        self.supply = bias + tail_current + second


def network(design, operating, state, detector, plate):
    """Small-signal network of the integrator in one loop state, loaded as the loop-gain bench loads it.

    plate holds the plate-B capacitance and time constant of the pump state, and the capacitance that the open
    pump switch leaves on IN in the other states.
    """
    if state not in STATES:
        raise IntegratorError(f"unknown loop state {state!r}")
    net = loop.Network()
    points = operating.points
    ground = loop.GROUND
    net.mos("IBIAS", "IBIAS", ground, ground, points["MB0"])
    net.mos("VBP", "IBIAS", ground, ground, points["MB1"])
    net.mos("VBP", "VBP", ground, ground, points["MB2"])
    net.mos("TAIL", "VBP", ground, ground, points["M5"])
    net.mos("D1", "INM", "TAIL", "TAIL", points["M1"])
    net.mos("D2", ground, "TAIL", "TAIL", points["M2"])
    net.mos("D1", "D1", ground, ground, points["M3"])
    net.mos("D2", "D1", ground, ground, points["M4"])
    net.mos("OUT", "D2", ground, ground, points["M6"])
    net.mos("OUT", "VBP", ground, ground, points["M7"])

    compensation = design["compensation"]
    net.conductance("D2", "NZ", 1 / compensation["resistance"])
    net.capacitance("D2", ground, compensation["resistor_cap"] / 2)
    net.capacitance("NZ", ground, compensation["resistor_cap"] / 2)
    net.capacitance("NZ", "OUT", compensation["capacitance"])

    net.capacitance("OUT", "SUM", design["cint"]["capacitance"])
    net.conductance("OUT", "SUM", 1 / DC_PATH)
    net.capacitance("OUT", ground, design["output_allowance"] + operating.switch_cap)
    net.capacitance("SUM", ground, detector + operating.switch_cap)
    if state == "pump":
        capacitance, tau = plate["capacitance"], plate["tau"]
        net.admittance("SUM", ground, lambda s: s * capacitance / (1 + s * tau))
    else:
        net.capacitance("SUM", ground, plate["off"])
    if state == "reset":
        net.conductance("OUT", "SUM", operating.switch_on)
    return net


def frequencies(points_per_decade=SWEEP[2]):
    low, high, _ = SWEEP
    count = round(math.log10(high / low) * points_per_decade) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def analyse(design, operating, state, detector, plate, points_per_decade=SWEEP[2]):
    sweep = frequencies(points_per_decade)
    gain = network(design, operating, state, detector, plate).loop_gain(sweep, "SUM", "INM")
    crossover, margin = loop.margins(sweep, gain)
    return {"crossover": crossover, "phase_margin": margin}


def plate_loads(packet, corner_name, tables):
    """What the pump puts on IN at one corner: plate B behind its switch in the pump state, the open switch else."""
    unit = packet["corners"][corner_name]["unit_capacitance"]
    capacitance = (packet["pump_units"] + sum(packet["trim_units"])) * unit
    switch = packet["switches"]["plate_b"]
    off = tables[NMOS].at_bias(switch["l"], 0.0, tables[NMOS].vds[0], packet["references"]["VINTREF"])
    return {"capacitance": capacitance, "tau": packet["settle"]["corners"][corner_name]["pump_tau"],
            "off": (off["cgdol"] + off["cjd"]) * switch["w"]}


def compensation(capacitance, resistance, corner, choices, model):
    """The Miller capacitor and the rppd nulling resistor, drawn, with the resistance at the corner's res and temperature."""
    side = mim_side(capacitance, kit.mim("typ"))
    rppd = kit.rppd("typ")
    squares = (resistance - 2 * rppd.contact / choices.resistor_width) / rppd.sheet
    length = squares * (choices.resistor_width + 0.006e-6 + rppd.width_offset)
    bends = max(0, math.ceil(length / choices.resistor_segment_max) - 1)
    segment = _grid((length - (2 / rppd.kappa * (choices.resistor_width + 0.006e-6) + rppd.head) * bends) / (bends + 1))
    drawn = {"side": side, "resistor_w": choices.resistor_width, "resistor_l": segment, "resistor_b": bends}
    at_corner = kit.rppd(corner.res)
    effective = choices.resistor_width + 0.006e-6
    area = ((bends + 1) * segment + (2 / at_corner.kappa * effective + at_corner.head) * bends) * choices.resistor_width
    return drawn, {
        "capacitance": model.capacitance(side, side),
        "resistance": at_corner.resistance(choices.resistor_width, segment, bends, corner.temp),
        # rppd's own area and perimeter capacitance to the substrate, from the kit's model
        "resistor_cap": 90e-18 * area * 1e12 + 25e-18 * 2 * ((bends + 1) * segment) * 1e6,
    }


def _tables(corners, folder):
    try:
        return gmid.corner_tables(corners, folder)
    except gmid.TableError as error:
        raise IntegratorError(f"integrator: {error}") from None


def _typical_name(corners):
    for corner in corners:
        if corner.process == "tt":
            return corner.name
    raise IntegratorError("the corners hold no typical one")


def eps(plate_capacitance, compensation_capacitance, current, integration_capacitance, gm1, target):
    """Packet error from the ramp deviation at IN, C_B C_c I / (C_int gm1 Q_t)."""
    return plate_capacitance * compensation_capacitance * current / (integration_capacitance * gm1 * target)


class Stage:
    """The OTA at one second-stage current: devices, currents and operating points at every corner."""

    def __init__(self, spec, packet, corners, tables, choices, second_stage):
        self.spec, self.packet, self.corners, self.choices = spec, packet, corners, choices
        self.typical = _typical_name(corners)
        self.parts = devices(spec, choices, tables[self.typical], second_stage)
        self.flows = currents(self.parts, choices.bias_branch_current)
        reference = packet["references"]["VINTREF"]
        self.operating = {corner.name: Operating(self.parts, self.flows, corner, tables[corner.name], reference, reference)
                          for corner in corners}
        self.plates = {corner.name: plate_loads(packet, corner.name, tables[corner.name]) for corner in corners}
        self.slowest_gm1 = min(one.points["M1"]["gm"] for one in self.operating.values())
        self.plate_worst = max(plate["capacitance"] for plate in self.plates.values())


class Candidate:
    """One trial of the loop: a stage, the bandwidth at the slowest corner and the nulling resistor."""

    def __init__(self, stage, gbw, zero_factor):
        self.stage, self.gbw, self.zero_factor = stage, gbw, zero_factor
        spec, packet, choices = stage.spec, stage.packet, stage.choices
        capacitance = stage.slowest_gm1 / (2 * math.pi * gbw)
        integration = stage.plate_worst * spec.current_max / (packet["target"] * 2 * math.pi * gbw * choices.eps_target)
        resistance = zero_factor / stage.operating[stage.typical].points["M6"]["gm"]
        # the kit allows at most 5625 um2 of MIM in one device (MIM.g), so a large C_int is split into equal squares
        count = math.ceil(integration / kit.mim("typ").capacitance(MIM_SIDE_MAX, MIM_SIDE_MAX))
        side = mim_side(integration / count, kit.mim("typ"))
        self.drawn = {"cint": {"side": side, "m": count}}
        self.designs = {}
        for corner in stage.corners:
            drawn, values = compensation(capacitance, resistance, corner, choices, kit.mim(corner.cap))
            self.drawn["compensation"] = drawn
            self.designs[corner.name] = {
                "compensation": values,
                "cint": {"capacitance": count * kit.mim(corner.cap).capacitance(side, side)},
                "output_allowance": choices.output_allowance,
            }

    def cases(self):
        spec = self.stage.spec
        for corner in self.stage.corners:
            for detector in (spec.detector_min, spec.detector_max):
                for state in STATES:
                    yield corner, detector, state

    def analyse(self, points_per_decade=SWEEP[2], cases=None):
        results = []
        for corner, detector, state in cases or self.cases():
            try:
                found = analyse(self.designs[corner.name], self.stage.operating[corner.name], state, detector,
                                self.stage.plates[corner.name], points_per_decade)
            except loop.LoopError as error:
                found = {"crossover": math.nan, "phase_margin": -math.inf, "error": str(error)}
            results.append({"corner": corner.name, "detector": detector, "state": state, **found})
        return results


def worst_margin(results):
    return min(result["phase_margin"] for result in results)


def size(spec, packet, corners, folder, choices=Choices()):
    """The smallest second-stage current, then the widest bandwidth, whose loop holds the design margin everywhere.

    Each trial is screened on the cases that were worst so far before the whole set of corners, detector
    capacitances and states is analysed.
    """
    tables = _tables(corners, folder)
    hardest = []
    for second_stage in choices.second_stage_currents:
        supply = choices.bias_branch_current + choices.tail_current + second_stage
        if supply + choices.comparator_allowance > choices.analog_limit:
            break
        stage = Stage(spec, packet, corners, tables, choices, second_stage)
        for gbw in choices.gbw_steps:
            best = None
            for zero_factor in choices.zero_factors:
                candidate = Candidate(stage, gbw, zero_factor)
                if hardest and worst_margin(candidate.analyse(20, hardest)) < choices.phase_margin_design:
                    continue
                results = candidate.analyse(points_per_decade=20)
                margin = worst_margin(results)
                worst = min(results, key=lambda result: result["phase_margin"])
                case = next(case for case in candidate.cases() if (case[0].name, case[1], case[2]) == (worst["corner"], worst["detector"], worst["state"]))
                if case not in hardest:
                    hardest.append(case)
                if best is None or margin > best[0]:
                    best = (margin, candidate)
            if best is not None and best[0] >= choices.phase_margin_design:
                return best[1], tables
    raise IntegratorError(
        f"no second-stage current up to {choices.second_stage_currents[-1] * 1e6:g} uA holds {choices.phase_margin_design:g} "
        f"degrees with fields detector.capacitance_max = {spec.detector_max:g} F and signal.current_max = "
        f"{spec.current_max:g} A inside the analog current row")


def slew_parts(candidate, corner_name):
    """What sets the follower slew of the reset state: both stage currents, C_c, and OUT's load besides the detector."""
    stage = candidate.stage
    design = candidate.designs[corner_name]
    operating = stage.operating[corner_name]
    return {"tail": stage.flows["tail"], "second": stage.flows["second"],
            "compensation_capacitance": design["compensation"]["capacitance"],
            "output_load": design["output_allowance"] + operating.switch_cap + operating.points["M1"]["cgs"]}


def follower_slew(parts, detector):
    """Follower slew on a rising step, the lower of the first stage into C_c and M7 into OUT with the detector on it."""
    compensation = parts["compensation_capacitance"]
    return min(parts["tail"] / compensation, parts["second"] / (parts["output_load"] + detector + compensation))


def slew_rate(candidate, corner_name):
    return follower_slew(slew_parts(candidate, corner_name), candidate.stage.spec.detector_max)


def residue(candidate, corner_name, results):
    """Part of the previous packet's input step still there when the next pump starts at full rate, in packet charge."""
    stage = candidate.stage
    spec, packet = stage.spec, stage.packet
    plate = stage.plates[corner_name]["capacitance"]
    integration = candidate.designs[corner_name]["cint"]["capacitance"]
    worst = 0.0
    for result in results:
        if result["corner"] != corner_name or result["state"] != "pump":
            continue
        step = packet["target"] / (integration + result["detector"] + plate)
        left = step * math.exp(-2 / spec.clock_frequency * 2 * math.pi * result["crossover"])
        worst = max(worst, plate * left / packet["target"])
    return worst


def area(candidate):
    """Drawn area of the OTA and the integrator: device tiles, capacitors and the resistor, with routing and rings."""
    parts = candidate.stage.parts
    tiles = sum((part["w"] * 1e6 + 2.0) * (part["l"] * 1e6 + 2.6) * part["m"] for part in parts.values())
    drawn = candidate.drawn
    compensation_side = drawn["compensation"]["side"] * 1e6
    resistor = drawn["compensation"]
    resistor_area = ((resistor["resistor_b"] + 1) * (resistor["resistor_l"] * 1e6 + 1.0)) * (resistor["resistor_w"] * 1e6 + 1.0)
    cint_side = drawn["cint"]["side"] * 1e6
    ota = (tiles + (compensation_side + 2.0) ** 2 + resistor_area) * ROUTING_FACTOR
    return {"ota_um2": ota, "integrator_um2": ota + drawn["cint"]["m"] * (cint_side + 2.0) ** 2}


ROUTING_FACTOR = 1.6


def report(candidate, results):
    """The integrator section of build/sizing.json: sizes, currents and every prediction per corner."""
    stage = candidate.stage
    spec, packet, choices = stage.spec, stage.packet, stage.choices
    corners = {}
    for corner in stage.corners:
        name = corner.name
        operating = stage.operating[name]
        design = candidate.designs[name]
        gm1 = operating.points["M1"]["gm"]
        plate = stage.plates[name]["capacitance"]
        corners[name] = {
            "supply": operating.supply,
            "gm1": gm1,
            "gm2": operating.points["M6"]["gm"],
            "compensation_capacitance": design["compensation"]["capacitance"],
            "nulling_resistance": design["compensation"]["resistance"],
            "integration_capacitance": design["cint"]["capacitance"],
            "gbw": gm1 / (2 * math.pi * design["compensation"]["capacitance"]),
            "eps": eps(plate, design["compensation"]["capacitance"], spec.current_max,
                       design["cint"]["capacitance"], gm1, packet["target"]),
            "residue": residue(candidate, name, results),
            "slew_rate": slew_rate(candidate, name),
            "slew": slew_parts(candidate, name),
            "nodes": {"D1": operating.d1, "TAIL": operating.tail, "VBP": operating.vbp, "OUT": operating.output},
            "loop": [{key: result[key] for key in ("detector", "state", "crossover", "phase_margin")}
                     for result in results if result["corner"] == name],
        }
    return {
        "devices": stage.parts,
        "currents": stage.flows,
        "compensation": candidate.drawn["compensation"],
        "cint": candidate.drawn["cint"],
        "gbw_slowest": candidate.gbw,
        "zero_factor": candidate.zero_factor,
        "output_allowance": choices.output_allowance,
        "dc_path": DC_PATH,
        "phase_margin_design": choices.phase_margin_design,
        "area": area(candidate),
        "corners": corners,
    }


def run(spec, packet, corners, folder, choices=Choices()):
    """Size the integrator and check the budgets that the specification's rows set on it."""
    candidate, tables = size(spec, packet, corners, folder, choices)
    results = candidate.analyse()
    result = report(candidate, results)
    stage = candidate.stage
    pair = stage.parts["M1"]
    for corner in corners:
        values = result["corners"][corner.name]
        operating = stage.operating[corner.name]
        # the ramp error budget needs this gm1 at the corner; the pair must reach it at its current
        needed = values["gm1"] * values["eps"] / choices.eps_limit
        check_transconductance(tables[corner.name][PMOS], pair["l"], stage.flows["tail"] / 2, needed,
                               max(operating.tail - operating.d1, 0.05), 0.0, "the input pair")
        if values["eps"] > choices.eps_limit:
            raise IntegratorError(f"the ramp error at {corner.name} is {100 * values['eps']:.3f} %, above {100 * choices.eps_limit:g} %")
        if values["residue"] > choices.residue_limit:
            raise IntegratorError(f"the rate-dependent residue at {corner.name} is {100 * values['residue']:.4f} % of the packet")
    return result
