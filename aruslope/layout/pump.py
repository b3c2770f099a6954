"""Layout of aru_pump: the packet and trim capacitors in one common-centroid array, and their switches."""

import math
import re

import klayout.db as db

from .. import pcells
from ..sizing import SizingError
from ..sizing.pump import TM1_SPACE, TV1, array_pitch
from . import placer, schematic
from .cell import (GUARD_CLEARANCE, NMOS, PMOS, ROLE, TAP, WELL_MARGIN, WIDE_SPACE, Corridor, Generator, LayoutError,
                   Terminal, balanced, read_roles, shapes_of, square, via_array)

CELL = "aru_pump"
CAPACITOR = "cap_cmim"

# kit rules used above Metal4, in nm, besides the TopMetal1 space and TopVia1 that set the array pitch in the sizing
TM1_WIDTH = 1640
TV2 = 900
TV2_ENCLOSURE = 500
TM2_WIDTH = 2000
VIA4 = 190
VIA4_SPACE = 220

# drawing choices, in nm
PAD = 1000               # plate B landing from TopMetal1 down to Metal4
LANDING = 700            # bottom plate landing on Metal4 and Metal3, around a 2 x 2 via array
BLOCK_GAP = 2000         # between the array, the switch blocks and the pin row


def cap_role(device):
    """pump for XCP, trim3 for XCT3, else the instance name."""
    match = re.fullmatch(r"XC(P|T(\d+))", device.name, re.IGNORECASE)
    if not match:
        return device.name.lower().removeprefix("x")
    return f"trim{match[2]}" if match[2] else "pump"


def switch_role(device):
    drain, gate = device.nets[0], device.nets[1]
    for prefix, phase in (("RECH", "recharge"), ("PUMP", "pump"), ("TRIM", "select"), ("trim_clear", "clear")):
        if gate.startswith(prefix):
            return f"switch.{drain}.{phase}"
    return f"switch.{drain}.{gate.lower()}"


class Pump(Generator):
    """The pump being drawn: the generator with its capacitor array, plate B and switches."""

    def __init__(self, sizing, circuit):
        super().__init__(circuit)
        self.packet = sizing["packet"]
        self.array = None

    def role_of(self, device):
        return switch_role(device)

    # capacitor groups from the netlist

    def ground_net(self):
        """The substrate net: the bulk of every NMOS, which ties the dummies and the shield too."""
        bulks = {device.nets[3] for device in self.circuit.of_model(NMOS)}
        if len(bulks) != 1:
            raise LayoutError(f"the NMOS bulks name {sorted(bulks) or 'no net'}, and the layout needs one substrate net")
        return bulks.pop()

    def cap_groups(self):
        devices = self.circuit.of_model(CAPACITOR)
        if not devices:
            raise LayoutError(f"{self.circuit.name} has no {CAPACITOR}")
        tops = {device.nets[0] for device in devices}
        if len(tops) != 1:
            raise LayoutError(f"the array holds one top plate net, and the netlist has {sorted(tops)}")
        side = self.packet["unit_side"]
        for device in devices:
            if not math.isclose(device.value("w"), side, rel_tol=1e-6) or not math.isclose(device.value("l"), side, rel_tol=1e-6):
                raise LayoutError(f"{device.name} is {device.parameters['w']} x {device.parameters['l']}, and the sizing's unit is "
                                  f"{pcells.microns(side)} square; rebuild the netlist")
        return tops.pop(), {cap_role(device): device for device in devices}

    # unit capacitor array

    def draw_array(self):
        top_net, groups = self.cap_groups()
        self.top_net, self.ground = top_net, self.ground_net()
        self.array = placer.common_centroid({role: device.m for role, device in groups.items()})
        loose = placer.loose_dummies(self.array)
        if loose:
            raise LayoutError(f"dummy units at {loose} sit among active units, where neither their plates can be tied "
                              "down nor the top plate sheet kept wide; give every group but one an even unit count")
        unit = pcells.device(self.layout, "cmim", w=pcells.microns(self.packet["unit_side"]), l=pcells.microns(self.packet["unit_side"]))
        mim = shapes_of(unit, self.layer("MIM"))[0]
        plate = shapes_of(unit, self.layer("Metal5"))[0]
        patch = shapes_of(unit, self.layer("TopMetal1"))[0]
        try:
            pitch = array_pitch(patch)
        except SizingError as error:
            raise LayoutError(str(error)) from None
        band = 10 * math.ceil(max(0, TM1_WIDTH - patch.width()) / 10) + 20
        self.pitch, self.mim = pitch, mim
        rows, columns = self.array.rows, self.array.columns

        def origin(row, column):
            return column * pitch, row * pitch

        def kind(row, column):
            if not (0 <= row < rows and 0 <= column < columns):
                return None
            return self.array.at(row, column) == placer.DUMMY

        # units, each active bottom plate taken down to a Metal3 landing for the router
        centre = (mim.center().x, mim.center().y)
        holes = db.Region()
        for row in range(rows):
            for column in range(columns):
                x, y = origin(row, column)
                middle = (x + centre[0], y + centre[1])
                group = self.array.at(row, column)
                if group == placer.DUMMY:
                    self.place(unit, x, y, "dummy")
                    continue
                net = groups[group].nets[1]
                self.place(unit, x, y, f"cap.{group}")
                for cut in ("Via4", "Via3"):
                    for box in via_array(middle, 2, VIA4, VIA4_SPACE):
                        self.draw(cut, box, net if cut == "Via3" else None)
                self.draw("Metal4", square(middle, LANDING), net)
                self.terminal(net, "Metal3", square(middle, LANDING))
                holes.insert(square(middle, LANDING + 2 * WIDE_SPACE))

        # fills between neighbours of the same kind: TopMetal1 for both, Metal5 and TopVia1 for dummies only
        sheet, ring_metal = db.Region(), db.Region()
        ring_top = db.Region()
        for row in range(rows):
            for column in range(columns):
                x, y = origin(row, column)
                dummy = kind(row, column)
                target = ring_top if dummy else sheet
                target.insert(patch.moved(x, y))
                if kind(row, column + 1) == dummy:
                    target.insert(db.Box(x + patch.right, y + patch.bottom, x + pitch + patch.left, y + patch.top))
                    if dummy:
                        ring_metal.insert(db.Box(x + plate.right, y + plate.bottom, x + pitch + plate.left, y + plate.top))
                        self.draw("TopVia1", square((x + (mim.right + pitch + mim.left) // 2, y + centre[1]), TV1))
                if kind(row + 1, column) == dummy:
                    target.insert(db.Box(x + patch.left, y + patch.top, x + patch.right, y + pitch + patch.bottom))
                    if dummy:
                        ring_metal.insert(db.Box(x + plate.left, y + plate.top, x + plate.right, y + pitch + plate.bottom))
                        self.draw("TopVia1", square((x + centre[0], y + (mim.top + pitch + mim.bottom) // 2), TV1))
                if all(kind(row + i, column + j) == dummy for i in (0, 1) for j in (0, 1)):
                    target.insert(db.Box(x + patch.right, y + patch.top, x + pitch + patch.left, y + pitch + patch.bottom))
                    if dummy:
                        ring_metal.insert(db.Box(x + plate.right, y + plate.top, x + pitch + plate.left, y + pitch + plate.bottom))
        outline = db.Box(patch.left, patch.bottom, (columns - 1) * pitch + patch.right, (rows - 1) * pitch + patch.top)
        # The dummy ring alone is one unit wide, under TM1.a, so its TopMetal1 is widened outwards.
        ring_top.insert(db.Region(outline.enlarged(band, band)) - db.Region(outline))
        for region, layer in ((sheet, "TopMetal1"), (ring_top, "TopMetal1"), (ring_metal, "Metal5")):
            self.top.shapes(self.layer(layer)).insert(region.merged())
        self.array_box = db.Box(plate.left, plate.bottom, (columns - 1) * pitch + plate.right, (rows - 1) * pitch + plate.top)
        self.ring_outline = outline.enlarged(band, band)

        # Metal4 shield on ground under the whole array. Without it the bottom plate wiring below the gaps
        # between plates couples straight up into the top plate sheet.
        shield = db.Region(self.array_box) - holes
        self.top.shapes(self.layer("Metal4")).insert(shield)
        self.block("Metal4", shield, self.ground)
        for row, column in self.array.perimeter():
            x, y = origin(row, column)
            for box in via_array((x + centre[0], y + centre[1]), 2, VIA4, VIA4_SPACE):
                self.draw("Via4", box)
        x, y = origin(0, columns // 2)
        self.terminals.append(Terminal(self.ground, "Metal4", square((x + centre[0], y + centre[1]), PAD)))

    def draw_plate_exit(self, target_x):
        """Bring the top plate sheet over the dummy ring on TopMetal2 and down to Metal4 below the array."""
        pitch, mim = self.pitch, self.mim
        rows, columns = self.array.rows, self.array.columns
        active = lambda row, column: self.array.at(row, column) != placer.DUMMY
        junctions = [(row, column) for row in range(rows - 1) for column in range(columns - 1)
                     if all(active(row + i, column + j) for i in (0, 1) for j in (0, 1))]
        if not junctions:
            raise LayoutError("the array has no 2 x 2 block of active units to take the top plate exit")
        lowest = min(row for row, _ in junctions)

        def x_of(column):
            return column * pitch + (mim.right + pitch + mim.left) // 2

        row, column = min(((row, column) for row, column in junctions if row == lowest), key=lambda site: abs(x_of(site[1]) - target_x))
        x, y_sheet = x_of(column), row * pitch + (mim.top + pitch + mim.bottom) // 2
        landing = TV2 + 2 * TV2_ENCLOSURE
        y_pad = self.plate_exit_bottom() + landing // 2
        self.draw("TopVia2", square((x, y_sheet), TV2))
        self.draw("TopVia2", square((x, y_pad), TV2))
        reach = TV2 // 2 + TV2_ENCLOSURE
        self.draw("TopMetal2", db.Box(x - TM2_WIDTH // 2, y_pad - reach, x + TM2_WIDTH // 2, y_sheet + reach))
        self.draw("TopMetal1", square((x, y_pad), landing))
        self.draw("TopVia1", square((x, y_pad), TV1))
        self.draw("Metal5", square((x, y_pad), PAD))
        for box in via_array((x, y_pad), 2, VIA4, VIA4_SPACE):
            self.draw("Via4", box)
        self.terminal(self.top_net, "Metal4", square((x, y_pad), PAD))
        return y_pad - PAD // 2

    def plate_exit_bottom(self):
        landing = TV2 + 2 * TV2_ENCLOSURE
        return self.snap(self.ring_outline.bottom - TM1_SPACE - landing)

    def keep_clear(self, bottom):
        """Reserve Metal2 to Metal4 above the top plate switch drains, up to the top plate landing, for the top
        plate alone, so no other net runs across the most sensitive node."""
        drains = self.plate_drains()
        if not drains:
            return None
        zone = db.Box()
        for box in drains:
            zone += box
        metal = self.rules.metal("Metal2")
        margin = self.grid - 2 * self.metal2_pad[0] - max([metal.space] + [rule.space for rule in metal.wide if rule.width < zone.width()])
        zone = db.Box(zone.left - margin, zone.bottom, zone.right + margin, bottom)
        for layer in ("Metal2", "Metal3", "Metal4"):
            self.reserve(layer, zone, self.top_net)
        return zone

    def wire_plate(self):
        """Join the plate-B switch drains to the top plate landing with drawn metal, up the middle of the
        reserved zone.

        The router is free to run plate B along the edge of the zone, next to the gate landing of the
        recharge switch, and in the default layout that doubled the coupling from RECH_EN, which moves
        the packet by about 2 %. The drains are strapped on their row, a Metal2 trunk on the node column
        between them rises to the row of the landing's bottom edge, and a Metal3 bar takes it over to
        a Via3 on the nearest column whose Metal4 pad lies wholly under the landing.
        """
        drains = self.plate_drains()
        landing = next(terminal.box for terminal in self.terminals if terminal.net == self.top_net and terminal.layer == "Metal4")
        rows = {box.center().y for box in drains}
        if len(rows) != 1:
            raise LayoutError(f"the plate-B switch drains sit on {len(rows)} rows, and the plate wiring joins one")
        y_drain = rows.pop()
        grid = self.grid
        x_trunk = self.snap(sum(box.center().x for box in drains) // len(drains) + grid // 2)
        y_via = self.snap(landing.bottom, up=True)
        half4 = self.pad_half["Metal4"]
        columns = [x for x in range(self.snap(landing.left, up=True), landing.right + 1, grid)
                   if landing.left <= x - half4[0] and x + half4[0] <= landing.right]
        if not columns:
            raise LayoutError(f"no router column puts a Metal4 pad wholly under the top plate landing {landing}")
        x_via3 = min(columns, key=lambda x: (abs(x - x_trunk), x))

        half2, half3 = self.pad_half["Metal2"], self.pad_half["Metal3"]
        net = self.top_net
        left, right = min(box.center().x for box in drains), max(box.center().x for box in drains)
        self.draw("Metal2", db.Box(left - half2[0], y_drain - half2[0], right + half2[0], y_drain + half2[0]), net)
        self.draw("Metal2", db.Box(x_trunk - half2[0], y_drain - half2[0], x_trunk + half2[0], y_via + half2[1]), net)
        self.draw("Via2", square((x_trunk, y_via), self.rules.cut("Via2").size), net)
        # where both vias stack on one column, the bar is stretched to the Metal3 area rule
        reach = half3[0]
        if x_via3 == x_trunk:
            reach = max(reach, -(-self.rules.metal("Metal3").area // (4 * half3[1] * self.rules.grid)) * self.rules.grid)
        self.draw("Metal3", db.Box(min(x_trunk, x_via3) - reach, y_via - half3[1], max(x_trunk, x_via3) + reach, y_via + half3[1]), net)
        self.draw("Via3", square((x_via3, y_via), self.rules.cut("Via3").size), net)
        self.draw("Metal4", db.Box(x_via3 - half4[0], y_via - half4[1], x_via3 + half4[0], y_via + half4[1]), net)
        self.wired.add(net)

    # switches

    def plate_drains(self):
        return [pads["drain"].box for pads in self.pads.values() if pads["drain"].net == self.top_net]

    def plate_switches(self, devices):
        return [device for device in devices if self.top_net in device.nets[:3]]

    def order(self, devices, per_row):
        """Top plate switches in the middle of the first row with an empty slot on each side, so no other wiring
        lands next to them, and the others in netlist order around them. None marks an empty slot."""
        plate = self.plate_switches(devices)
        if not plate:
            return list(devices)
        others = [device for device in devices if device not in plate]
        at = max(0, min(len(others), per_row // 2 - (len(plate) + 2) // 2))
        return others[:at] + [None] + plate + [None] + others[at:]

    def per_row(self, devices, widest):
        """Room for the empty slots beside the top plate switches, and a slot more for each corridor they open."""
        plate = self.plate_switches(devices)
        slots = len(devices) + (2 if plate else 0)
        openings = sum(1 for device in plate if set(device.nets[:3]) & set(self.circuit.pins))
        return min(widest, balanced(slots, widest) + openings)

    def flipped(self, device, devices):
        plate = self.plate_switches(devices)
        return device in plate[:len(plate) // 2]

    def tiled(self, device):
        """A top plate switch whose far side is a pin opens a corridor from its landing down to the pin row."""
        source = self.pads[device.name]["source"]
        if self.top_net in device.nets[:3] and source.net in self.circuit.pins:
            self.corridors.append(Corridor(source.net, source.box.center().x, source.box.top))

    def draw_switches(self, top):
        nmos, substrate = self.transistors(NMOS)
        pmos, well = self.transistors(PMOS)
        left, right = self.array_box.left, self.array_box.right
        nmos_top = top - TAP - GUARD_CLEARANCE
        tiles = self.rows_of(nmos, left + TAP + GUARD_CLEARANCE, right - TAP - GUARD_CLEARANCE, nmos_top)
        inner = db.Box(tiles.left - GUARD_CLEARANCE, tiles.bottom - GUARD_CLEARANCE, tiles.right + GUARD_CLEARANCE, nmos_top + GUARD_CLEARANCE)
        ring = self.guard_ring(inner, substrate)
        oxide = ring.enlarged(300, 300)
        bottom = ring.bottom
        if pmos:
            pmos_top = ring.bottom - BLOCK_GAP - WELL_MARGIN
            tiles = self.rows_of(pmos, left + WELL_MARGIN, right - WELL_MARGIN, pmos_top)
            nwell = self.pmos_well(tiles, pmos_top, well)
            oxide += nwell.enlarged(300, 300)
            bottom = nwell.bottom
        self.draw("ThickGateOx", oxide)
        return bottom

    def route(self):
        return super().route(order=[self.top_net])


def roles(gds_path, cell=CELL):
    """(role, x, y) of every device instance in a built GDS, with x and y in nm."""
    return read_roles(gds_path, cell)


def draw(sizing, netlist_path, cell=CELL):
    """Every device, fill, tap and pin of the cell, with the terminals the router must join."""
    circuit = schematic.read(netlist_path, cell)
    pump = Pump(sizing, circuit)
    pump.draw_array()
    top = pump.plate_exit_bottom()
    bottom = pump.draw_switches(top - BLOCK_GAP // 2)
    drains = [box.center().x for box in pump.plate_drains()]
    target = sum(drains) // len(drains) if drains else pump.array_box.center().x
    pump.keep_clear(pump.draw_plate_exit(target))
    pump.wire_plate()
    pump.draw_pins(bottom - BLOCK_GAP, pump.array_box.center().x)
    return pump


def build(sizing, netlist_path, gds_path, cell=CELL):
    pump = draw(sizing, netlist_path, cell)
    pump.route()
    units = {f"cap.{group}": count for group, count in pump.array.groups().items()}
    pump.save(gds_path, cell, capacitor_dummies=pump.array.dummies, units=units)
    return pump
