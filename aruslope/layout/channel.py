"""Layout of aru_channel: the integrator, the pump, the comparator and the logic placed around a routing channel."""

import math
from pathlib import Path

import klayout.db as db

from .. import pcells
from . import comparator, integrator, logic, pump, schematic
from .cell import GUARD_CLEARANCE, M1_SPACE, PIN, ROLE, TAP, Generator, LayoutError, Terminal, read_roles

CELL = "aru_channel"
INPUT = "IN"
GROUND = "VSS"
SWITCHING = ("CK", "COMP", "PUMP", "PUMP_EN", "RECH_EN", "RECH_ENB", "RST", "RSTN")
# Every net inside these cells is digital, so the input is measured against their whole outline.
DIGITAL_CELLS = (comparator.CELL, logic.CELL)
PARTS = {integrator.CELL: integrator, pump.CELL: pump, comparator.CELL: comparator, logic.CELL: logic}

# pins at the left end, near the pump's trim pins and the integrator's reference
LEFT_PINS = ("VINTREF", "IBIAS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4")

ROUTED = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}

# drawing choices, in nm
CELL_GAP = 1000          # ring to cell along the top row, with the wells of two nets 1.8 um apart (NW.b1)
CORNER_ROOM = 400        # more than a ring grows downwards to clear its corner contacts
OUTLINE = 100            # routing frame outside the block's outline
PIN_HOLE = 200           # around a subcell's pin in a reserved strip, which leaves the pin its own node
PART_KEEP = 1000         # beyond a subcell's pins, where no channel route goes
INPUT_CLEARANCE = 1500   # least distance from the input's wiring to a switching net's metal, layer by layer

# drawing choices, in router pitches
BAND_SIDE = 3            # free tracks on either side of the input's run along the channel
LANE_SIDE = 2            # free tracks on either side of the input's rise to the pump
CHANNEL_ROWS = 6         # input run to the foot of the top row


def tap_overhang():
    """How far a ptap1 bar's PCell reaches beyond its drawn box, which the ring's outer edge must leave room for."""
    probe = pcells.new_layout()
    bar = pcells.device(probe, "ptap1", w=pcells.microns(TAP * 1e-9), l=pcells.microns(4 * TAP * 1e-9))
    return max(0, -bar.bbox().left, -bar.bbox().bottom)


class Channel(Generator):
    """The channel being drawn from its four drawn and routed cells."""

    def __init__(self, circuit, netlist_path):
        super().__init__(circuit)
        self.instances = {}
        for model in PARTS:
            found = circuit.of_model(model)
            if len(found) != 1:
                raise LayoutError(f"{circuit.name} holds {len(found)} {model} instances, and the channel places one")
            self.instances[model] = found[0]
        others = sorted({device.model for device in circuit.devices} - set(PARTS))
        if others:
            raise LayoutError(f"{circuit.name} holds {', '.join(others)}, which the channel does not place")
        self.outsides = {}
        for model, instance in self.instances.items():
            pins = schematic.read(netlist_path, model).pins
            if len(instance.nets) != len(pins):
                raise LayoutError(f"{instance.name} joins {len(instance.nets)} nets, and {model} has {len(pins)} pins")
            self.outsides[model] = dict(zip(pins, instance.nets))
        joined = {net for instance in self.instances.values() for net in instance.nets}
        loose = [pin for pin in circuit.pins if pin not in joined]
        if loose:
            raise LayoutError(f"the channel pins {', '.join(loose)} reach no subcell")
        for pin in (INPUT, GROUND):
            if pin not in circuit.pins:
                raise LayoutError(f"{circuit.name} has no pin {pin}")
        self.pins = {}

    def outside(self, model):
        return self.outsides[model]

    # subcells

    def place_part(self, part, trans):
        """Copy a drawn and routed cell into the channel under trans, with its metal near its pins as obstacles on
        the channel's nets and a keep-out over the rest; returns its pins as {pin of the part: box}."""
        model = part.circuit.name
        instance = self.instances[model]
        if len(instance.nets) != len(part.circuit.pins):
            raise LayoutError(f"{instance.name} joins {len(instance.nets)} nets, and the drawn {model} has "
                              f"{len(part.circuit.pins)} pins")
        outside = dict(zip(part.circuit.pins, instance.nets))
        cell = self.layout.create_cell(part.top.name)
        cell.copy_tree(part.top)
        placed = self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        placed.set_property(ROLE, instance.name.lower().removeprefix("x"))
        self.placement[instance.name] = placed

        pins = {}
        boxes = [shape.box for shape in part.top.shapes(part.layer("Metal3.pin")).each() if shape.is_box()]
        for shape in part.top.shapes(part.layer("Metal3.text")).each():
            if not shape.is_text() or shape.text.string not in outside:
                continue
            for box in boxes:
                if box.contains(shape.text.trans.disp.to_p()):
                    pins[shape.text.string] = box
        if set(pins) != set(part.circuit.pins):
            raise LayoutError(f"the drawn {model} has pins for {sorted(pins)}, not for every pin of {instance.name}")

        bound = part.top.bbox()
        keep = db.Box(bound.left, max(box.top for box in pins.values()) + PART_KEEP, bound.right, bound.top)
        near = (db.Region(bound) - db.Region(keep)).sized(PART_KEEP)
        prefix = f"{instance.name}/"
        shapes = {}
        for layer in ROUTED:
            for net, region in part.metal.get(layer, {}).items():
                shapes.setdefault(layer, {}).setdefault(net, db.Region()).insert(region)
        for net, layers in (part.routed or {}).items():
            for layer, region in layers.items():
                shapes.setdefault(layer, {}).setdefault(net, db.Region()).insert(region)
        for layer, nets in shapes.items():
            for net, region in nets.items():
                region = region.merged().interacting(near)
                if not region.is_empty():
                    self.block(layer, region.transformed(trans), outside.get(net, prefix + net if net else None))
        for layer in METALS:
            self.reserve(layer, keep.transformed(trans), instance.name)

        placed_pins = {}
        for pin, box in pins.items():
            placed_pins[pin] = box.transformed(trans)
            self.terminals.append(Terminal(outside[pin], "Metal3", placed_pins[pin]))
        self.pins[model] = placed_pins
        return placed_pins

    def ring(self, body, left=None, right=None, terminal="top"):
        """A p+ ring on the ground net around a placed subcell, its outer left and right edges at left and right
        when given; the router joins it on the side named by terminal."""
        inner = body.enlarged(GUARD_CLEARANCE, GUARD_CLEARANCE)
        overhang = tap_overhang()
        if left is not None:
            inner.left = left + overhang + TAP
        if right is not None:
            inner.right = right - overhang - TAP
        count = len(self.terminals)
        outer = self.guard_ring(inner, GROUND)
        if terminal == "bottom":
            top = self.terminals[count]
            inset = outer.top - top.box.top
            self.terminals[count] = Terminal(GROUND, "Metal1", db.Box(outer.left + inset, outer.bottom + inset,
                                                                      outer.right - inset, outer.bottom + TAP - inset))
        return outer

    # the input

    def keep_input(self, band_y, left, right, ring):
        """Reserve the input's run along the channel at band_y from left to right, above the integrator's ring,
        its drops to the integrator's pins and its rise to the pump's, so that other nets cross it only on Metal4,
        at right angles."""
        grid = self.grid
        band = db.Box(left, band_y - BAND_SIDE * grid, right, band_y + BAND_SIDE * grid)

        # Between the integrator's pins and the band no net runs along, so the input keeps to the band and does
        # not take the short way past the other pins of the row. Each pin keeps its own node.
        pins = self.pins[integrator.CELL].values()
        owner = self.instances[integrator.CELL].name
        holes = db.Region([box.enlarged(PIN_HOLE, PIN_HOLE) for box in pins])
        bottom = min(box.bottom for box in pins) - grid
        self.reserve("Metal3", db.Region(db.Box(left, bottom, right, band.bottom)) - holes, owner)
        self.reserve("Metal1", db.Region(db.Box(left, bottom, right, ring.top - TAP - M1_SPACE)) - holes, owner)
        for layer in ("Metal2", "Metal3"):
            self.reserve(layer, band, INPUT)
        self.reserve("Metal1", db.Box(band.left, max(band.bottom, ring.top + M1_SPACE), band.right, band.top), INPUT)

        for model, pin in ((integrator.CELL, "INM"), (integrator.CELL, "SUM")):
            box = self.pins[model][pin]
            x = box.center().x
            drop = db.Box(x - LANE_SIDE * grid, box.top, x + LANE_SIDE * grid, band.bottom)
            for layer in ("Metal2", "Metal3"):
                self.reserve(layer, drop, INPUT)
        # The rise to the pump leaves Metal1 and Metal3 to the nets that cross it.
        box = self.pins[pump.CELL]["IN"]
        x = box.center().x
        rise = db.Box(x - LANE_SIDE * grid, band.top, x + LANE_SIDE * grid, box.bottom)
        for layer in ("Metal2", "Metal4"):
            self.reserve(layer, rise, INPUT)

    # pins

    def draw_pin(self, net, x, y):
        box = db.Box(x - PIN[0] // 2, y - PIN[1] // 2, x + PIN[0] // 2, y + PIN[1] // 2)
        self.terminal(net, "Metal3", box)
        self.top.shapes(self.layer("Metal3.pin")).insert(box)
        self.top.shapes(self.layer("Metal3.text")).insert(db.Text(net, db.Trans(x, y)))
        return box

    def side_order(self, nets, edge):
        """Nets in the order their pins stack up an edge: the integrator's nets first, nearest the edge lowest,
        then the top row's, farthest from the edge lowest, so that the runs to the edge nest."""
        below = set(self.outside(integrator.CELL).values())

        def key(net):
            reach = min(abs(terminal.box.center().x - edge) for terminal in self.terminals
                        if terminal.net == net and terminal.layer == "Metal3")
            return (0, reach) if net in below else (1, -reach)

        return sorted(nets, key=key)

    # routing

    def route(self, order=None):
        """Route inside the block's outline: the frame around it is kept out."""
        box = self.top.bbox()
        # The frame starts just outside the outline, so that a pin on the edge keeps its node.
        frame = db.Region(box.enlarged(4 * self.grid, 4 * self.grid)) - db.Region(box.enlarged(OUTLINE, OUTLINE))
        for layer in METALS:
            self.reserve(layer, frame, "(outside)")
        return super().route(order=order or [INPUT])


def roles(gds_path, cell=CELL):
    return read_roles(gds_path, cell)


def draw(sizing, netlist_path, cell=CELL):
    """The four cells drawn and routed, placed as subcells with their rings, the input's lanes and the pins."""
    channel = Channel(schematic.read(netlist_path, cell), netlist_path)
    outside = channel.outside(integrator.CELL)
    if outside.get("INM") != INPUT or outside.get("SUM") != INPUT:
        raise LayoutError(f"the integrator's INM and SUM are on {outside.get('INM')} and {outside.get('SUM')}, and the "
                          f"channel joins both as {INPUT}")
    if channel.outside(pump.CELL).get("IN") != INPUT:
        raise LayoutError(f"the pump's IN is not on the channel's {INPUT}")
    grid = channel.grid

    parts = {}
    holder = integrator.draw(sizing, netlist_path)
    holder.route(order=[holder.capacitor.nets[0]])
    parts[integrator.CELL] = holder
    for module in (pump, comparator, logic):
        part = module.draw(sizing, netlist_path)
        part.route()
        parts[module.CELL] = part
    for part in parts.values():
        part.finish()

    # integrator mirrored at the bottom with its pins facing up, in a ring whose sides fall on the pin columns
    body = parts[integrator.CELL].top.bbox()
    flip = db.Trans(db.Trans.M0, 0, 0)
    channel.place_part(parts[integrator.CELL], flip)
    placed = body.transformed(flip)
    half = PIN[0] // 2
    reach = GUARD_CLEARANCE + TAP + tap_overhang()
    left = channel.snap(placed.left - reach + half) - half
    right = channel.snap(placed.right + reach - half, up=True) + half
    ring = channel.ring(placed, left, right)

    # the input's run just above the ring, the top row above the channel
    band_y = channel.snap(ring.top + 2 * grid, up=True)
    floor = band_y + CHANNEL_ROWS * grid

    # top row: the pump mirrored, so that its switch drives face the logic, then the logic mirrored in its ring,
    # so that RST stands over the integrator's, then the comparator. Left of the pump the pins of the left end
    # stand up the edge, each reached by a lane of its own.
    pins = [pin for pin in channel.circuit.pins if pin != INPUT]
    lefts = [pin for pin in pins if pin in LEFT_PINS]
    bound = parts[pump.CELL].top.bbox()
    x = channel.snap(left + PIN[0] + (len(lefts) + 2) * grid + PART_KEEP + bound.right, up=True)
    y = channel.snap(floor - bound.bottom, up=True)
    channel.place_part(parts[pump.CELL], db.Trans(db.Trans.M90, x, y))
    edge = x - bound.left

    bound = parts[logic.CELL].top.bbox()
    skirt = GUARD_CLEARANCE + TAP + tap_overhang() + CORNER_ROOM
    x = channel.snap(edge + CELL_GAP + GUARD_CLEARANCE + TAP + bound.right, up=True)
    y = channel.snap(floor + skirt - bound.bottom, up=True)
    trans = db.Trans(db.Trans.M90, x, y)
    channel.place_part(parts[logic.CELL], trans)
    digital = channel.ring(bound.transformed(trans), terminal="bottom")

    bound = parts[comparator.CELL].top.bbox()
    x = channel.snap(digital.right + CELL_GAP - bound.left, up=True)
    y = channel.snap(floor - bound.bottom, up=True)
    channel.place_part(parts[comparator.CELL], db.Trans(x, y))
    if x + bound.right > right:
        raise LayoutError(f"the top row reaches {(x + bound.right) / 1000:g} um, past the integrator's ring at "
                          f"{right / 1000:g} um")

    # input lanes, then the pins: the input at the left end of the channel, the left pins beside the pump and the
    # others up the right edge from the channel
    sum_x = channel.pins[integrator.CELL]["SUM"].center().x
    channel.keep_input(band_y, left, sum_x + BAND_SIDE * grid, ring)
    channel.draw_pin(INPUT, left + half, band_y)
    # A ground line runs above the input's run, between it and the switch drives along the top row. Without it,
    # RECH_ENB coupled 0.4 fF into the input in a channel of four rows.
    shield_y = band_y + (BAND_SIDE + 1) * grid
    width = channel.rules.metal("Metal3").width
    channel.terminal(GROUND, "Metal3", db.Box(left + PIN[0] + grid, shield_y - width // 2, sum_x + BAND_SIDE * grid,
                                               shield_y + width // 2))
    for index, pin in enumerate(channel.side_order(lefts, left)):
        channel.draw_pin(pin, left + half, floor + (2 + 2 * index) * grid)
    rights = channel.side_order([pin for pin in pins if pin not in LEFT_PINS], right)
    for index, pin in enumerate(rights):
        channel.draw_pin(pin, right - half, band_y + (BAND_SIDE + 1 + 2 * index) * grid)
    return channel


def build(sizing, netlist_path, gds_path, cell=CELL):
    channel = draw(sizing, netlist_path, cell)
    channel.route()
    channel.save(gds_path, cell)
    return channel


# the input's clearance, measured on the built GDS

def _read(gds_path, cell):
    layout = db.Layout()
    path = Path(gds_path)
    try:
        if not path.is_file():
            raise OSError("no such file")
        layout.read(str(path))
    except (OSError, RuntimeError) as error:
        raise LayoutError(f"cannot read {gds_path} ({str(error).strip()})") from None
    if not layout.has_cell(cell):
        raise LayoutError(f"{gds_path} has no cell {cell}")
    return layout, layout.cell(cell)


def _nets(layout, top):
    """The metal of the whole hierarchy joined into nets, with the Metal3 labels at every level."""
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    regions = {}
    for name in ROUTED:
        regions[name] = db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS[name])))
        l2n.register(regions[name], name)
    labels = db.Texts(top.begin_shapes_rec(layout.layer(*pcells.LAYERS["Metal3.text"])))
    l2n.register(labels, "labels")
    for name in METALS:
        l2n.connect(regions[name])
    for cut, (below, above) in CUTS.items():
        l2n.connect(regions[cut])
        l2n.connect(regions[below], regions[cut])
        l2n.connect(regions[cut], regions[above])
    l2n.connect(regions["Metal3"], labels)
    l2n.extract_netlist()

    found = {}
    for text in labels.each():
        net = l2n.probe_net(regions["Metal3"], text.position())
        if net is not None:
            found.setdefault(text.string, {})[net.cluster_id] = net
    return l2n, regions, found


def _least(first, second, reach):
    """Least distance in nm between two regions, 0 when they touch, None when none is within reach."""
    if first.is_empty() or second.is_empty():
        return None
    if not first.interacting(second).is_empty():
        return 0
    pairs = first.separation_check(second, reach)
    return min((pair.distance() for pair in pairs.each()), default=None)


def input_clearance(gds_path, cell=CELL, net=INPUT, switching=SWITCHING, digital=DIGITAL_CELLS, reach=20000):
    """Least distance in nm from the input's wiring in the top cell to the metal of each switching net on the same
    layer, and to the outline of each digital cell, as {name: (distance, layer)}; None where nothing is within
    reach."""
    layout, top = _read(gds_path, cell)
    l2n, regions, found = _nets(layout, top)
    if net not in found:
        raise LayoutError(f"{gds_path}: no label {net} on Metal3 metal in {cell}")
    own = {}
    for name in METALS:
        shapes = db.Region(top.shapes(layout.layer(*pcells.LAYERS[name])))
        wire = db.Region()
        for one in found[net].values():
            wire += l2n.shapes_of_net(one, regions[name], True)
        own[name] = (shapes & wire).merged()
    if all(region.is_empty() for region in own.values()):
        raise LayoutError(f"{gds_path}: {cell} holds no wiring of {net} of its own")

    result = {}
    for other in switching:
        if other not in found:
            raise LayoutError(f"{gds_path}: no label {other} on Metal3 metal in {cell}")
        shared = set(found[other]) & set(found[net])
        if shared:
            result[other] = (0, "short")
            continue
        least = None
        for name in METALS:
            metal = db.Region()
            for one in found[other].values():
                metal += l2n.shapes_of_net(one, regions[name], True)
            distance = _least(own[name], metal.merged(), reach)
            if distance is not None and (least is None or distance < least[0]):
                least = (distance, name)
        result[other] = least or (None, "")

    wiring = db.Region()
    for region in own.values():
        wiring += region
    wiring.merge()
    for name in digital:
        outlines = [instance.bbox() for instance in top.each_inst() if instance.cell.name.split("$")[0] == name]
        if not outlines:
            raise LayoutError(f"{gds_path}: {cell} places no {name}")
        distances = [_least(wiring, db.Region(box), reach) for box in outlines]
        result[name] = (min(distances, key=lambda value: math.inf if value is None else value), "outline")
    return result


def input_findings(clearance, limit=INPUT_CLEARANCE, net=INPUT):
    """Messages for every name of an input_clearance result under the limit, the nearest first."""
    close = sorted((distance, name, layer) for name, (distance, layer) in clearance.items()
                   if distance is not None and distance < limit)
    return [f"{net} comes {distance / 1000:g} um from {name} on {layer}, under the {limit / 1000:g} um limit"
            for distance, name, layer in close]
