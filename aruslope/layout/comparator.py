"""Layout of aru_comp: the latch mirrored about its input pair in common centroid, the buffers and the output latch."""

import klayout.db as db

from . import schematic
from .cell import (GUARD_CLEARANCE, NMOS, NTAP, PIN_PITCH, PMOS, TAP, WELL_MARGIN, Corridor, Generator, LayoutError,
                   read_roles)
from .ota import Ota, device_section, same

CELL = "aru_comp"
TAIL = "tail"

# Mirror pairs of each row from the pair's axis outwards, the left device first. The X side of the latch is
# on the left, and the output latch half that its buffer drives sits on the same side. The NMOS ring holds the
# latch row above the pair and the tail row below it, whose pairs stand outside the tail's units.
PMOS_ROWS = ((("M11", "M13"), ("M19", "M15"), ("M20", "M16")),
             (("M5", "M6"), ("M7", "M8"), ("M9", "M10")))
LATCH_ROW = (("M3", "M4"), ("M12", "M14"), ("M21", "M17"))
TAIL_ROW = (("M22", "M18"),)

# drawing choices, in nm
ROW_GAP = 1500           # tile to tile between rows in one ring
BLOCK_GAP = 2000         # ring to ring, wider than the 1.8 um between wells of two nets (NW.b1)
OXIDE_MARGIN = 300


def comparator_section(sizing):
    """The comparator section of the sizing, checked for the fields the layout reads."""
    return device_section(sizing, "comparator")


class Comparator(Generator):
    """The comparator being drawn: rows mirrored about the input pair, in an n-well ring and a p+ ring."""

    # shared with the OTA
    matched = Ota.matched
    record = Ota.record
    draw_trunks = Ota.draw_trunks

    def __init__(self, sizing, circuit):
        super().__init__(circuit)
        self.section = comparator_section(sizing)
        self.roles = {}
        self.units = {}
        self.axis = None
        self.inputs = ()
        self.outputs = ()
        self.dummies = 0
        self.check_netlist()

    def role_of(self, device):
        return self.roles[device.name]

    # netlist against the sizing

    def check_netlist(self):
        parts = {name.lower(): (name, part) for name, part in self.section["devices"].items()}
        for device in self.circuit.devices:
            if device.model not in (NMOS, PMOS):
                raise LayoutError(f"{device.name} is a {device.model}, and the comparator draws hv transistors only")
            _, part = parts.pop(device.name.lower().removeprefix("x"), (None, None))
            if part is None:
                raise LayoutError(f"{device.name} has no entry in the sizing; rebuild the netlist")
            if (device.model != part["model"] or not same(device.value("w"), part["w"]) or not same(device.value("l"), part["l"])
                    or device.m != part["m"]):
                raise LayoutError(f"{device.name} is {device.model} w={device.parameters['w']} l={device.parameters['l']} "
                                  f"m={device.m}, and the sizing differs; rebuild the netlist")
            if schematic.number(device.parameters.get("ng", "1")) != 1:
                raise LayoutError(f"{device.name}: only single-finger units are drawn (ng=1)")
            self.roles[device.name] = part["role"]
        if parts:
            raise LayoutError(f"the sizing lists {', '.join(sorted(name for name, _ in parts.values()))}, which the netlist lacks; "
                              "rebuild the netlist")

    def device(self, name):
        try:
            return self.circuit.device(f"X{name}")
        except schematic.SchematicError:
            raise LayoutError(f"{self.circuit.name} has no device X{name}, which the floor plan places; rebuild the "
                              "netlist") from None

    def plan(self):
        """The PMOS rows, the latch row, the pair's group and members, the tail and the pairs beside it, with
        every device placed once."""
        groups = self.matched()
        if len(groups) != 1:
            raise LayoutError(f"the comparator draws one matched group, its input pair, and the sizing names {len(groups)}")
        group, members = next(iter(groups.items()))
        if len(members) != 2 or any(device.model != NMOS for device in members.values()):
            raise LayoutError(f"matched group {group} is not an NMOS pair")
        tails = [device for device in self.circuit.devices if self.roles[device.name] == TAIL]
        if len(tails) != 1 or tails[0].model != NMOS:
            raise LayoutError(f"the comparator needs one NMOS device with the role {TAIL}, and the sizing names {len(tails)}")
        pmos = [self.mirrored(row, PMOS) for row in PMOS_ROWS]
        latch, beside = self.mirrored(LATCH_ROW, NMOS), self.mirrored(TAIL_ROW, NMOS)

        placed = [device.name for row in pmos + [latch, beside] for pair in row for device in pair]
        placed += [device.name for device in members.values()] + [tails[0].name]
        twice = sorted({name for name in placed if placed.count(name) > 1})
        if twice:
            raise LayoutError(f"the floor plan places {', '.join(twice)} twice")
        missing = [device.name for device in self.circuit.devices if device.name not in placed]
        if missing:
            raise LayoutError(f"the floor plan does not place {', '.join(missing)}")
        return pmos, latch, group, members, tails[0], beside

    def mirrored(self, names, model):
        """The devices of a planned row, as mirror pairs of one model and unit count."""
        pairs = []
        for left, right in names:
            pair = (self.device(left), self.device(right))
            if any(device.model != model for device in pair):
                raise LayoutError(f"{pair[0].name} and {pair[1].name} are planned in the {model} ring, and one of them is "
                                  f"not a {model}")
            if pair[0].m != pair[1].m:
                raise LayoutError(f"{pair[0].name} and {pair[1].name} are mirror partners with {pair[0].m} and {pair[1].m} "
                                  "units")
            pairs.append(pair)
        return pairs

    # rows

    def span(self, device):
        """Height above and below its landing row that a tile of the device takes."""
        bound = self.transistor_cell(device).bbox()
        return max(self.gate_rise(round(device.value("w") * 1e9)) + 145, 350 + bound.top), max(145, -350 - bound.bottom)

    def unit(self, device, x, y, flip=False):
        self.units[device.name] = self.units.get(device.name, 0) + 1
        name = device.name if device.m == 1 else f"{device.name}.{self.units[device.name]}"
        return self.tile(device, x, y, flip=flip, name=name)

    def mirror_row(self, pairs, top, centre=None):
        """Units of mirror pairs in a row below top, the left units flipped so that every drain faces the axis, and
        a centre device on the axis; returns the box the tiles take. Each pair is one unit a side."""
        devices = [device for pair in pairs for device in pair] + ([centre] if centre else [])
        pitch = max(self.unit_pitch(device) for device in devices)
        y = self.snap(top - max(self.span(device)[0] for device in devices))
        grid = self.grid
        extent = db.Box()
        # first offset that lands both units on nodes
        if centre is None:
            offset = pitch // 2
            while (self.axis + offset) % grid:
                offset += grid // 2
        else:
            if self.axis % grid:
                raise LayoutError(f"{centre.name} has an odd unit count, and the axis at {self.axis} nm is off the "
                                  f"{grid} nm router grid")
            extent += self.unit(centre, self.axis - grid, y)
            offset = pitch
        for left, right in pairs:
            extent += self.unit(left, self.axis - offset - grid, y, flip=True)
            extent += self.unit(right, self.axis + offset - grid, y)
            offset += pitch
        return extent

    def rows(self, rows, top):
        extent = db.Box()
        for pairs in rows:
            tiles = self.mirror_row([unit for left, right in pairs for unit in [(left, right)] * left.m], top)
            extent += tiles
            top = tiles.bottom - ROW_GAP
        return extent

    def pair_row(self, group, members, top):
        """The matched row, its middle on the axis; returns the box the tiles take."""
        before = set(self.pads)
        tiles = self.unit_row(group, members, self.axis, top)
        gates = [self.pads[name]["gate"].box.center().x for name in set(self.pads) - before]
        if min(gates) + max(gates) != 2 * self.axis:
            raise LayoutError(f"matched group {group} came out centred at {(min(gates) + max(gates)) / 2:g} nm, off the "
                              f"axis at {self.axis} nm")
        self.dummies += 2
        return tiles

    def symmetric(self, tiles, top):
        """The inside of a ring around tiles, centred on the axis, its top at top."""
        half = max(self.axis - tiles.left, tiles.right - self.axis) + GUARD_CLEARANCE
        return db.Box(self.axis - half, tiles.bottom - GUARD_CLEARANCE, self.axis + half, top)

    # blocks

    def draw_pmos(self, rows, top):
        """Every PMOS in one n-well ring tied to their bulk; returns the well."""
        bulks = {device.nets[3] for row in rows for pair in row for device in pair}
        if len(bulks) != 1:
            raise LayoutError(f"the PMOS devices have the bulks {sorted(bulks)}, and their ring ties one net")
        row_top = top - NTAP - WELL_MARGIN - GUARD_CLEARANCE
        tiles = self.rows(rows, row_top)
        return self.well_ring(self.symmetric(tiles, row_top + GUARD_CLEARANCE), bulks.pop())

    def draw_nmos(self, latch, group, members, tail, beside, top):
        """The latch row, the pair and the tail row from the top in one p+ ring tied to their bulk; returns the ring."""
        devices = [device for pair in latch + beside for device in pair] + list(members.values()) + [tail]
        bulks = {device.nets[3] for device in devices}
        if len(bulks) != 1:
            raise LayoutError(f"the NMOS devices have the bulks {sorted(bulks)}, and their ring ties one net")
        row_top = top - TAP - GUARD_CLEARANCE
        tiles = self.rows([latch], row_top)
        pair = self.pair_row(group, members, tiles.bottom - ROW_GAP)
        tiles += pair
        units = [(tail, tail)] * (tail.m // 2) + [unit for left, right in beside for unit in [(left, right)] * left.m]
        tiles += self.mirror_row(units, pair.bottom - ROW_GAP, tail if tail.m % 2 else None)
        return self.guard_ring(self.symmetric(tiles, row_top + GUARD_CLEARANCE), bulks.pop())


def roles(gds_path, cell=CELL):
    return read_roles(gds_path, cell)


def draw(sizing, netlist_path, cell=CELL):
    """Every device, ring, tap and pin of the comparator, with the terminals the router must join."""
    comparator = Comparator(sizing, schematic.read(netlist_path, cell))
    pmos, latch, group, members, tail, beside = comparator.plan()

    # The axis is where unit_row puts the middle of the pair when asked to centre it there, a node or half a
    # node of the router grid, so that every mirror pair lands on nodes.
    first = next(iter(members.values()))
    slots = sum(device.m for device in members.values()) + 2
    comparator.axis = (slots - 1) * comparator.unit_pitch(first) // 2 % comparator.grid

    well = comparator.draw_pmos(pmos, 0)
    ring = comparator.draw_nmos(latch, group, members, tail, beside, well.bottom - BLOCK_GAP)
    comparator.outputs = tuple(device.nets[0] for device in latch[0])
    for block in (well, ring):
        comparator.draw("ThickGateOx", block.enlarged(OXIDE_MARGIN, OXIDE_MARGIN))

    # The inputs rise in lanes of their own beside the p+ ring, INP on the left and INM on the right, to the
    # pair's gate row, on trunks drawn here, and the router only joins the trunks' tops to the gates.
    gates = {device.nets[1] for device in members.values()}
    inputs = [pin for pin in comparator.circuit.pins if pin in gates]
    if len(inputs) != 2:
        raise LayoutError(f"the pair's gates are on {sorted(gates)}, and the comparator takes two of its pins there")
    row = max(pads["gate"].box.center().y for pads in comparator.pads.values() if pads["gate"].net in inputs)
    lane = comparator.snap(ring.left - PIN_PITCH // 2)
    comparator.corridors += [Corridor(inputs[0], lane, row), Corridor(inputs[1], 2 * comparator.axis - lane, row)]
    comparator.inputs = tuple(inputs)
    # draw_pins starts its row as if the lanes' pins stood in it too, so the centre given here moves right by
    # them, and the other pins come out about the axis.
    comparator.draw_pins(ring.bottom - BLOCK_GAP, comparator.axis + (len(inputs) + 1) * PIN_PITCH // 2)
    comparator.draw_trunks(inputs)
    return comparator


def build(sizing, netlist_path, gds_path, cell=CELL):
    comparator = draw(sizing, netlist_path, cell)
    # The latch outputs go first, and the inputs after them with INM first. Routed in this order, X and Y
    # came out within 0.15 fF of each other, and the wiring of INP and INM to P and Q within 0.05 fF; with
    # INP and INM first, the inputs differed there by 0.45 fF.
    comparator.route(order=list(comparator.outputs) + list(reversed(comparator.inputs)))
    comparator.save(gds_path, cell, transistor_dummies=comparator.dummies, units=comparator.record())
    return comparator
