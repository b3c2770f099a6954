"""Comparator sizing: the input pair from the kit's mismatch figures, and per corner the decision time,
the kickback onto OUT and the mean AVDD current, all from the gm/ID tables.

aru_comp is a StrongARM latch. While CK is low the pair drains P, Q and the latch outputs X, Y are
precharged to AVDD. When CK rises the tail pulls the pair's sources down, P and Q fall at rates set by
the two inputs, the cross-coupled NMOS turn on once P and Q are a threshold below AVDD, and the latch
regenerates. X and Y are buffered into a NOR set-reset latch that holds COMP through the next precharge.
"""

import dataclasses
import math

import numpy as np

from .. import gmid, kit
from . import timing
from .timing import NMOS, PMOS, Stage

# every one of the Monte Carlo samples must stay inside the offset limit; with the predicted sigma at this
# fraction of the limit, the chance that one of 30 samples does not is below 1e-4
SIGMA_FRACTION = 1 / 5
OVERDRIVE = 1e-3

# charges per cycle of the buffers and the output latch, which run from DVDD
DIGITAL_PARTS = ("buffer", "buffer_through", "output_latch")


class ComparatorError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Choices:
    """Design choices of the comparator that the specification does not fix."""

    threshold_margin: float = 0.1
    pair_length: float = 0.5e-6
    pair_units: int = 2
    pair_width_min: float = 0.5e-6
    pair_width_max: float = 10e-6
    pair_width_step: float = 0.1e-6
    tail_ratio: float = 2.0
    nmos: tuple = (0.5e-6, 0.45e-6)
    pmos: tuple = (0.5e-6, 0.4e-6)
    latch_pmos: tuple = (1.0e-6, 0.4e-6)
    # clock edge of the comparator bench, 0 to 100 %
    clock_edge: float = 0.5e-9
    # Wiring on each inner node, and from the INP gate line to the pair's drains, which adds to the
    # kickback. The first extraction of aru_comp gave 4.9 to 8.6 fF on the inner nodes and 0.55 fF from
    # INP to P and Q together.
    wiring: float = 5e-15
    input_coupling: float = 0.55e-15
    # time the flip-flop of the pump logic needs before the falling edge that samples COMP
    setup: float = 2e-9


def _grid(value, step=10e-9):
    return round(round(value / step) * step, 12)


def devices(choices, pair_width):
    """Device sizes of aru_comp; the pair is pair_units units a side so that it can sit in common centroid."""
    width_n, length_n = choices.nmos
    width_p, length_p = choices.pmos
    latch_w, latch_l = choices.latch_pmos
    units = choices.pair_units

    def device(model, width, length, m, role):
        return {"model": model, "w": _grid(width), "l": _grid(length), "m": m, "role": role}

    return {
        "M0": device(NMOS, choices.tail_ratio * pair_width, length_n, units, "tail"),
        "M1": device(NMOS, pair_width, choices.pair_length, units, "match.pair.a"),
        "M2": device(NMOS, pair_width, choices.pair_length, units, "match.pair.b"),
        "M3": device(NMOS, width_n, length_n, 1, "latch.nmos"),
        "M4": device(NMOS, width_n, length_n, 1, "latch.nmos"),
        "M5": device(PMOS, width_p, length_p, 1, "latch.pmos"),
        "M6": device(PMOS, width_p, length_p, 1, "latch.pmos"),
        "M7": device(PMOS, width_p, length_p, 1, "precharge"),
        "M8": device(PMOS, width_p, length_p, 1, "precharge"),
        "M9": device(PMOS, width_p, length_p, 1, "precharge"),
        "M10": device(PMOS, width_p, length_p, 1, "precharge"),
        "M11": device(PMOS, width_p, length_p, 1, "buffer"),
        "M12": device(NMOS, width_n, length_n, 1, "buffer"),
        "M13": device(PMOS, width_p, length_p, 1, "buffer"),
        "M14": device(NMOS, width_n, length_n, 1, "buffer"),
        "M15": device(PMOS, latch_w, latch_l, 1, "output"),
        "M16": device(PMOS, latch_w, latch_l, 1, "output"),
        "M17": device(NMOS, width_n, length_n, 1, "output"),
        "M18": device(NMOS, width_n, length_n, 1, "output"),
        "M19": device(PMOS, latch_w, latch_l, 1, "output"),
        "M20": device(PMOS, latch_w, latch_l, 1, "output"),
        "M21": device(NMOS, width_n, length_n, 1, "output"),
        "M22": device(NMOS, width_n, length_n, 1, "output"),
    }


def pair_offset_sigma(pair, mismatch, gm_id, latch=None, latch_gain=None, latch_mismatch=None):
    """Input-referred offset sigma of the pair, with the latch NMOS referred through the pair's gain.

    Each side adds its threshold spread and, through ID / gm, its spread of current factor, width and
    length. The kit draws the width and length once per instance, so they do not shrink with m.
    """
    area = pair["w"] * pair["l"] * pair["m"] * 1e12
    current_spread = (mismatch.factor**2 / area + (mismatch.width / pair["w"])**2 + (mismatch.length / pair["l"])**2)
    side = mismatch.vth**2 / area + current_spread / gm_id**2
    total = 2 * side
    if latch is not None:
        latch_area = latch["w"] * latch["l"] * latch["m"] * 1e12
        total += 2 * latch_mismatch.vth**2 / latch_area / latch_gain**2
    return math.sqrt(total)


def ota_offset_sigma(integrator, tables):
    """Input-referred offset sigma of the OTA: its PMOS pair and its NMOS mirror through gm3 / gm1."""
    parts = integrator["devices"]
    pmos, nmos = kit.mos_mismatch(PMOS), kit.mos_mismatch(NMOS)
    pair, load = parts["M1"], parts["M3"]
    half = integrator["currents"]["tail"] / 2
    pair_gm_id = tables[PMOS].lookup(pair["l"], 1.0, 0.0, density=half / (pair["w"] * pair["m"]))["gm_id"]
    load_gm_id = tables[NMOS].lookup(load["l"], 0.7, 0.0, density=half / (load["w"] * load["m"]))["gm_id"]
    pair_sigma = pair_offset_sigma(pair, pmos, pair_gm_id)
    load_sigma = pair_offset_sigma(load, nmos, load_gm_id) * load_gm_id / pair_gm_id
    return math.hypot(pair_sigma, load_sigma)


def reset_pedestal(integrator, corner, table, reference):
    """Step on OUT when the reset switch opens: half its channel charge onto C_int."""
    switch = integrator["devices"]["MRST"]
    point = timing.bias(table, switch["l"], corner.vdd - reference, table.vds[0], reference)
    charge = point["cgg"] * switch["w"] * switch["m"] * max(corner.vdd - reference - point["vth"], 0.0)
    return 0.5 * charge / integrator["corners"][corner.name]["integration_capacitance"]


def offset_budget(integrator, references, tables, corners, choices):
    """The offset limit of the comparator: the threshold margin less the reset step and 3 sigma of the OTA."""
    typical = kit.typical(corners)
    reference = references["VINTREF"]
    pedestal = max(reset_pedestal(integrator, corner, tables[corner.name][NMOS], reference) for corner in corners)
    ota = ota_offset_sigma(integrator, tables[typical.name])
    limit = choices.threshold_margin - pedestal - 3 * ota
    if limit <= 0:
        raise ComparatorError(f"the {choices.threshold_margin * 1e3:g} mV threshold margin leaves no room for the comparator "
                              f"after the {pedestal * 1e3:.2f} mV reset step and 3 sigma ({3 * ota * 1e3:.2f} mV) of OTA offset")
    return {"margin": choices.threshold_margin, "reset_pedestal": pedestal, "ota_sigma": ota, "limit": limit}


class Corner:
    """The comparator at one corner: node capacitances and the phases of a decision."""

    def __init__(self, parts, tables, vdd, common, load, choices):
        self.parts, self.tables, self.vdd, self.common, self.load, self.choices = parts, tables, vdd, common, load, choices

        def gate(name):
            part = parts[name]
            return part["m"] * timing.gate_capacitance(tables[part["model"]], part["l"], part["w"], vdd)

        def junction(name, terminal="cjd"):
            part = parts[name]
            return part["m"] * timing.junction_capacitance(tables[part["model"]], part["l"], part["w"], vdd, terminal)

        def overlap(name, which):
            part = parts[name]
            return part["m"] * part["w"] * timing.bias(tables[part["model"]], part["l"], vdd / 2, vdd / 2)[which]

        # P: pair drain, latch NMOS source, precharge drain; X: latch output with the other side's gates and a buffer
        self.c_p = junction("M1") + junction("M3", "cjs") + junction("M9") + overlap("M1", "cgdol") + overlap("M3", "cgsol") + overlap("M9", "cgdol") + choices.wiring
        self.c_x = (junction("M3") + junction("M5") + junction("M7") + gate("M4") + gate("M6") + gate("M11") + gate("M12")
                    + overlap("M7", "cgdol") + choices.wiring)
        self.c_s = junction("M0") + 2 * junction("M1", "cjs") + overlap("M0", "cgdol") + choices.wiring
        self.c_buffer = junction("M11") + junction("M12") + gate("M15") + gate("M17") + choices.wiring
        self.c_output = junction("M16") + junction("M17") + junction("M18") + gate("M20") + gate("M22") + load + choices.wiring
        self.c_outputb = junction("M20") + junction("M21") + junction("M22") + gate("M16") + gate("M18") + choices.wiring
        self.c_inner = junction("M15") + junction("M16", "cjs")

    def _pair_current(self, drop):
        """Current of one pair side with its drain a drop below AVDD, with the tail in triode below it."""
        pair, tail = self.parts["M1"], self.parts["M0"]
        nmos = self.tables[NMOS]
        low, high = 0.0, self.common
        for _ in range(40):
            source = 0.5 * (low + high)
            side = timing.current(nmos, pair["l"], pair["w"] * pair["m"], self.common - source, self.vdd - drop - source, source)
            through = timing.current(nmos, tail["l"], tail["w"] * tail["m"], self.vdd, source)
            low, high = (source, high) if through < 2 * side else (low, source)
        return side, source

    def _balance(self, source, nmos_part, pmos_part, tied=True):
        """Level where an NMOS (source at source) and a PMOS from AVDD carry equal current, with the current
        and both transconductances there. With tied, each gate sits at the drains, as in a balanced latch;
        otherwise the drains sit at half supply, as in an inverter at its threshold."""
        nmos, pmos = self.tables[NMOS], self.tables[PMOS]
        vdd = self.vdd
        low, high = source + 0.02, vdd - 0.02
        for _ in range(40):
            level = 0.5 * (low + high)
            drain = level if tied else vdd / 2
            n_point = timing.bias(nmos, nmos_part["l"], level - source, drain - source, source)
            p_point = timing.bias(pmos, pmos_part["l"], vdd - level, vdd - drain, 0.0)
            n_current = n_point["ids"] * nmos_part["w"] * nmos_part["m"]
            p_current = p_point["ids"] * pmos_part["w"] * pmos_part["m"]
            low, high = (low, level) if n_current > p_current else (level, high)
        return level, n_current, n_point["gm"] * nmos_part["w"] * nmos_part["m"], p_point["gm"] * pmos_part["w"] * pmos_part["m"]

    def decision(self):
        """Time from the CK edge at half supply to COMP at half supply for a 1 mV input, and its parts.

        The pair first pulls P, Q, X and Y down together until X and Y reach the level where the latch's
        NMOS and PMOS balance, while the tail current ramps up with the CK edge. The charge difference that
        the input moved by then is the latch's starting difference, which grows with C_X / (gm_n + gm_p)
        until X passes the buffer's threshold.
        """
        nmos = self.tables[NMOS]
        vdd, parts = self.vdd, self.parts
        tail, pair, latch_n = parts["M0"], parts["M1"], parts["M3"]

        # P and Q fall a latch NMOS threshold, with its source at P, before X and Y move
        drop = 1.0
        for _ in range(8):
            drop = timing.bias(nmos, latch_n["l"], drop, vdd - drop, vdd - drop)["vth"]

        # the pair's current with its drain halfway down, and where P ends, at the pair's saturation edge
        current, source = self._pair_current(vdd / 2)
        pair_point = timing.bias(nmos, pair["l"], self.common - source, vdd / 2 - source, source)
        bottom = source + pair_point["vdss"]
        balance, latch_current, gm_n, gm_p = self._balance(bottom, latch_n, parts["M5"])
        common_charge = self.c_p * (vdd - bottom) + self.c_x * (vdd - balance)

        # tail current ramps from its threshold to full drive over the rest of the edge
        edge = self.choices.clock_edge
        threshold = timing.bias(nmos, tail["l"], vdd / 2, 0.1)["vth"] / vdd * edge
        ramp_charge = current * (edge - threshold) / 2
        if common_charge <= ramp_charge:
            reached = threshold + math.sqrt(2 * common_charge * (edge - threshold) / current)
        else:
            reached = edge + (common_charge - ramp_charge) / current
        common = reached - edge / 2

        # starting difference and regeneration to the buffer's threshold
        gm_pair = pair_point["gm"] * pair["w"] * pair["m"]
        initial = gm_pair * OVERDRIVE * (common_charge / current) / (self.c_x + self.c_p)
        trip, _, _, _ = self._balance(0.0, parts["M12"], parts["M11"], tied=False)
        needed = max(2 * (balance - trip), 0.1)
        regeneration = self.c_x / (gm_n + gm_p) * math.log(max(needed / initial, 1.0))

        width_n, length_n = self.choices.nmos
        width_p, length_p = self.choices.pmos
        latch_w, latch_l = self.choices.latch_pmos
        buffer = Stage("buffer", PMOS, length_p, width_p, self.c_buffer).delay(self.tables, vdd)
        # COMP rises through COMPB falling first; it falls directly when YB rises
        other = Stage("latch_other", NMOS, length_n, width_n, self.c_outputb).delay(self.tables, vdd)
        rise = Stage("latch_rise", PMOS, latch_l, latch_w, self.c_output, 2).delay(self.tables, vdd)
        fall = Stage("latch_fall", NMOS, length_n, width_n, self.c_output).delay(self.tables, vdd)
        core = common + regeneration + buffer
        return {
            "rise": core + other + rise,
            "fall": core + fall,
            "worst": core + max(other + rise, fall),
            "parts": {"common_fall": common, "regeneration": regeneration, "buffer": buffer,
                      "output_rise": other + rise, "output_fall": fall},
            "pair_current": current,
            "balance": balance,
            "latch_current": latch_current,
            "bottom": bottom,
            "drop": drop,
            "initial_difference": initial,
        }

    def precharged_source(self, period):
        """The pair's common source after the precharge half period, charged through the pair from its value in the decision."""
        nmos = self.tables[NMOS]
        pair = self.parts["M1"]
        _, start = self._pair_current(self.vdd / 2)
        levels = np.linspace(start, self.common, 400)
        currents = np.array([2 * timing.current(nmos, pair["l"], pair["w"] * pair["m"], self.common - level,
                                                self.vdd - level, level) for level in levels])
        times = np.concatenate([[0.0], np.cumsum(self.c_s * np.diff(levels) / np.maximum(currents[:-1], 1e-30))])
        return float(np.interp(period / 2, times, levels)), start

    def kickback(self, precharged):
        """Charge that INP delivers into the pair's gate from the precharged state to the decided state.

        precharged is (source level after the precharge, source level in the decision)."""
        nmos = self.tables[NMOS]
        pair = self.parts["M1"]
        width = pair["w"] * pair["m"]
        high, low = precharged
        charge = 0.0

        # the source falls with the drain still at AVDD
        levels = np.linspace(high, low, 60)
        for first, second in zip(levels[:-1], levels[1:]):
            middle = 0.5 * (first + second)
            point = timing.bias(nmos, pair["l"], self.common - middle, self.vdd - middle, middle)
            charge += (point["cgs"] + point["cgsol"]) * width * (first - second)

        # then the drain falls with the source down
        levels = np.linspace(self.vdd, low, 120)
        for first, second in zip(levels[:-1], levels[1:]):
            middle = 0.5 * (first + second)
            point = timing.bias(nmos, pair["l"], self.common - low, middle - low, low)
            charge += (point["cgd"] + point["cgdol"]) * width * (first - second)
        return charge + self.choices.input_coupling * (self.vdd - low)

    def supply_charge(self, decision, precharged):
        """Charge drawn from both supplies per cycle when the decision changes every cycle, and its parts;
        DIGITAL_PARTS come from DVDD.

        Both pair drains and the winning latch output swing over the whole supply and the losing output
        dips to the latch's balance level. Besides these, the latch PMOS and the buffers conduct through
        while the latch regenerates, and the output latch's two outputs rise in turn. decision is what
        decision() gives, and precharged what precharged_source() gives.
        """
        high, _ = precharged
        regeneration = decision["parts"]["regeneration"]
        vdd, balance, latch_current = self.vdd, decision["balance"], decision["latch_current"]

        # the latch PMOS conduct from a threshold below AVDD, through the balance, to the decision
        pmos_vth = timing.bias(self.tables[PMOS], self.parts["M5"]["l"], vdd / 2, vdd / 2)["vth"]
        approach = self.c_x * max(vdd - pmos_vth - balance, 0.0) / decision["pair_current"]

        # both buffers sit with their inputs near the balance level while the latch regenerates
        buffer_n, buffer_p = self.parts["M12"], self.parts["M11"]
        through = min(timing.current(self.tables[NMOS], buffer_n["l"], buffer_n["w"] * buffer_n["m"], balance, vdd / 2),
                      timing.current(self.tables[PMOS], buffer_p["l"], buffer_p["w"] * buffer_p["m"], vdd - balance, vdd / 2))
        parts = {
            "pair_drains": 2 * self.c_p * vdd,
            "latch_output": self.c_x * vdd,
            "latch_dip": self.c_x * (vdd - balance),
            "common_source": self.c_s * high,
            "latch_through": 2 * latch_current * (regeneration + approach / 2),
            "buffer": self.c_buffer * vdd,
            "buffer_through": 2 * through * regeneration,
            "output_latch": (0.5 * (self.c_output + self.c_outputb) + self.c_inner) * vdd,
        }
        return sum(parts.values()), parts


def size(spec, integrator, references, corners, tables_by_corner, load, choices=Choices()):
    """The comparator: smallest pair that meets the offset sigma, then its figures at every corner.

    load is the capacitance on COMP from the pump logic's input and the wiring.
    """
    budget = offset_budget(integrator, references, tables_by_corner, corners, choices)
    common = references["VINTREF"] + choices.threshold_margin
    typical = kit.typical(corners)
    nmos = kit.mos_mismatch(NMOS)
    target = budget["limit"] * SIGMA_FRACTION
    period = 1 / spec.clock_frequency

    width = choices.pair_width_min
    while True:
        parts = devices(choices, width)
        tables = tables_by_corner[typical.name]
        pair = parts["M1"]
        try:
            point = timing.bias(tables[NMOS], pair["l"], common, typical.vdd / 2, 0.0)
            drop = Corner(parts, tables, typical.vdd, common, load, choices).decision()["drop"]
        except timing.TimingError as error:
            raise ComparatorError(f"comparator at {typical.name}: {error}") from None
        # the pair's current difference reaches the latch as a voltage difference after the drop of P and Q
        gm_id = point["gm"] / point["ids"]
        latch_gain = gm_id * drop
        sigma = pair_offset_sigma(pair, nmos, gm_id, parts["M3"], latch_gain, nmos)
        if sigma <= target:
            break
        width = round(width + choices.pair_width_step, 9)
        if width > choices.pair_width_max:
            raise ComparatorError(f"no pair up to {choices.pair_width_max * 1e6:g} um wide reaches the offset sigma of "
                                  f"{target * 1e3:.2f} mV that the {budget['limit'] * 1e3:.2f} mV offset limit asks for")

    results = {}
    for corner in corners:
        try:
            model = Corner(parts, tables_by_corner[corner.name], corner.vdd, common, load, choices)
            decision = model.decision()
            precharged = model.precharged_source(period)
            kick = model.kickback(precharged)
            charge, charges = model.supply_charge(decision, precharged)
        except (timing.TimingError, gmid.TableError) as error:
            raise ComparatorError(f"comparator at {corner.name}: {error}") from None
        if decision["worst"] + choices.setup > period / 2:
            raise ComparatorError(f"field clock.frequency = {spec.clock_frequency / 1e6:g} MHz leaves half a period of "
                                  f"{period / 2 * 1e9:.1f} ns, and the comparator needs {decision['worst'] * 1e9:.2f} ns at "
                                  f"{corner.name} to decide on 1 mV besides the {choices.setup * 1e9:g} ns set-up of the logic")
        results[corner.name] = {
            "decision_time": decision["worst"],
            "decision": decision,
            "kickback": kick,
            "precharged_source": precharged[0],
            "supply": (charge - sum(charges[name] for name in DIGITAL_PARTS)) / period,
            "supply_digital": sum(charges[name] for name in DIGITAL_PARTS) / period,
            "supply_charges": charges,
            "nodes": {"P": model.c_p, "X": model.c_x, "S": model.c_s, "buffer": model.c_buffer, "COMP": model.c_output},
        }
    return {
        "devices": parts,
        "threshold": {"VINTTH": round(common, 6), **budget},
        "offset_sigma": sigma,
        "offset_sigma_target": target,
        "pair_gm_id": gm_id,
        "overdrive": OVERDRIVE,
        "clock_edge": choices.clock_edge,
        "load": load,
        "corners": results,
    }
