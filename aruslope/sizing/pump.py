"""Packet and trim sizing of the pump, with a prediction for every sign-off corner."""

import dataclasses
import math

import numpy as np

from .. import gmid, kit
from . import SizingError, typical as typical_corner

GRID = 10e-9
MIM_MIN_SIDE = 1.14e-6

# Gate capacitance of sg13_hv_nmos in strong inversion, cgg / (W L), and its threshold with the source at
# 1.1 V, from an operating point of a 10u/10u device at tt (Vgs = 2.2 V). Used only for the switch charge.
HV_NMOS_COX = 4.27e-3
HV_NMOS_VTH = 0.855

# The pump and recharge phases must each bring the packet within this fraction of its final value.
SETTLE_ACCURACY = 1e-4
# kit rules of TopMetal1 and TopVia1 that set the array pitch, in nm
TM1_SPACE = 1640
TV1 = 420
TV1_ENCLOSURE = 420

# least gate overdrive of the NMOS switches that drive a set trim plate to VTRIMHI
TRIM_OVERDRIVE_MIN = 0.1


@dataclasses.dataclass(frozen=True)
class Choices:
    """Design choices of the first sizing, which the specification does not fix."""

    headroom: float = 1.25
    swing: float = 1.0
    swing_min: float = 0.6
    swing_step: float = 0.01
    v_pumplo: float = 1.1
    v_intref: float = 1.1
    unit_cap_min: float = 2.2e-15
    trim_bits: int = 5
    trim_margin_lsb: float = 3.0
    # On the extracted layouts of four full scales (80, 120, 200 and 250 nA) the packet came out up to
    # 0.65 fC away from the prediction, from the switch charge and the wiring of plate B, which the sizing
    # does not estimate. Each end of the trim range keeps at least this much charge besides its LSB margin.
    trim_margin_charge: float = 0.8e-15
    lsb_max_fraction: float = 0.009
    trim_step_volts: float = 1e-3
    switch_nmos: tuple = (0.5e-6, 0.45e-6)
    switch_pmos: tuple = (0.5e-6, 0.4e-6)
    plate_b_switch: tuple = (0.3e-6, 0.45e-6)


def target_packet(spec, choices):
    """Charge per packet: full scale is one packet every second clock cycle."""
    return spec.current_max / (spec.clock_frequency / 2) * choices.headroom


def unit_side(model, choices):
    """Smallest square cap_cmim on the grid that gives at least the minimum unit capacitance."""
    side = MIM_MIN_SIDE
    while model.capacitance(side, side) < choices.unit_cap_min:
        side = round(side / GRID + 1) * GRID
    return round(round(side / GRID) * GRID, 12)


def channel_charge(width, length, gate, source):
    return HV_NMOS_COX * width * length * max(gate - source - HV_NMOS_VTH, 0.0)


def switch_charge(corner, choices):
    """Net charge that the plate-B switches add to a packet.

    The pump switch takes its channel charge from IN when it closes and gives it back when it opens,
    and the recharge switch never touches IN. To first order the switches therefore move no net
    charge into IN, and what remains is the difference of the two half channel charges, which is zero
    for equal devices. The A-plate and trim recharge switches open on the same RECH_EN edge as the
    plate-B recharge switch, so part of their edge charge reaches IN; that residue is not predicted
    here and is covered by the trim margin in charge.
    """
    width, length = choices.plate_b_switch
    recharge = channel_charge(width, length, corner.vdd, choices.v_intref)
    pump = channel_charge(width, length, corner.vdd, choices.v_intref)
    return 0.5 * (pump - recharge)


def array_pitch(patch):
    """Unit to unit pitch of the array, in nm, set by the space between the TopMetal1 patches of two dummies."""
    if patch.width() - TV1 < 2 * TV1_ENCLOSURE:
        raise SizingError(f"a {patch.width()} nm TopMetal1 patch cannot hold a TopVia1 between dummies")
    return 10 * math.ceil((patch.width() + TM1_SPACE) / 10)


@dataclasses.dataclass(frozen=True)
class UnitGeometry:
    """Sides of the MIM and of the Metal5 bottom plate of one unit, and the array pitch, in metres."""

    mim: float
    plate: float
    pitch: float


def unit_geometry(side):
    """The unit's sides and the array pitch, from the kit's cmim PCell."""
    # klayout.db is loaded here, so that the benches that only read the slot times don't load it
    from .. import pcells

    layout = pcells.new_layout()
    unit = pcells.device(layout, "cmim", w=pcells.microns(side), l=pcells.microns(side))
    shapes = {name: pcells.shapes_of(unit, pcells.layer(layout, name)) for name in ("MIM", "Metal5", "TopMetal1")}
    for name, found in shapes.items():
        if len(found) != 1:
            raise SizingError(f"the cmim PCell holds {len(found)} {name} shapes, not one")
    mim, plate = shapes["MIM"][0], shapes["Metal5"][0]
    if mim.width() != mim.height() or plate.width() != plate.height():
        raise SizingError(f"a square cmim of {pcells.microns(side)} came out {mim.width()} x {mim.height()} nm")
    nm = layout.dbu * 1e-6
    return UnitGeometry(mim.width() * nm, plate.width() * nm, array_pitch(shapes["TopMetal1"][0]) * nm)


def edge_capacitance(geometry, coupling):
    """Coupling from the top plate sheet to one unit's bottom plate outside its MIM, for a unit inside the array.

    The TopMetal1 sheet must cover the gaps between units, so it lies over the whole Metal5 margin. The
    margin adds the kit's area coefficient, and each Metal5 edge adds the kit's edge coefficient, taken
    over half the gap to the next plate, where the neighbour's own fringe begins. The fringe falls off as
    2/pi atan(x / h) with the reach x over the oxide h.
    """
    margin = geometry.plate**2 - geometry.mim**2
    reach = (geometry.pitch - geometry.plate) / 2
    if margin < 0 or reach < 0:
        raise SizingError(f"the unit geometry {geometry} has its MIM outside its plate or its plates overlapping")
    fringe = 4 * geometry.plate * coupling.edge * (2 / math.pi) * math.atan(reach / coupling.gap)
    return coupling.area * margin + fringe


def array_edge_capacitance(side):
    return edge_capacitance(unit_geometry(side), kit.plate_coupling())


def trim_plan(need, pump_units, choices):
    """Trim swing that centres the target in the code range over the cap corners.

    need maps a corner name to the target in unit-capacitor volts. Returns (trim swing, lower and upper
    margin in LSB).
    """
    codes = 2**choices.trim_bits - 1
    low, high = min(need.values()), max(need.values())
    fixed = pump_units * choices.swing
    swing = (low + high - 2 * fixed) / codes
    if swing <= 0:
        raise SizingError(f"{pump_units} pump units already exceed the target at the largest cap corner")
    swing = round(swing / choices.trim_step_volts) * choices.trim_step_volts
    if swing <= 0:
        raise SizingError(f"{pump_units} pump units leave less than one {choices.trim_step_volts:g} V trim step to centre")
    return swing, (low - fixed) / swing, codes - (high - fixed) / swing


def size_packet(spec, corners, choices=Choices(), edge=None):
    """Sizing for the laid-out array, where every unit carries the edge coupling of the top plate sheet.

    edge is that coupling per unit; by default it is estimated from the unit's PCell and the kit's
    extraction coefficients. The prediction without it, for the schematic, is kept under 'schematic'.
    """
    target = target_packet(spec, choices)
    typical = kit.mim("typ")
    side = unit_side(typical, choices)
    if edge is None:
        edge = array_edge_capacitance(side)
    models = {corner.name: kit.mim(corner.cap) for corner in corners}
    mims = {name: model.capacitance(side, side) for name, model in models.items()}
    units = {name: mim + edge for name, mim in mims.items()}
    charges = {corner.name: switch_charge(corner, choices) for corner in corners}
    need = {name: (target - charges[name]) / unit for name, unit in units.items()}

    # Most pump units that still leave the trim margin at both ends and a fine enough step. The count is
    # even, so the trim LSB is the only group with an odd count and takes the centre of the array; any
    # other odd group would leave one unit without its mirror and move its centroid. Where no even count
    # fits at the full pump swing, the swing is lowered in small steps until one does.
    best = None
    typical_unit = units[typical_corner(corners).name]
    steps = round((choices.swing - choices.swing_min) / choices.swing_step)
    for step in range(steps + 1):
        trial = dataclasses.replace(choices, swing=round(choices.swing - step * choices.swing_step, 6))
        for pump_units in range(2, int(target / (min(units.values()) * trial.swing)) + 1, 2):
            try:
                swing, low, high = trim_plan(need, pump_units, trial)
            except SizingError:
                break
            lsb = typical_unit * swing / target
            margin = max(trial.trim_margin_lsb, trial.trim_margin_charge / (lsb * target))
            if min(low, high) >= margin and lsb <= trial.lsb_max_fraction:
                best = (pump_units, swing, low, high)
        if best is not None:
            choices = trial
            break
    if best is None:
        raise SizingError(f"fields signal.current_max and clock.frequency ask for a {target * 1e15:.4g} fC packet, for which "
                          f"no even pump unit count leaves the trim margin with a fine enough step at a pump swing "
                          f"from {choices.swing:g} V down to {choices.swing_min:g} V")
    pump_units, trim_swing, low, high = best

    weights = [2**bit for bit in range(choices.trim_bits)]

    def predict(unit, charge):
        packets = [unit * (pump_units * choices.swing + code * trim_swing) + charge for code in range(2**choices.trim_bits)]
        code = min(range(len(packets)), key=lambda index: (abs(packets[index] - target), index))
        return {
            "unit_capacitance": unit,
            "packet": packets,
            "step": [weight * unit * trim_swing for weight in weights],
            "code": code,
            "packet_at_code": packets[code],
            "error_at_code_pct": 100 * (packets[code] - target) / target,
        }

    predictions = {}
    for corner in corners:
        predictions[corner.name] = {
            "process": corner.process,
            "cap": corner.cap,
            "vdd": corner.vdd,
            "temp": corner.temp,
            "cap_area_density": models[corner.name].area_density,
            "cap_factor": models[corner.name].area_density / typical.area_density,
            "mim_capacitance": mims[corner.name],
            "edge_capacitance": edge,
            "switch_charge": charges[corner.name],
            **predict(units[corner.name], charges[corner.name]),
            "schematic": predict(mims[corner.name], charges[corner.name]),
        }

    references = {
        "VINTREF": choices.v_intref,
        "VPUMPLO": choices.v_pumplo,
        "VPUMPHI": round(choices.v_pumplo + choices.swing, 6),
        "VTRIMHI": round(choices.v_pumplo + trim_swing, 6),
    }
    return {
        "target": target,
        "full_scale": target * spec.clock_frequency / 2,
        "unit_side": side,
        "unit_capacitance_typ": typical_unit,
        "edge_capacitance": edge,
        "pump_units": pump_units,
        "trim_bits": choices.trim_bits,
        "trim_units": weights,
        "swing": choices.swing,
        "trim_swing": trim_swing,
        "lsb_fraction": typical_unit * trim_swing / target,
        "margin_lsb": [low, high],
        "references": references,
        "switches": {
            "nmos": {"w": choices.switch_nmos[0], "l": choices.switch_nmos[1]},
            "pmos": {"w": choices.switch_pmos[0], "l": choices.switch_pmos[1]},
            "plate_b": {"w": choices.plate_b_switch[0], "l": choices.plate_b_switch[1]},
        },
        "corners": predictions,
    }



def reference_currents(packet, corner, current):
    """Mean currents that the references source at an input current. Each pump lifts the packet units to VPUMPHI and
    the set trim bits to VTRIMHI, and each recharge brings the packet back to plate B from VINTREF, so VINTREF sources
    the input current. VPUMPLO takes the plates' charge back and sinks it. The capacitance of plate A's own wiring
    is not counted."""
    values = packet["corners"][corner]
    unit, code = values["unit_capacitance"], values["code"]
    rate = current / values["packet_at_code"]
    trim = sum(weight for bit, weight in enumerate(packet["trim_units"]) if code >> bit & 1)
    return {"VINTREF": current,
            "VPUMPHI": rate * packet["pump_units"] * unit * packet["swing"],
            "VTRIMHI": rate * trim * unit * packet["trim_swing"]}

def _slowest_mode(plate_b, branches):
    """Longest time constant of plate B on its switch, with capacitors to A plates that have switches of their own.

    plate_b is the conductance from plate B to its source, and branches holds (capacitance, conductance)
    of every A plate. The time constants are the eigenvalues of G^-1 C for the node voltages.
    """
    count = 1 + len(branches)
    capacitance = np.zeros((count, count))
    conductance = np.diag([plate_b] + [branch[1] for branch in branches])
    for index, (value, _) in enumerate(branches, start=1):
        capacitance[0, 0] += value
        capacitance[index, index] += value
        capacitance[0, index] -= value
        capacitance[index, 0] -= value
    return float(np.max(np.linalg.eigvals(np.linalg.solve(conductance, capacitance)).real))


def time_constants(packet, corner, tables, codes=None):
    """Longest time constants of the pump and recharge phases at one corner, over the trim codes given.

    Every switch is taken at its settled bias: the gate at the corner's supply (or at ground for a
    PMOS), the source at the reference that it connects, and the bulk at VSS or AVDD. tables maps each
    hv device to its gm/ID table at the corner. By default every code is taken.
    """
    switches, references = packet["switches"], packet["references"]

    def on(device, level, kind="sg13_hv_nmos"):
        if kind == "sg13_hv_nmos":
            return tables[kind].conductance(device["l"], device["w"], corner.vdd - level, level)
        return tables[kind].conductance(device["l"], device["w"], level, corner.vdd - level)

    nmos, pmos = switches["nmos"], switches["pmos"]
    high, low, trim_high = references["VPUMPHI"], references["VPUMPLO"], references["VTRIMHI"]
    unit = packet["corners"][corner.name]["unit_capacitance"]
    pump_cap = packet["pump_units"] * unit
    trim_caps = [weight * unit for weight in packet["trim_units"]]

    # plate B sees VINTREF through either of its two equal switches
    plate_b = on(switches["plate_b"], references["VINTREF"])
    pump_high = on(nmos, high) + on(pmos, high, "sg13_hv_pmos")
    pump_low = on(nmos, low) + on(pmos, low, "sg13_hv_pmos")
    # A set bit drives its plate through the select and drive switches in series. The recharge switch
    # and a clear bit's clear switch both go to VPUMPLO.
    set_high = on(nmos, trim_high) / 2
    to_low = on(nmos, low)

    pump, recharge = 0.0, 0.0
    for code in range(2**packet["trim_bits"]) if codes is None else codes:
        bits = [code >> bit & 1 for bit in range(packet["trim_bits"])]
        pump = max(pump, _slowest_mode(plate_b, [(pump_cap, pump_high)]
                                       + [(cap, set_high if bit else to_low) for bit, cap in zip(bits, trim_caps)]))
        recharge = max(recharge, _slowest_mode(plate_b, [(pump_cap, pump_low)]
                                               + [(cap, to_low if bit else 2 * to_low) for bit, cap in zip(bits, trim_caps)]))
    return pump, recharge


def trim_overdrive(packet, corner, table):
    """Gate overdrive of the trim drive switches at VTRIMHI, or minus infinity where the bias is off the table."""
    level = packet["references"]["VTRIMHI"]
    device = packet["switches"]["nmos"]
    try:
        return corner.vdd - level - table.at_bias(device["l"], corner.vdd - level, table.vds[0], level)["vth"]
    except gmid.TableError:
        return -math.inf


def settling(packet, corners, folder):
    """Slowest time constants of the pump and recharge phases per corner.

    The settle time is the number of the slowest time constants that brings the packet within
    SETTLE_ACCURACY of its final value. A packet whose trim swing leaves the trim drive switches less
    than TRIM_OVERDRIVE_MIN at some corner is refused.
    """
    try:
        tables = gmid.corner_tables(corners, folder)
    except gmid.TableError as error:
        raise SizingError(f"settling: {error}") from None

    overdrives = {corner.name: trim_overdrive(packet, corner, tables[corner.name]["sg13_hv_nmos"]) for corner in corners}
    worst = min(overdrives, key=lambda name: (overdrives[name], name))
    if overdrives[worst] < TRIM_OVERDRIVE_MIN:
        overdrive = overdrives[worst]
        raise SizingError(
            f"fields signal.current_max and clock.frequency ask for a {packet['target'] * 1e15:.4g} fC packet, whose trim "
            f"swing puts VTRIMHI at {packet['references']['VTRIMHI']:g} V, where the NMOS trim switches have "
            + (f"{overdrive:.3f} V of overdrive" if math.isfinite(overdrive) else "no overdrive")
            + f" at {worst} (at least {TRIM_OVERDRIVE_MIN:g} V is needed)")

    results = {}
    for corner in corners:
        try:
            pump, recharge = time_constants(packet, corner, tables[corner.name])
        except gmid.TableError as error:
            raise SizingError(f"settling at {corner.name}: {error}") from None
        results[corner.name] = {"pump_tau": pump, "recharge_tau": recharge, "trim_overdrive": overdrives[corner.name]}
    slowest = max(max(values["pump_tau"], values["recharge_tau"]) for values in results.values())
    return {"accuracy": SETTLE_ACCURACY, "time": math.log(1 / SETTLE_ACCURACY) * slowest, "corners": results}


# The switch edges and the non-overlap of the pump and recharge phases are those of the channel's own
# drivers, so they stay fixed when the clock changes. Every other time of the packet deck is a fraction
# of the clock period.
EDGE = 0.5e-9
GAP = 2.5e-9
WINDOW = 0.4
TRIM_MARGIN = 0.1
TRIM_EDGE = 0.01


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
        raise SizingError(f"field clock.frequency must be a positive number, not {frequency!r}")
    if not (math.isfinite(settle) and settle > 0):
        raise SizingError(f"the settle time of the pump must be a positive number, not {settle!r}")
    period = 1 / frequency
    after_pump = max(WINDOW * period, GAP + EDGE + settle)
    timing = PacketTiming(period, settle, period + after_pump, period + after_pump + TRIM_MARGIN * period)
    if timing.pump_closed < settle or timing.trim_change + TRIM_EDGE * period > 2 * period:
        raise SizingError(
            f"field clock.frequency = {frequency / 1e6:g} MHz is too fast for the pump, which needs {settle * 1e9:.1f} ns "
            f"to settle after each switch edge besides the {GAP * 1e9:g} ns non-overlap; at this packet the highest "
            f"clock that the packet bench can time is {timing.highest_clock / 1e6:.2f} MHz")
    return timing
