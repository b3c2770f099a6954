"""Layout of aru_ota: the input pair and its load in common centroid, the bias, the second stage and the compensation."""

import collections
import math
import re

import klayout.db as db

from .. import pcells
from . import schematic
from .cell import (DUMMY, GUARD_CLEARANCE, NMOS, NTAP, PIN_PITCH, PMOS, TAP, WELL_MARGIN, Corridor, Generator, LayoutError,
                   read_roles, shapes_of, square, unit_order, via_array)

CELL = "aru_ota"
CAPACITOR = "cap_cmim"
RESISTOR = "rppd"

# kit rules above Metal4, in nm
TV1 = 420
TV1_ENCLOSURE = 420
TM1_WIDTH = 1640
METAL5_SPACE = 600       # beside a plate wider than 10 um (Mn.f)
VIA4 = 190
VIA4_SPACE = 220

# drawing choices, in nm
WIDEST = 28000           # longest row of tiles
ROW_GAP = 1500           # tile to tile between rows in one ring
BLOCK_GAP = 2000         # ring to ring, wider than the 1.8 um between wells of two nets (NW.b1)
PAD = 1000               # Metal5 and Metal4 landing of a top plate
LANDING = 700            # Metal4 and Metal3 landing of a bottom plate
OXIDE_MARGIN = 300


def device_section(sizing, name):
    """A cell's section of the sizing, with its devices checked for the fields the layout reads."""
    if not isinstance(sizing, dict) or not isinstance(sizing.get(name), dict):
        raise LayoutError(f"the sizing has no {name} section; run the sizing first")
    section = sizing[name]
    devices = section.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise LayoutError(f"the sizing's {name} section lists no devices")
    for device, part in devices.items():
        if not isinstance(part, dict) or not isinstance(part.get("role"), str) or not part["role"]:
            raise LayoutError(f"sizing device {device} has no role")
        if part.get("model") not in (NMOS, PMOS):
            raise LayoutError(f"sizing device {device} is a {part.get('model')!r}, not an hv transistor")
        for key in ("w", "l"):
            if not number(part.get(key)) or part[key] <= 0:
                raise LayoutError(f"sizing device {device} has {key} = {part.get(key)!r}, not a positive length")
        if not whole(part.get("m")) or part["m"] < 1:
            raise LayoutError(f"sizing device {device} has m = {part.get('m')!r}, not a positive whole number")
    return section


def sized(device, part):
    """The sizing entry of a netlist device, refused where it is missing or differs from the device."""
    if part is None:
        raise LayoutError(f"{device.name} has no entry in the sizing; rebuild the netlist")
    if (device.model != part["model"] or not same(device.value("w"), part["w"]) or not same(device.value("l"), part["l"])
            or device.m != part["m"]):
        raise LayoutError(f"{device.name} is {device.model} w={device.parameters['w']} l={device.parameters['l']} "
                          f"m={device.m}, and the sizing differs; rebuild the netlist")
    if schematic.number(device.parameters.get("ng", "1")) != 1:
        raise LayoutError(f"{device.name}: only single-finger units are drawn (ng=1)")
    return part


def integrator_section(sizing):
    """The integrator section of the sizing, checked for the fields the layout reads."""
    section = device_section(sizing, "integrator")
    compensation = section.get("compensation")
    if not isinstance(compensation, dict):
        raise LayoutError("the sizing's integrator section has no compensation")
    for key in ("side", "resistor_w", "resistor_l"):
        if not number(compensation.get(key)) or compensation[key] <= 0:
            raise LayoutError(f"the sizing's compensation has {key} = {compensation.get(key)!r}, not a positive length")
    if not whole(compensation.get("resistor_b")) or compensation["resistor_b"] < 0:
        raise LayoutError(f"the sizing's compensation has resistor_b = {compensation.get('resistor_b')!r}, not a bend count")
    return section


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-6)


def plate_exit(generator, cell, x, y, net, side, tab_x=None):
    """Take the top plate of a cmim placed at (x, y) out on a TopMetal1 tab below or above it, at tab_x or in the
    middle, down to a Metal4 landing on the router grid; returns the landing."""
    patch = shapes_of(cell, generator.layer("TopMetal1"))[0].moved(x, y)
    plate = shapes_of(cell, generator.layer("Metal5"))[0].moved(x, y)
    tab_x = generator.snap(patch.center().x if tab_x is None else tab_x)
    if not patch.left + TM1_WIDTH // 2 <= tab_x <= patch.right - TM1_WIDTH // 2:
        raise LayoutError(f"a top plate tab at x = {tab_x} nm does not fit under the plate {patch}")
    if side == "below":
        pad_y = generator.snap(plate.bottom - METAL5_SPACE - PAD // 2)
        tab = db.Box(tab_x - TM1_WIDTH // 2, pad_y - TM1_WIDTH // 2, tab_x + TM1_WIDTH // 2, patch.bottom + TM1_WIDTH)
    else:
        pad_y = generator.snap(plate.top + METAL5_SPACE + PAD // 2, up=True)
        tab = db.Box(tab_x - TM1_WIDTH // 2, patch.top - TM1_WIDTH, tab_x + TM1_WIDTH // 2, pad_y + TM1_WIDTH // 2)
    generator.draw("TopMetal1", tab)
    generator.draw("TopVia1", square((tab_x, pad_y), TV1))
    generator.draw("Metal5", square((tab_x, pad_y), PAD))
    for box in via_array((tab_x, pad_y), 2, VIA4, VIA4_SPACE):
        generator.draw("Via4", box)
    return generator.terminal(net, "Metal4", square((tab_x, pad_y), PAD))


def plate_landing(generator, x, y, net):
    """Take a Metal5 bottom plate down to a Metal3 landing at a router node (x, y) under it."""
    for cut in ("Via4", "Via3"):
        for box in via_array((x, y), 2, VIA4, VIA4_SPACE):
            generator.draw(cut, box, net if cut == "Via3" else None)
    generator.draw("Metal4", square((x, y), LANDING), net)
    return generator.terminal(net, "Metal3", square((x, y), LANDING))


class Ota(Generator):
    """The OTA being drawn: matched rows, device rows in rings, and the Miller capacitor with its resistor."""

    def __init__(self, sizing, circuit):
        super().__init__(circuit)
        self.section = integrator_section(sizing)
        self.roles = {}
        self.units = {}
        self.dummies = 0
        self.check_netlist()

    def role_of(self, device):
        return self.roles[device.name]

    # netlist against the sizing

    def check_netlist(self):
        parts = {name.lower(): part for name, part in self.section["devices"].items()}
        for device in self.circuit.of_model(NMOS) + self.circuit.of_model(PMOS):
            self.roles[device.name] = sized(device, parts.get(device.name.lower().removeprefix("x")))["role"]
        compensation = self.section["compensation"]
        capacitor, resistor = self.one(CAPACITOR), self.one(RESISTOR)
        if not (same(capacitor.value("w"), compensation["side"]) and same(capacitor.value("l"), compensation["side"])):
            raise LayoutError(f"{capacitor.name} is {capacitor.parameters['w']} x {capacitor.parameters['l']}, and the sizing's "
                              f"Miller capacitor is {pcells.microns(compensation['side'])} square; rebuild the netlist")
        bends = schematic.number(resistor.parameters.get("b", "0"))
        if not (same(resistor.value("w"), compensation["resistor_w"]) and same(resistor.value("l"), compensation["resistor_l"])
                and bends == compensation["resistor_b"]):
            raise LayoutError(f"{resistor.name} is w={resistor.parameters['w']} l={resistor.parameters['l']} b={bends:g}, and the "
                              "sizing's nulling resistor differs; rebuild the netlist")
        if capacitor.m != 1 or resistor.m != 1:
            raise LayoutError(f"{capacitor.name} and {resistor.name} are drawn as single devices (m=1)")
        self.roles[capacitor.name] = "comp.cc"
        self.roles[resistor.name] = "comp.rz"

    def one(self, model):
        found = self.circuit.of_model(model)
        if len(found) != 1:
            raise LayoutError(f"{self.circuit.name} holds {len(found)} {model} devices, and the OTA draws one")
        return found[0]

    def matched(self):
        """Matched groups from the roles match.GROUP.MEMBER, as {group: {member: device}}."""
        groups = {}
        for device in self.circuit.devices:
            role = self.roles.get(device.name, "")
            if role.startswith("match."):
                parts = role.split(".")
                if len(parts) != 3 or not all(re.fullmatch(r"\w+", part) for part in parts[1:]):
                    raise LayoutError(f"{device.name} has the role {role}, not match.GROUP.MEMBER")
                members = groups.setdefault(parts[1], {})
                if parts[2] in members:
                    raise LayoutError(f"{members[parts[2]].name} and {device.name} are both {role}")
                members[parts[2]] = device
        return groups

    # rows of units

    def spread(self, devices, pitch):
        """Units of devices in rows of at most WIDEST where the units allow it, every device centred on the
        block both ways; a list of rows from the top, each a list of devices, one entry per unit."""
        odd = [device.name for device in devices if device.m % 2]
        if len(odd) > 1:
            raise LayoutError(f"{', '.join(odd)} have odd unit counts, and only one of them can take the middle of a block")
        total = sum(device.m for device in devices)
        rows = max(1, math.ceil(total * pitch / WIDEST))
        rows += 1 - rows % 2
        counts = self.fill(devices, rows)
        while max(sum(row.values()) for row in counts) * pitch > WIDEST and rows + 2 <= total:
            rows += 2
            counts = self.fill(devices, rows)
        by_name = {device.name: device for device in devices}
        return [[by_name[name] for name in unit_order(dict(row))] for row in counts if row]

    def fill(self, devices, rows):
        """Unit counts of an odd number of rows, as {device name: count} from the top.

        Units go in fours, either all four in the middle row or two in each of a pair of rows mirrored about
        it, wherever the fuller of the rows taking them ends up with the fewest units. What is left of a device
        after its fours takes the middle row.
        """
        counts = [collections.Counter() for _ in range(rows)]
        middle = rows // 2
        for device in sorted(devices, key=lambda one: (-one.m, one.name)):
            for _ in range(device.m // 4):
                options = [(sum(counts[middle].values()) + 4, (middle,))]
                options += [(max(sum(counts[row].values()), sum(counts[rows - 1 - row].values())) + 2, (row, rows - 1 - row))
                            for row in range(middle)]
                chosen = min(options)[1]
                for row in chosen:
                    counts[row][device.name] += 4 // len(chosen)
            if device.m % 4:
                counts[middle][device.name] += device.m % 4
        return counts

    def device_rows(self, devices, centre, top):
        """Units of devices in rows below top, centred on centre; returns the box the tiles take."""
        sizes = {}
        for device in devices:
            sizes.setdefault((device.value("w"), device.value("l")), []).append(device)
        extent = db.Box()
        for group in sizes.values():
            tiles = self.sized_rows(group, centre, top)
            extent += tiles
            top = tiles.bottom - ROW_GAP
        return extent

    def sized_rows(self, devices, centre, top):
        """Rows of units of one size, each with a dummy of that size at both ends."""
        pitch = self.unit_pitch(devices[0])
        first = devices[0]
        bulk = first.nets[3]
        dummy = schematic.Device(f"{first.name}.{DUMMY}", first.model, (bulk,) * 4,
                                 {"w": first.parameters["w"], "l": first.parameters["l"], "ng": "1"}, first.line)
        extent = db.Box()
        for row in self.spread(devices, pitch):
            slots = [(dummy, DUMMY)] + [(device, self.roles[device.name]) for device in row] + [(dummy, DUMMY)]
            rise = max(max(self.gate_rise(round(device.value("w") * 1e9)) + 145, 350 + self.transistor_cell(device).bbox().top)
                       for device in row)
            x0 = self.snap(centre - (len(slots) - 1) * pitch // 2 - self.grid)
            y = self.snap(top - rise)
            tiles = db.Box()
            for index, (device, role) in enumerate(slots):
                self.units[device.name] = self.units.get(device.name, 0) + 1
                name = f"{device.name}.{self.units[device.name]}"
                tiles += self.tile(device, x0 + index * pitch, y, flip=index < len(slots) // 2, role=role, name=name)
            self.dummies += 2
            extent += tiles
            top = tiles.bottom - ROW_GAP
        return extent

    def matched_row(self, group, members, centre, top):
        tiles = self.unit_row(group, members, centre, top)
        self.dummies += 2
        return tiles

    # blocks

    def draw_sources(self, devices, centre, top):
        """PMOS devices other than the matched ones in one n-well ring tied to their bulk; returns the well."""
        bulks = {device.nets[3] for device in devices}
        if len(bulks) != 1:
            raise LayoutError(f"the PMOS sources have the bulks {sorted(bulks)}, and their ring ties one net")
        row_top = top - NTAP - WELL_MARGIN - GUARD_CLEARANCE
        tiles = self.device_rows(devices, centre, row_top)
        inner = db.Box(tiles.left - GUARD_CLEARANCE, tiles.bottom - GUARD_CLEARANCE, tiles.right + GUARD_CLEARANCE,
                       row_top + GUARD_CLEARANCE)
        return self.well_ring(inner, bulks.pop())

    def draw_pmos_group(self, group, members, centre, top):
        """A matched PMOS group in a well and n-well ring of its own, tied to the group's bulk; returns the well."""
        well = self.matched_group(group, members, centre, top)
        self.dummies += 2
        return well

    def draw_nmos(self, groups, devices, centre, top):
        """Matched NMOS rows first, then the other NMOS devices, in one p+ ring tied to the substrate net."""
        bulks = {device.nets[3] for device in devices} | {device.nets[3] for members in groups.values() for device in members.values()}
        if len(bulks) != 1:
            raise LayoutError(f"the NMOS devices have the bulks {sorted(bulks)}, and their ring ties one net")
        row_top = top - TAP - GUARD_CLEARANCE
        tiles, below = db.Box(), row_top
        for group, members in groups.items():
            row = self.matched_row(group, members, centre, below)
            tiles += row
            below = row.bottom - ROW_GAP
        tiles += self.device_rows(devices, centre, below)
        inner = db.Box(tiles.left - GUARD_CLEARANCE, tiles.bottom - GUARD_CLEARANCE, tiles.right + GUARD_CLEARANCE,
                       row_top + GUARD_CLEARANCE)
        return self.guard_ring(inner, bulks.pop())

    def draw_resistor(self, left, top):
        """The nulling resistor standing with its ends at the bottom, its left edge at left and its top at top; the
        right end takes the capacitor's net. Returns the box it takes with its landings."""
        capacitor, resistor = self.one(CAPACITOR), self.one(RESISTOR)
        near = capacitor.nets[0]
        if near not in resistor.nets[:2] or resistor.nets[0] == resistor.nets[1]:
            raise LayoutError(f"{resistor.name} and {capacitor.name} share no net, and the layout joins them at the top plate")
        body = self.resistor_cell()
        contacts = shapes_of(body, self.layer("Metal1"))
        bound = body.bbox()
        x, y = self.snap(left - bound.left, up=True), self.snap(top - bound.top)
        self.place(body, x, y, self.roles[resistor.name], resistor.name)
        far = resistor.nets[1] if resistor.nets[0] == near else resistor.nets[0]
        ends = sorted((box.moved(x, y) for box in contacts), key=lambda box: box.left)
        extent = bound.moved(x, y)
        self.resistor_pads = {}
        for box, net in zip(ends, (far, near)):
            via_x = self.snap(box.center().x)
            via_y = self.snap(box.bottom - 600)
            self.draw("Metal1", db.Box(min(box.left, via_x - 145), via_y - 145, max(box.right, via_x + 145), box.top), net)
            self.resistor_pads[net] = self.landing(net, via_x, via_y)
            extent += self.resistor_pads[net].box
        return extent

    def resistor_cell(self):
        resistor = self.one(RESISTOR)
        bends = str(int(schematic.number(resistor.parameters.get("b", "0"))))
        body = pcells.device(self.layout, "rppd", w=pcells.microns(resistor.value("w")), l=pcells.microns(resistor.value("l")),
                             b=bends)
        contacts = shapes_of(body, self.layer("Metal1"))
        if len(contacts) != 2 or max(box.top for box in contacts) > 0:
            raise LayoutError(f"the rppd PCell with b={bends} does not draw its two contacts at its bottom, and the layout "
                              "takes both ends out there")
        return body

    def draw_capacitor(self, right, top, exit_x):
        """The Miller capacitor with its right edge at right and its top at top, the top plate taken out above it
        near exit_x and the bottom plate landed in its upper left corner; returns the box it takes."""
        capacitor = self.one(CAPACITOR)
        top_net, bottom_net = capacitor.nets[0], capacitor.nets[1]
        side = pcells.microns(capacitor.value("w"))
        cell = pcells.device(self.layout, "cmim", w=side, l=side)
        plate = shapes_of(cell, self.layer("Metal5"))[0]
        patch = shapes_of(cell, self.layer("TopMetal1"))[0]
        landing = PAD // 2 + METAL5_SPACE + TM1_WIDTH
        x, y = self.snap(right - plate.right), self.snap(top - landing - plate.top)
        self.place(cell, x, y, self.roles[capacitor.name], capacitor.name)
        tab = min(max(exit_x, x + patch.left + TM1_WIDTH // 2 + self.grid), x + patch.right - TM1_WIDTH // 2 - self.grid)
        self.exit_pad = plate_exit(self, cell, x, y, top_net, "above", tab)

        # bottom plate landing, and no other net under the plate
        mim = shapes_of(cell, self.layer("MIM"))[0].moved(x, y)
        self.plate_pad = plate_landing(self, self.snap(mim.left + LANDING, up=True), self.snap(mim.top - LANDING), bottom_net)
        plate = plate.moved(x, y)
        for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
            self.reserve(layer, plate, bottom_net)
        return plate + self.exit_pad.box

    def draw_trunks(self, nets):
        """A Metal3 trunk from the pin of each net up its corridor, with a landing at the top that takes the pin's
        place among the router's terminals."""
        width = self.rules.metal("Metal3").width + 100
        for lane in (one for one in self.corridors if one.net in nets):
            pin = next(one for one in self.terminals if one.net == lane.net and one.layer == "Metal3" and one.box.center().x == lane.x)
            self.terminals.remove(pin)
            self.draw("Metal3", db.Box(lane.x - width // 2, pin.box.top - width, lane.x + width // 2, lane.top), lane.net)
            half = self.pad_half["Metal3"]
            self.terminal(lane.net, "Metal3", db.Box(lane.x - half[0], lane.top - half[1], lane.x + half[0], lane.top + half[1]))

    def record(self):
        """Units of every matched role, as the symmetry check counts them."""
        units = {}
        for group, members in self.matched().items():
            for member, device in members.items():
                units[f"match.{group}.{member}"] = device.m
        return units


def roles(gds_path, cell=CELL):
    return read_roles(gds_path, cell)


def draw(sizing, netlist_path, cell=CELL):
    """Every device, ring, tap and pin of the OTA, with the terminals the router must join."""
    circuit = schematic.read(netlist_path, cell)
    ota = Ota(sizing, circuit)
    groups = ota.matched()
    grouped = {device.name for members in groups.values() for device in members.values()}
    pmos_groups = {group: members for group, members in groups.items() if next(iter(members.values())).model == PMOS}
    nmos_groups = {group: members for group, members in groups.items() if next(iter(members.values())).model == NMOS}
    sources = [device for device in circuit.of_model(PMOS) if device.name not in grouped]
    nmos = [device for device in circuit.of_model(NMOS) if device.name not in grouped]

    # transistors, top down
    top, blocks = 0, []
    if sources:
        blocks.append(ota.draw_sources(sources, 0, top))
        top = blocks[-1].bottom - BLOCK_GAP
    for group, members in pmos_groups.items():
        blocks.append(ota.draw_pmos_group(group, members, 0, top))
        top = blocks[-1].bottom - BLOCK_GAP
    if nmos or nmos_groups:
        blocks.append(ota.draw_nmos(nmos_groups, nmos, 0, top))
    if not blocks:
        raise LayoutError(f"{circuit.name} holds no hv transistor to draw")
    column = db.Box()
    for block in blocks:
        column += block
        ota.draw("ThickGateOx", block.enlarged(OXIDE_MARGIN, OXIDE_MARGIN))

    # resistor standing beside the rings with its foot level with theirs, and the capacitor under them
    body = ota.resistor_cell().bbox()
    top = column.bottom + body.height()
    beside = [block for block in blocks if block.top > column.bottom and block.bottom < top]
    left = max([column.right - body.width()] + [block.right + BLOCK_GAP for block in beside])
    resistor = ota.draw_resistor(left, top)
    near = ota.resistor_pads[ota.one(CAPACITOR).nets[0]].box.center().x
    capacitor = ota.draw_capacitor(resistor.left - BLOCK_GAP, column.bottom - BLOCK_GAP, near)
    whole = column + resistor + capacitor

    # The inputs rise in lanes of their own up the left side to the pair's gate row, on trunks drawn here, and the
    # router only joins the trunks' tops to the gates. Left to the router, INP ran 27 um beside D2 down the
    # middle of the column, with 3.4 fF between them.
    gates = {device.nets[1] for members in pmos_groups.values() for device in members.values()}
    inputs = [pin for pin in circuit.pins if pin in gates]
    rows = [pads["gate"].box.center().y for pads in ota.pads.values() if pads["gate"].net in inputs]
    for index, pin in enumerate(reversed(inputs)):
        ota.corridors.append(Corridor(pin, ota.snap(column.left - PIN_PITCH // 2) - index * PIN_PITCH,
                                      max(rows) + 2 * index * ota.grid))
    ota.draw_pins(whole.bottom - BLOCK_GAP, whole.center().x)
    ota.draw_trunks(inputs)
    return ota


def build(sizing, netlist_path, gds_path, cell=CELL):
    ota = draw(sizing, netlist_path, cell)
    ota.route()
    ota.save(gds_path, cell, transistor_dummies=ota.dummies, units=ota.record())
    return ota
