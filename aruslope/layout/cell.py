"""Drawing, transistor tiles, rings, pins and routing shared by the cell generators."""

import dataclasses
import math
import re
from pathlib import Path

import klayout.db as db

from .. import pcells
from ..pcells import shapes_of
from . import schematic

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
TRANSISTORS = {NMOS: "nmosHV", PMOS: "pmosHV"}
DUMMY = "dummy"

# GDS keeps only numbered properties, so the role of every device instance is stored under attribute 1.
ROLE = 1

# kit rules used around the devices, in nm
M1_SPACE = 180
CONT_SPACE = 180
VIA1 = 190
METAL2_AREA = 144000     # nm2, so a landing that the router leaves at once by Via2 is legal alone

# drawing choices, in nm
WIDE_SPACE = 240         # metal beside a wide line
TILE_PITCH = 2000        # tile to tile along a row, a multiple of the router pitch
ROW_PITCH = 3000         # row to row, a multiple of the router pitch
UNIT_SPACE = 800         # Activ to Activ in a matched row, which keeps the pSD of two PMOS units apart (pSD.b)
GUARD_CLEARANCE = 900    # device tile to the inner edge of its tap
TAP = 780                # ptap1 bar width
NTAP = 1000              # ntap1 bar width (NBL.a)
WELL_MARGIN = 620        # n-well beyond the PMOS tiles and the ntap bars
TAP_GAP = 1500           # PMOS tiles to the ntap bar below them
PIN = (600, 600)
PIN_PITCH = 2000


class LayoutError(ValueError):
    pass


@dataclasses.dataclass
class Terminal:
    net: str
    layer: str
    box: db.Box


@dataclasses.dataclass(frozen=True)
class Corridor:
    """A lane from a landing down to the foot of its pin, which tiles and other nets keep off."""

    net: str
    x: int
    top: int


def via_array(centre, count, size, space):
    """Boxes of a count x count via array centred on a point."""
    span = count * size + (count - 1) * space
    x0, y0 = centre[0] - span // 2, centre[1] - span // 2
    return [db.Box(x0 + i * (size + space), y0 + j * (size + space), x0 + i * (size + space) + size,
                   y0 + j * (size + space) + size) for i in range(count) for j in range(count)]


def square(centre, side):
    return db.Box(centre[0] - side // 2, centre[1] - side // 2, centre[0] + side - side // 2, centre[1] + side - side // 2)


def balanced(count, widest):
    """Tiles in a row of at most widest, so that the rows come out about equally full."""
    return min(widest, math.ceil(count / math.ceil(count / widest)))


def unit_order(units):
    """Members' units in one row, mirror-symmetric about its middle: A B B A, or A B B A A B B A for four each.

    units maps each member to its unit count, the first member at the ends. One member may have an odd
    count, and it takes the middle site.
    """
    if not units:
        raise LayoutError("a matched row needs at least one member")
    for name, count in units.items():
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name) or name == DUMMY:
            raise LayoutError(f"{name!r} cannot name a matched member")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LayoutError(f"member {name} has {count!r} units, not a positive whole number")
    odd = [name for name, count in units.items() if count % 2]
    if len(odd) > 1:
        raise LayoutError(f"{', '.join(odd)} have odd unit counts, and only one of them can take the middle of a row")

    # Each pass over the members runs the other way, so that neighbours pair up as in A B B A.
    left = {name: count // 2 for name, count in units.items()}
    half, names = [], list(left)
    while any(left.values()):
        for name in names:
            if left[name]:
                half.append(name)
                left[name] -= 1
        names.reverse()
    return tuple(half + odd + half[::-1])


def clear_corners(inner, pcell, width):
    """inner, lengthened downwards until the end contacts of a ring's side bars keep Cnt.b to the contacts of its
    top and bottom bars.

    The PCell centres its contacts along a bar, so the end contacts of a side bar come 70 to 235 nm from its
    ends. An ntap1 bar 1 um wide has its contacts 80 nm from its long edges, and about one ring height in six
    broke Cnt.b.
    """
    probe = pcells.new_layout()
    cont = pcells.layer(probe, "Cont")
    across = pcells.device(probe, pcell, w=pcells.microns(4 * width * 1e-9), l=pcells.microns(width * 1e-9))
    edge = min(box.bottom for box in shapes_of(across, cont))
    for extra in range(0, 400, 10):
        side = pcells.device(probe, pcell, w=pcells.microns(width * 1e-9), l=pcells.microns((inner.height() + extra) * 1e-9))
        contacts = shapes_of(side, cont)
        if not contacts or edge + min(box.bottom for box in contacts) >= CONT_SPACE:
            return db.Box(inner.left, inner.bottom - extra, inner.right, inner.top)
    raise LayoutError(f"no length of the {pcell} side bars near {inner.height()} nm keeps their contacts {CONT_SPACE} nm "
                      "from the corners")


def read_roles(gds_path, cell):
    """(role, x, y) of every device instance in a built GDS, with x and y in nm."""
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {gds_path}: {error}") from None
    if not layout.has_cell(cell):
        raise LayoutError(f"{gds_path} has no cell {cell}")
    found = []
    for instance in layout.cell(cell).each_inst():
        role = instance.property(ROLE)
        if role is not None:
            found.append((role, instance.trans.disp.x, instance.trans.disp.y))
    return found


class Generator:
    """A cell being drawn from its subcircuit: its layout, top cell, router terminals and placed devices."""

    def __init__(self, circuit):
        self.circuit = circuit
        self.layout = pcells.new_layout()
        self.top = self.layout.create_cell(circuit.name)
        self.terminals = []
        self.metal = {name: {} for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")}
        self.reserved = {name: {} for name in ("Metal1", "Metal2", "Metal3", "Metal4")}
        self.placement = {}
        self.corridors = []
        try:
            from . import router as routing
            from . import rules
        except ImportError as error:
            raise LayoutError(f"the router is not available ({error})") from None
        self.routing, self.rules = routing, rules.sg13g2()
        probe = routing.Router(self.rules, db.Box(0, 0, 10000, 10000))
        self.grid, self.metal2_pad = probe.pitch, probe.pad_half[1]
        self.pad_half = dict(zip(routing.METALS, probe.pad_half))
        self.pads = {}
        self.wired = set()
        self.routed = None

    # drawing and nets

    def layer(self, name):
        return pcells.layer(self.layout, name)

    def draw(self, layer, box, net=None):
        self.top.shapes(self.layer(layer)).insert(box)
        if layer in self.metal:
            self.block(layer, box, net)

    def block(self, layer, shapes, net):
        """Record metal that the router must avoid, or may join when it is on the same net."""
        self.metal[layer].setdefault(net, db.Region()).insert(shapes)

    def reserve(self, layer, shapes, net):
        """Record space that only the net's routes may use, with no metal drawn in it."""
        self.reserved[layer].setdefault(net, db.Region()).insert(shapes)

    def place(self, cell, x, y, role, name=None):
        instance = self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        instance.set_property(ROLE, role)
        if name:
            self.placement[name] = instance
        return instance

    def terminal(self, net, layer, box):
        found = Terminal(net, layer, box)
        self.terminals.append(found)
        self.draw(layer, box, net)
        return found

    # transistor tiles

    def transistors(self, model):
        found = []
        for device in self.circuit.of_model(model):
            if device.m != 1 or schematic.number(device.parameters.get("ng", "1")) != 1:
                raise LayoutError(f"{device.name}: only single devices with one finger are drawn (m=1, ng=1)")
            found.append(device)
        bulks = {device.nets[3] for device in found}
        if len(bulks) > 1:
            raise LayoutError(f"the {model} devices have more than one bulk net: {sorted(bulks)}")
        return found, bulks.pop() if bulks else None

    def snap(self, value, up=False):
        step = self.grid
        return -((-value) // step) * step if up else (value // step) * step

    def gate_rise(self, channel):
        """Gate landing row above the source and drain row, for a channel width in nm."""
        return self.snap(350 + channel + 220, up=True)

    def landing(self, net, x, y):
        """Via1 at a router node with the router's own Metal2 pad on it, so the router joins it cleanly."""
        self.draw("Via1", square((x, y), VIA1), net)
        half_x, half_y = self.metal2_pad
        half_y = max(half_y, -(-METAL2_AREA // (4 * half_x)) + 5)
        return self.terminal(net, "Metal2", db.Box(x - half_x, y - half_y, x + half_x, y + half_y))

    def transistor_cell(self, device):
        if device.model not in TRANSISTORS:
            raise LayoutError(f"{device.name}: no tile for a {device.model}")
        return pcells.device(self.layout, TRANSISTORS[device.model], w=pcells.microns(device.value("w")),
                             l=pcells.microns(device.value("l")), ng="1")

    def role_of(self, device):
        return device.name.lower().removeprefix("x")

    def tile(self, device, x, y, flip=False, role=None, name=None, bare=()):
        """One transistor with its source and drain landed on router nodes (x, y) and (x + 2 grid, y), and its gate
        contacted above the channel and landed on the node row above, at x + grid. A flipped tile has its drain
        on the right. A side named in bare ("drain" or "source") gets its Metal1 but no landing. The pads are kept
        under name, by default the device's."""
        cell = self.transistor_cell(device)
        strips = shapes_of(cell, self.layer("Metal1"))
        strips = sorted({(box.left, box.right): box for box in strips}.values(), key=lambda box: box.left)
        if len(strips) != 2:
            raise LayoutError(f"{TRANSISTORS[device.model]} drew {len(strips)} Metal1 strips, not a source and a drain")
        gate = shapes_of(cell, self.layer("GatPoly"))[0]
        channel = cell.bbox_per_layer(self.layer("Activ")).height()
        grid = self.grid
        gate_x = x + grid
        x0, y0 = gate_x - (gate.left + gate.right) // 2, y + 350
        name = name or device.name
        self.place(cell, x0, y0, role or self.role_of(device), name)
        strips = [box.moved(x0, y0) for box in strips]

        pads = {}
        sides = [(device.nets[0], "drain"), (device.nets[2], "source")]
        if flip:
            sides.reverse()
        for box, (net, side), via_x in zip(strips, sides, (x, x + 2 * grid)):
            self.block("Metal1", box, net)
            self.draw("Metal1", db.Box(min(box.left, via_x - 145), y - 145, max(box.right, via_x + 145), y0 + 60), net)
            if side not in bare:
                pads[side] = self.landing(net, via_x, y)

        # gate contact, as wide as the spacing to the source and drain strips allows
        top = y0 + channel
        half = min(145, gate_x - strips[0].right - M1_SPACE, strips[1].left - gate_x - M1_SPACE)
        if half < VIA1 // 2 + 10:
            raise LayoutError(f"{device.name}: no room for a gate contact between its source and drain")
        gate_y = y + self.gate_rise(channel)
        self.draw("GatPoly", db.Box(x0 + gate.left, top, x0 + gate.right, top + 370))
        self.draw("Cont", db.Box(gate_x - 80, top + 140, gate_x + 80, top + 300))
        # Where the landing row falls just above the channel, the patch is stretched upwards to the area rule.
        fine = self.rules.grid
        height = -(-self.rules.metal("Metal1").area // (2 * half * fine)) * fine
        reach = max(gate_y + 145, top + 90 + height)
        self.draw("Metal1", db.Box(gate_x - half, top + 90, gate_x + half, reach), device.nets[1])
        pads["gate"] = self.landing(device.nets[1], gate_x, gate_y)
        self.pads[name] = pads
        return db.Box(x - 145, y - 145, x + 2 * grid + 145, reach) + cell.bbox().moved(x0, y0)

    # rows of tiles

    def per_row(self, devices, widest):
        return balanced(len(devices), widest)

    def order(self, devices, per_row):
        """Devices in the order they fill the rows, None for an empty slot."""
        return list(devices)

    def flipped(self, device, devices):
        return False

    def tiled(self, device):
        """Called after each tile of rows_of is drawn."""

    def rows_of(self, devices, left, right, top):
        """Place devices in rows below top, centred between left and right; returns the box the tiles take. No
        tile is placed on a pin corridor."""
        widest = max(1, (right - left) // TILE_PITCH)
        per_row = self.per_row(devices, widest)
        ordered = self.order(devices, per_row)
        rise = max(self.gate_rise(round(device.value("w") * 1e9)) for device in devices) + 145
        base = self.snap((left + right) // 2 - (per_row * TILE_PITCH) // 2) + TILE_PITCH // 2 - self.grid
        columns = [base + slot * TILE_PITCH for slot in range(per_row)]
        extent = db.Box()
        row, queue = 0, list(ordered)
        while queue:
            free = [x for x in columns if not any(x <= corridor.x <= x + 2 * self.grid for corridor in self.corridors)]
            if not free:
                raise LayoutError("the pin corridors leave no room for the tiles")
            y = self.snap(top - rise) - row * ROW_PITCH
            for x in free:
                if not queue:
                    break
                device = queue.pop(0)
                if device is None:
                    continue
                extent += self.tile(device, x, y, flip=self.flipped(device, devices))
                self.tiled(device)
            row += 1
        return extent

    # matched rows

    def unit_pitch(self, device):
        """Tile to tile in a matched row: TILE_PITCH, or more for a device whose active area is too long for it.
        The landings and the active area are both centred on the gate, so the wider of them sets the gap."""
        active = self.transistor_cell(device).bbox_per_layer(self.layer("Activ")).width()
        return max(TILE_PITCH, self.snap(active + UNIT_SPACE, up=True))

    def unit_row(self, group, members, centre, top):
        """Units of matched devices in one row below top, centred on centre, in the order of unit_order with a
        dummy unit at each end; returns the box the tiles take.

        members maps each member name to its device, whose m gives the unit count. A unit carries the role
        match.GROUP.MEMBER. The dummies have their drain, gate and source on the bulk net, so that LVS drops
        them as shorted devices. The tiles left of the middle are flipped, so that every drain faces the
        middle and the two units of each mirror pair face opposite ways.
        """
        if not isinstance(group, str) or not re.fullmatch(r"\w+", group):
            raise LayoutError(f"{group!r} cannot name a matched group")
        devices = list(members.values())
        if not devices:
            raise LayoutError(f"matched group {group} has no members")
        if len({device.name for device in devices}) < len(devices):
            raise LayoutError(f"matched group {group} names one device for two members")
        first = devices[0]
        for device in devices:
            if device.model not in TRANSISTORS:
                raise LayoutError(f"{device.name} in matched group {group} is a {device.model}, not a transistor")
            if schematic.number(device.parameters.get("ng", "1")) != 1:
                raise LayoutError(f"{device.name}: matched units are drawn with one finger (ng=1)")
            same = (device.model, device.nets[3], device.value("w"), device.value("l"))
            if same != (first.model, first.nets[3], first.value("w"), first.value("l")):
                raise LayoutError(f"{device.name} and {first.name} in matched group {group} differ in model, bulk or size")
        order = unit_order({member: device.m for member, device in members.items()})

        bulk = first.nets[3]
        dummy = schematic.Device(f"{group}.{DUMMY}", first.model, (bulk,) * 4,
                                 {"w": first.parameters["w"], "l": first.parameters["l"], "ng": "1"}, first.line)
        slots = [(dummy, DUMMY)] + [(members[member], f"match.{group}.{member}") for member in order] + [(dummy, DUMMY)]
        pitch = self.unit_pitch(first)
        # The well or oxide of a PCell can reach above the gate landing, and the row must stay below top.
        reach = 350 + self.transistor_cell(first).bbox().top
        rise = max(self.gate_rise(round(first.value("w") * 1e9)) + 145, reach)
        x0 = self.snap(centre - (len(slots) - 1) * pitch // 2 - self.grid)
        y = self.snap(top - rise)

        extent, counts = db.Box(), {}
        for index, (device, role) in enumerate(slots):
            counts[device.name] = counts.get(device.name, 0) + 1
            name = f"{device.name}.{counts[device.name]}"
            extent += self.tile(device, x0 + index * pitch, y, flip=index < len(slots) // 2, role=role, name=name)
        return extent

    def matched_group(self, group, members, centre, top):
        """A matched row with its ring tied to the row's bulk net, a p+ ring for NMOS and an n-well ring for
        PMOS, the ring's top edge at top; returns the ring's outer box or the well."""
        if not members:
            raise LayoutError(f"matched group {group} has no members")
        first = next(iter(members.values()))
        nmos = first.model == NMOS
        width = TAP if nmos else NTAP + WELL_MARGIN
        row_top = top - width - GUARD_CLEARANCE
        tiles = self.unit_row(group, members, centre, row_top)
        inner = db.Box(tiles.left - GUARD_CLEARANCE, tiles.bottom - GUARD_CLEARANCE, tiles.right + GUARD_CLEARANCE,
                       row_top + GUARD_CLEARANCE)
        return self.guard_ring(inner, first.nets[3]) if nmos else self.well_ring(inner, first.nets[3])

    # taps and wells

    def tap_ring(self, inner, net, pcell, width):
        """A ring of four tap bars of a PCell around inner, with Metal1 joined at the corners."""
        inner = clear_corners(inner, pcell, width)
        outer = inner.enlarged(width, width)
        bars = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom), db.Box(outer.left, inner.top, outer.right, outer.top),
                db.Box(outer.left, inner.bottom, inner.left, inner.top), db.Box(inner.right, inner.bottom, outer.right, inner.top)]
        # The frame is inset no further than the Metal1 of any bar. A 1 um ntap1 bar draws its Metal1 30 nm and
        # 80 nm from its edges, and a frame inset by 90 nm left 10 nm slivers and notches at the corners (M1.b).
        inset = 90
        for bar in bars:
            cell = pcells.device(self.layout, pcell, w=pcells.microns(bar.width() * 1e-9), l=pcells.microns(bar.height() * 1e-9))
            self.place(cell, bar.left, bar.bottom, "tap")
            metal = cell.bbox_per_layer(self.layer("Metal1"))
            inset = min(inset, metal.left, metal.bottom, bar.width() - metal.right, bar.height() - metal.top)
        frame = db.Region(outer.enlarged(-inset, -inset)) - db.Region(inner.enlarged(inset, inset))
        self.top.shapes(self.layer("Metal1")).insert(frame)
        self.block("Metal1", frame, net)
        self.terminals.append(Terminal(net, "Metal1", bars[1].enlarged(-inset, -inset)))
        return outer

    def guard_ring(self, inner, net):
        """A p+ ring of four ptap1 bars around inner; returns its outer edge."""
        return self.tap_ring(inner, net, "ptap1", TAP)

    def well_ring(self, inner, net):
        """An n-well over inner and a ring of four ntap1 bars around it; returns the well."""
        outer = self.tap_ring(inner, net, "ntap1", NTAP)
        well = outer.enlarged(WELL_MARGIN, WELL_MARGIN)
        self.draw("NWell", well)
        return well

    def pmos_well(self, tiles, top, net):
        """An n-well over PMOS tiles that reach up to top, with an ntap1 bar below them; returns the well."""
        bar = db.Box(tiles.left, tiles.bottom - TAP_GAP - NTAP, tiles.right, tiles.bottom - TAP_GAP)
        cell = pcells.device(self.layout, "ntap1", w=pcells.microns(bar.width() * 1e-9), l=pcells.microns(NTAP * 1e-9))
        self.place(cell, bar.left, bar.bottom, "tap")
        strip = shapes_of(cell, self.layer("Metal1"))[0].moved(bar.left, bar.bottom)
        self.block("Metal1", strip, net)
        self.terminals.append(Terminal(net, "Metal1", strip))
        well = db.Box(tiles.left - WELL_MARGIN, bar.bottom - WELL_MARGIN, tiles.right + WELL_MARGIN, top + WELL_MARGIN)
        self.draw("NWell", well)
        return well

    # pins

    def draw_pins(self, top, centre):
        """A row of Metal3 pins below everything, centred on centre; a pin with a corridor sits at its foot."""
        y = self.snap(top - PIN[1])
        fixed = {corridor.net: corridor for corridor in self.corridors}
        others = [pin for pin in self.circuit.pins if pin not in fixed]
        spots, x = [], self.snap(centre - ((len(others) + len(fixed)) * PIN_PITCH) // 2)
        while len(spots) < len(others):
            if all(abs(x - corridor.x) >= PIN_PITCH for corridor in fixed.values()):
                spots.append(x)
            x += PIN_PITCH
        for pin, x in list(zip(others, spots)) + [(pin, corridor.x) for pin, corridor in fixed.items()]:
            box = db.Box(x - PIN[0] // 2, y - PIN[1] // 2, x + PIN[0] // 2, y + PIN[1] // 2)
            self.terminal(pin, "Metal3", box)
            self.top.shapes(self.layer("Metal3.pin")).insert(box)
            self.top.shapes(self.layer("Metal3.text")).insert(db.Text(pin, db.Trans(x, y)))
        for pin, found in fixed.items():
            x = found.x
            # One free track on each side, so no other net runs along the pin wire on the next track.
            half = 2 * self.grid - self.metal2_pad[0] - WIDE_SPACE
            corridor = db.Box(x - half, y - PIN[1] // 2, x + half, found.top)
            for layer in ("Metal2", "Metal3", "Metal4"):
                self.reserve(layer, corridor, pin)

            # Metal1 too, or the router runs other nets right under the pin wire, but not across the taps
            # that the corridor crosses or the lanes of another pin.
            taps = db.Region()
            for shapes in (self.metal["Metal1"], self.reserved["Metal1"]):
                for net, region in shapes.items():
                    if net != pin:
                        taps += region
            lanes = db.Region(corridor) - taps.sized(M1_SPACE)
            if not lanes.is_empty():
                self.reserve("Metal1", lanes, pin)
        return y - PIN[1] // 2

    # routing and output

    def route(self, order=None):
        margin = 2 * self.grid
        box = self.top.bbox()
        area = db.Box(self.snap(box.left - margin) - self.grid // 2, self.snap(box.bottom - margin) - self.grid // 2,
                      self.snap(box.right + margin, up=True) + self.grid // 2, self.snap(box.top + margin, up=True) + self.grid // 2)
        engine = self.routing.Router(self.rules, area)
        for layer, nets in self.metal.items():
            for net, region in nets.items():
                engine.block(layer, region.merged(), net=net)
        for layer, nets in self.reserved.items():
            for net, region in nets.items():
                engine.reserve(layer, region.merged(), net)
        for terminal in self.terminals:
            if terminal.net not in self.wired:
                engine.terminal(terminal.net, terminal.layer, terminal.box)
        self.routed = engine.route(order=order)
        engine.draw(self.layout, self.top, self.routed)
        return self.routed

    def finish(self):
        self.top.shapes(self.layer("prBoundary")).insert(self.top.bbox())

    def write(self, gds_path):
        gds_path = Path(gds_path)
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(gds_path), options)

    def save(self, gds_path, cell, capacitor_dummies=0, transistor_dummies=0, units=None):
        """Finish the cell, write its GDS and the placement record that the symmetry check reads beside it."""
        from .symmetry import write_record

        self.finish()
        self.write(gds_path)
        write_record(gds_path, cell, capacitor_dummies=capacitor_dummies, transistor_dummies=transistor_dummies,
                     units=units or {})
