"""The channel's sizing: every cell in build order, the analog current budget, and the channel-level predictions."""

import json
from pathlib import Path

from .. import gmid, kit, spec as specification
from . import SizingError, area, comparator, integrator, logic, overload, pump, startup, timing, transfer, typical

# kept in hand below the analog row for what the prediction leaves out
ANALOG_RESERVE = 0.5e-6


def run(spec_path, limits_path, output, tables="build/gmid"):
    spec = specification.load(spec_path)
    corners = kit.corners(limits_path)
    try:
        packet = pump.size_packet(spec, corners)
        packet["settle"] = pump.settling(packet, corners, tables)
        pump.packet_timing(spec.clock_frequency, packet["settle"]["time"])
    except SizingError as error:
        raise SizingError(f"{spec.source}: {error}") from None
    try:
        loop = integrator.run(spec, packet, corners, tables)
    except integrator.IntegratorError as error:
        raise SizingError(f"{spec.source}: {error}") from None
    try:
        clocked = clocked_cells(spec, packet, loop, corners, tables)
    except (comparator.ComparatorError, logic.LogicError, SizingError) as error:
        raise SizingError(f"{spec.source}: {error}") from None
    result = {
        "generator": "aruslope.sizing",
        "specification": str(spec_path),
        "clock_frequency": spec.clock_frequency,
        "bias_current": spec.bias_current,
        "packet": packet,
        "integrator": loop,
        **clocked,
        "transfer": transfer.predict(spec, packet, loop, clocked["analog_current"]),
    }
    try:
        result["startup"] = startup.predict(spec, result, corners, tables)
        result["overload"] = overload.predict(spec, result)
    except SizingError as error:
        raise SizingError(f"{spec.source}: {error}") from None
    result["area"] = area.estimate(result)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(result, indent=1) + "\n")
    return result


def clocked_cells(spec, packet, loop, corners, folder):
    """The pump logic and then the comparator, which drives the logic's COMP input; and the analog current, which
    counts all that a 3.3 V rail delivers in the array: AVDD, the IBIAS input and the references that source
    current."""
    try:
        tables = gmid.corner_tables(corners, folder)
    except gmid.TableError as error:
        raise SizingError(f"clocked cells: {error}") from None
    pump_logic = logic.size(spec, packet, loop, corners, tables)
    nominal = typical(corners)
    choices = logic.Choices()
    width, length = choices.nmos
    load = (timing.gate_capacitance(tables[nominal.name][timing.NMOS], length, width, nominal.vdd)
            + timing.gate_capacitance(tables[nominal.name][timing.PMOS], choices.pmos[1], choices.pmos[0], nominal.vdd)
            + choices.pin_wiring)
    decision = comparator.size(spec, loop, packet["references"], corners, tables, load)
    limit = integrator.Choices().analog_limit
    budget = {}
    for corner in corners:
        references = pump.reference_currents(packet, corner.name, spec.current_max)
        parts = {"ota": loop["corners"][corner.name]["supply"],
                 "comparator": decision["corners"][corner.name]["supply"],
                 "bias": spec.bias_current,
                 "references": sum(references.values())}
        total = sum(parts.values())
        if total + ANALOG_RESERVE > limit:
            raise SizingError(f"fields clock.frequency and references.bias_current make the channel draw "
                              f"{total * 1e6:.2f} uA at {corner.name} (OTA {parts['ota'] * 1e6:.2f}, comparator "
                              f"{parts['comparator'] * 1e6:.2f}, bias {parts['bias'] * 1e6:.2f}, references "
                              f"{parts['references'] * 1e6:.2f} uA), which with the {ANALOG_RESERVE * 1e6:g} uA in hand "
                              f"passes the {limit * 1e6:g} uA analog row")
        budget[corner.name] = {**parts, "reference_currents": references,
                               "comparator_digital": decision["corners"][corner.name]["supply_digital"],
                               "total": total, "left": limit - total}
    return {"comparator": decision, "logic": pump_logic, "analog_current": budget}
