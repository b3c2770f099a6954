"""Layout of aru_comp: every device and wire mirrored about the axis of its input pair, drawn as a cross-quad."""

import klayout.db as db

from . import schematic
from .cell import (DUMMY, GUARD_CLEARANCE, NMOS, NTAP, PIN, PIN_PITCH, PMOS, TAP, WELL_MARGIN, Corridor, Generator,
                   LayoutError, Terminal, read_roles, square)
from .ota import Ota, device_section, same, sized

CELL = "aru_comp"
TAIL = "tail"

# Mirror pairs of each row from the pair's axis outwards, the left device first. The X side of the latch is
# on the left, and the output latch half that its buffer drives sits on the same side. The NMOS ring holds the
# latch row, the pair's two rows and the tail row, whose pairs stand outside the tail's units.
PMOS_ROWS = ((("M11", "M13"), ("M19", "M15"), ("M20", "M16")),
             (("M5", "M6"), ("M7", "M8"), ("M9", "M10")))
LATCH_ROW = (("M3", "M4"), ("M12", "M14"), ("M21", "M17"))
TAIL_ROW = (("M22", "M18"),)

# drawing choices, in nm
ROW_GAP = 1500           # tile to tile between rows in one ring
BLOCK_GAP = 2000         # ring to ring, wider than the 1.8 um between wells of two nets (NW.b1)
OXIDE_MARGIN = 300

# drawing choices, in router pitches
PAIR_ROWS = 11           # upper to lower landing row of the pair, room for the source strap and two crossovers
TAIL_DROP = 8            # lower landing row of the pair to the tail's


def comparator_section(sizing):
    """The comparator section of the sizing, checked for the fields the layout reads."""
    return device_section(sizing, "comparator")


class Piece:
    """Metal of one net drawn by the generator, kept apart so that the router takes it as one terminal."""

    def __init__(self, generator, net):
        self.generator = generator
        self.net = net
        self.shapes = {}

    def add(self, layer, box):
        self.generator.draw(layer, box, self.net)
        self.shapes.setdefault(layer, db.Region()).insert(box)

    def wire(self, layer, start, end):
        """Metal of the least width from one grid point to another along one axis."""
        half = self.generator.rules.metal(layer).width // 2
        (x0, y0), (x1, y1) = start, end
        if x0 != x1 and y0 != y1:
            raise LayoutError(f"a {layer} wire of {self.net} from {start} to {end} is not straight")
        self.add(layer, db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    def via(self, cut, x, y):
        """A cut with the router's pads on the metals on both sides of it."""
        rule = self.generator.rules.cut(cut)
        self.add(cut, square((x, y), rule.size))
        for layer in (rule.below, rule.above):
            half_x, half_y = self.generator.pad_half[layer]
            self.add(layer, db.Box(x - half_x, y - half_y, x + half_x, y + half_y))

    def touches(self, terminal):
        shapes = self.shapes.get(terminal.layer)
        return shapes is not None and not shapes.interacting(db.Region(terminal.box)).is_empty()


class Comparator(Generator):
    """The comparator being drawn: rows mirrored about the input pair, in two n-well rings and a p+ ring, and
    wiring mirrored about the same axis."""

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
        self.dummies = 0
        self.levels = {}
        self.partner = {}
        self.pieces = []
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
            self.roles[device.name] = sized(device, part)["role"]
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
        units = {device.m for device in members.values()}
        if units != {2}:
            raise LayoutError(f"matched group {group} has {' and '.join(str(device.m) for device in members.values())} units, "
                              "and its cross-quad takes two of each")
        tails = [device for device in self.circuit.devices if self.roles[device.name] == TAIL]
        if len(tails) != 1 or tails[0].model != NMOS:
            raise LayoutError(f"the comparator needs one NMOS device with the role {TAIL}, and the sizing names {len(tails)}")
        if tails[0].m % 2:
            raise LayoutError(f"the tail {tails[0].name} has {tails[0].m} units, and the mirrored wiring takes them in pairs")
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

        pairs = [pair for row in pmos + [latch, beside] for pair in row]
        pairs += [tuple(members[name] for name in sorted(members)), (tails[0], tails[0])]
        self.partner = self.partners(pairs)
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

    def partners(self, pairs):
        """Each net's image in the mirror, from the terminals of the mirror pairs; a net on the axis is its own."""
        partner = {}
        for left, right in pairs:
            for first, second in zip(left.nets, right.nets):
                for net, image in ((first, second), (second, first)):
                    if partner.setdefault(net, image) != image:
                        raise LayoutError(f"{net} mirrors onto both {partner[net]} and {image}, so the wiring cannot be "
                                          "mirrored")
        return partner

    def image(self, net):
        return self.partner.get(net, net)

    # rows

    def span(self, device):
        """Height above and below its landing row that a tile of the device takes."""
        bound = self.transistor_cell(device).bbox()
        return max(self.gate_rise(round(device.value("w") * 1e9)) + 145, 350 + bound.top), max(145, -350 - bound.bottom)

    def unit(self, device, x, y, flip=False):
        self.units[device.name] = self.units.get(device.name, 0) + 1
        name = device.name if device.m == 1 else f"{device.name}.{self.units[device.name]}"
        return self.tile(device, x, y, flip=flip, name=name)

    def mirror_row(self, pairs, top):
        """Units of mirror pairs in a row below top, the left units flipped so that every drain faces the axis;
        returns the box the tiles take. Each pair is one unit a side."""
        devices = [device for pair in pairs for device in pair]
        pitch = max(self.unit_pitch(device) for device in devices)
        y = self.snap(top - max(self.span(device)[0] for device in devices))
        grid = self.grid
        extent = db.Box()
        # first offset that lands both units on nodes
        offset = pitch // 2
        while (self.axis + offset) % grid:
            offset += grid // 2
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

    def quad(self, group, members, top):
        """The pair as a cross-quad, A B over B A with a dummy at each end of both rows; returns the box the
        tiles take.

        The upper row has its drains towards the axis and the lower row away from it, so that every column
        of landings holds one net above and the other below, and the pair's drains cross the axis between
        the rows."""
        first, second = (members[name] for name in sorted(members))
        if first.nets[3] != second.nets[3] or any(not same(first.value(key), second.value(key)) for key in ("w", "l")):
            raise LayoutError(f"{first.name} and {second.name} in matched group {group} differ in bulk or size")
        pitch = self.unit_pitch(first)
        if (pitch // 2) % self.grid:
            raise LayoutError(f"the pair's units at a {pitch} nm pitch do not land on the {self.grid} nm router grid")
        bulk = first.nets[3]
        dummy = schematic.Device(f"{group}.{DUMMY}", first.model, (bulk,) * 4,
                                 {"w": first.parameters["w"], "l": first.parameters["l"], "ng": "1"}, first.line)
        rise = max(self.gate_rise(round(first.value("w") * 1e9)) + 145, 350 + self.transistor_cell(first).bbox().top)
        upper = self.snap(top - rise)
        lower = upper - PAIR_ROWS * self.grid
        roles = {first.name: f"match.{group}.{sorted(members)[0]}", second.name: f"match.{group}.{sorted(members)[1]}",
                 dummy.name: DUMMY}

        extent, counts = db.Box(), {}
        for y, inner, inward in ((upper, (first, second), True), (lower, (second, first), False)):
            slots = ((dummy, -3), (inner[0], -1), (inner[1], 1), (dummy, 3))
            for device, side in slots:
                counts[device.name] = counts.get(device.name, 0) + 1
                flip = (side < 0) == inward
                x = self.axis + side * pitch // 2 - self.grid
                extent += self.tile(device, x, y, flip=flip, role=roles[device.name], name=f"{device.name}.{counts[device.name]}")
        self.dummies += 4
        self.levels.update(upper=upper, lower=lower)
        return extent

    def symmetric(self, tiles, top):
        """The inside of a ring around tiles, centred on the axis, its top at top."""
        half = max(self.axis - tiles.left, tiles.right - self.axis) + GUARD_CLEARANCE
        return db.Box(self.axis - half, tiles.bottom - GUARD_CLEARANCE, self.axis + half, top)

    # blocks

    def draw_pmos(self, rows, top):
        """The PMOS of rows in one n-well ring tied to their bulk; returns the well."""
        bulks = {device.nets[3] for row in rows for pair in row for device in pair}
        if len(bulks) != 1:
            raise LayoutError(f"the PMOS devices of one ring have the bulks {sorted(bulks)}, and the ring ties one net")
        row_top = top - NTAP - WELL_MARGIN - GUARD_CLEARANCE
        tiles = self.rows(rows, row_top)
        return self.well_ring(self.symmetric(tiles, row_top + GUARD_CLEARANCE), bulks.pop())

    def draw_nmos(self, latch, group, members, tail, beside, top):
        """The latch row, the pair's cross-quad and the tail row from the top in one p+ ring tied to their bulk;
        returns the ring."""
        devices = [device for pair in latch + beside for device in pair] + list(members.values()) + [tail]
        bulks = {device.nets[3] for device in devices}
        if len(bulks) != 1:
            raise LayoutError(f"the NMOS devices have the bulks {sorted(bulks)}, and their ring ties one net")
        row_top = top - TAP - GUARD_CLEARANCE
        tiles = self.rows([latch], row_top)
        self.levels["latch"] = max(y for _, y, _ in self.landings({latch[0][0].name}, "drain"))
        tiles += self.quad(group, members, tiles.bottom - ROW_GAP)
        units = [(tail, tail)] * (tail.m // 2) + [unit for left, right in beside for unit in [(left, right)] * left.m]
        landing = self.levels["lower"] - TAIL_DROP * self.grid
        row = self.mirror_row(units, landing + max(self.span(device)[0] for pair in units for device in pair))
        if row.top + ROW_GAP > tiles.bottom:
            raise LayoutError(f"the tail row reaches {row.top} nm, closer than {ROW_GAP} nm to the pair at {tiles.bottom} nm")
        self.levels["tail"] = landing
        return self.guard_ring(self.symmetric(tiles + row, row_top + GUARD_CLEARANCE), bulks.pop())

    # wiring drawn here

    def landings(self, names, side):
        """Centres of the side landings of the named tiles, as (x, y, net)."""
        return [(pads[side].box.center().x, pads[side].box.center().y, pads[side].net)
                for name, pads in self.pads.items() if name.split(".")[0] in names or name.rsplit(".", 1)[0] in names]

    def innermost(self, names, side, net):
        """The landing of net nearest the axis on each side among the named tiles, left first."""
        found = [(x, y) for x, y, found_net in self.landings(names, side) if found_net == net]
        left = [spot for spot in found if spot[0] < self.axis]
        right = [spot for spot in found if spot[0] > self.axis]
        if not left or not right:
            raise LayoutError(f"{net} has no {side} landing of {', '.join(sorted(names))} on both sides of the axis")
        pair = max(left), min(right)
        if pair[0][0] + pair[1][0] != 2 * self.axis or pair[0][1] != pair[1][1]:
            raise LayoutError(f"the {side} landings of {net} at {pair[0]} and {pair[1]} are not mirrored about the axis")
        return pair

    def piece(self, net):
        found = Piece(self, net)
        self.pieces.append(found)
        return found

    def draw_source(self, members, tail):
        """The common source on the axis: a Metal3 strap over the upper row's sources, a Metal2 spine down the
        axis, and Metal2 straps over the lower row's sources and the inner tail drains."""
        net = tail.nets[0]
        pair = {device.name for device in members.values()}
        grid, axis = self.grid, self.axis
        upper, lower = self.levels["upper"], self.levels["lower"]
        top = [spot for spot in self.landings(pair, "source") if spot[1] == upper]
        bottom = [spot for spot in self.landings(pair, "source") if spot[1] == lower]
        if {spot[2] for spot in top + bottom} != {net} or len(top) != 2 or len(bottom) != 2:
            raise LayoutError(f"the pair's sources are not two a row on {net}")
        source = self.piece(net)
        strap = upper - grid
        for x, y, _ in top:
            source.wire("Metal2", (x, y), (x, strap))
            source.via("Via2", x, strap)
        source.wire("Metal3", (min(x for x, _, _ in top), strap), (max(x for x, _, _ in top), strap))
        source.via("Via2", axis, strap)
        drains = self.innermost({tail.name}, "drain", net)
        source.wire("Metal2", (axis, strap), (axis, drains[0][1]))
        source.wire("Metal2", (min(x for x, _, _ in bottom), lower), (max(x for x, _, _ in bottom), lower))
        source.wire("Metal2", drains[0], drains[1])

    def draw_clock(self, tail, pin):
        """The clock up the axis from its pin on Metal3 to a Metal3 strap over the inner tail gates."""
        net = tail.nets[1]
        gates = self.innermost({tail.name}, "gate", net)
        if pin.net != net or pin.box.center().x != self.axis:
            raise LayoutError(f"the {net} pin is not on the axis at {self.axis} nm")
        clock = self.piece(net)
        y = gates[0][1]
        clock.wire("Metal3", (self.axis, pin.box.center().y), (self.axis, y))
        clock.wire("Metal3", gates[0], gates[1])
        for x, _ in gates:
            clock.via("Via2", x, y)

    def crossover(self, first, second, outer, inner, y):
        """first and second swap sides of the axis at row y: first leaves the left half at outer nm from the
        axis and comes back at inner, second the other way round. Each runs on Metal3 one pitch off y, first
        above and second below, with Metal2 drops to y, so that the two are mirror images but for the track."""
        if outer == inner or min(outer, inner) < self.grid:
            raise LayoutError(f"a crossover of {first} and {second} needs two distinct columns off the axis, not {outer} and "
                              f"{inner} nm")
        pieces = []
        for net, out, back, track in ((first, outer, inner, y + self.grid), (second, inner, outer, y - self.grid)):
            crossing = self.piece(net)
            pieces.append(crossing)
            left, right = self.axis - out, self.axis + back
            crossing.wire("Metal3", (left, track), (right, track))
            for x in (left, right):
                crossing.wire("Metal2", (x, y), (x, track))
                crossing.via("Via2", x, track)
            half_x, half_y = self.pad_half["Metal2"]
            for x in (left, right):
                end = db.Box(x - half_x, y - half_y, x + half_x, y + half_y)
                crossing.add("Metal2", end)
                self.terminals.append(Terminal(net, "Metal2", end))
        return pieces

    def draw_crossovers(self, members, latches, output_pair, well, ring):
        """The nets that cross the axis: each latch output to the gates of the other side in the gate rows of
        both latch pairs, the output latch between the rings, the pair's drains between its rows, and the
        inputs in the lower gate row of the pair."""
        grid = self.grid
        # The two crossings of the latch outputs run opposite ways up, so that the output on the upper track
        # in one row is on the lower track in the other. Both the same way up left 0.07 fF between X and Y.
        for index, pair in enumerate(latches):
            left = pair[0]
            drain, gate = (self.landings({left.name}, side)[0] for side in ("drain", "gate"))
            ends = [(drain[2], self.axis - drain[0]), (gate[2], self.axis - gate[0])]
            if index % 2:
                ends.reverse()
            self.crossover(ends[0][0], ends[1][0], ends[0][1], ends[1][1], gate[1])
        # The output latch crosses between the rings, in columns outside the pair's.
        drain, gate = output_pair[0].nets[:2]
        self.crossover(drain, gate, 9 * grid, 10 * grid, self.snap((well.bottom + ring.top) // 2))

        first, second = (members[name] for name in sorted(members))
        drains = {net: self.axis - x for x, _, net in self.landings({first.name, second.name}, "drain") if x < self.axis}
        self.crossover(first.nets[0], second.nets[0], drains[first.nets[0]], drains[second.nets[0]],
                       self.levels["upper"] - 4 * grid)
        self.draw_inputs(first, second)

    def draw_inputs(self, first, second):
        """The inputs cross the axis in the lower gate row of the pair. Each drops to its crossover from its
        gate in the upper row on Metal4, outside the columns of the pair's drains and sources, which it would
        otherwise run beside on Metal2."""
        grid = self.grid
        high = {net: (x, y) for x, y, net in self.landings({first.name, second.name}, "gate") if y > self.levels["upper"]}
        if len(high) != 2 or sum(x for x, _ in high.values()) != 2 * self.axis:
            raise LayoutError("the pair's upper gates are not one of each input, mirrored about the axis")
        # The drops run one unit pitch from the axis, halfway between the units and the dummies.
        inner = abs(high[first.nets[1]][0] - self.axis)
        lower = max(y for _, y, _ in self.landings({first.name}, "gate") if y < self.levels["upper"])
        pieces = self.crossover(first.nets[1], second.nets[1], 2 * inner, inner, lower)
        half = self.rules.metal("Metal3").space
        for piece in pieces:
            x, y = high[piece.net]
            drop = 2 * x - self.axis
            piece.via("Via2", x, y)
            piece.wire("Metal3", (x, y), (drop, y))
            piece.via("Via3", drop, y)
            piece.wire("Metal4", (drop, y), (drop, lower))
            piece.via("Via3", drop, lower)
            piece.via("Via2", drop, lower)
            # The stacked vias leave a Metal3 pad below the area rule, so a patch that keeps the space rule
            # to both crossover tracks makes it up.
            side = grid - self.rules.metal("Metal3").width // 2 - half - 10
            width = -(-self.rules.metal("Metal3").area // (2 * side) // 10) * 10
            piece.add("Metal3", db.Box(drop - width // 2, lower - side, drop + width // 2, lower + side))

    def draw_images(self):
        """A bare copy of every pin off the axis at its mirror image, on the image's net, so that the mirrored
        wiring reaches the pin from both sides."""
        for terminal in list(self.terminals):
            if terminal.layer != "Metal3" or terminal.net not in self.circuit.pins:
                continue
            if any(corridor.net == terminal.net for corridor in self.corridors):
                continue
            centre = terminal.box.center()
            if centre.x <= self.axis:
                continue
            image = terminal.box.transformed(self.flip())
            if any(other.layer == "Metal3" and other.box.overlaps(image) for other in self.terminals):
                raise LayoutError(f"the image of the {terminal.net} pin lands on another pin")
            self.terminal(self.image(terminal.net), "Metal3", image)

    # mirrored routing

    def flip(self):
        return db.Trans(db.Trans.M90, db.Vector(2 * self.axis, 0))

    def half(self):
        """The left half of the routing area, its last column of nodes one pitch left of the axis."""
        margin = 2 * self.grid
        box = self.top.bbox()
        return db.Box(self.snap(box.left - margin) - self.grid // 2, self.snap(box.bottom - margin) - self.grid // 2,
                      self.axis - self.grid // 2, self.snap(box.top + margin, up=True) + self.grid // 2)

    def half_terminals(self, area):
        """Terminals the router joins in the left half: those left of the axis, with ties cut back to the half.

        A drawn piece that lands on a device of the left half joins that landing to its net already, across
        the axis or along the piece itself, so the landings on it are left out. A net with other terminals
        keeps one of them, so that the router joins the rest to the piece."""
        landings = [terminal for pads in self.pads.values() for terminal in pads.values() if terminal.box.right < self.axis]
        landed = [piece for piece in self.pieces if any(piece.touches(terminal) for terminal in landings)]
        kept, joins, taken = [], {}, set()
        for terminal in self.terminals:
            box = terminal.box
            if box.right > area.right:
                if box.left > area.right - self.grid:
                    continue
                box = db.Box(box.left, box.bottom, area.right, box.top)
            found = Terminal(terminal.net, terminal.layer, box)
            on = [piece for piece in self.pieces if piece.net == found.net and piece.touches(found)]
            if any(piece in landed for piece in on):
                for piece in on:
                    joins.setdefault(id(piece), found)
                continue
            if on and all(id(piece) in taken for piece in on):
                continue
            taken.update(id(piece) for piece in on)
            kept.append(found)
        nets = {terminal.net for terminal in kept}
        kept += [terminal for terminal in joins.values() if terminal.net in nets]
        return kept

    def route(self, order=None):
        """Route the left half with every shape of the cell and its mirror image as obstacles, then draw the
        routes again mirrored about the axis on the image nets."""
        area = self.half()
        flip = self.flip()
        engine = self.routing.Router(self.rules, area)
        for layer, nets in self.metal.items():
            for net, region in nets.items():
                engine.block(layer, region.merged(), net=net)
                engine.block(layer, region.merged().transformed(flip), net=None if net is None else self.image(net))
        for layer, nets in self.reserved.items():
            for net, region in nets.items():
                engine.reserve(layer, region.merged(), net)
                engine.reserve(layer, region.merged().transformed(flip), self.image(net))
        for terminal in self.half_terminals(area):
            engine.terminal(terminal.net, terminal.layer, terminal.box)
        # Metal4 over the pair is kept for the inputs' drops, so that no other net runs above the pair's drains.
        pair = db.Box(self.axis - 8 * self.grid - self.grid // 2, self.levels["tail"] + 4 * self.grid + self.grid // 2,
                      self.axis, self.levels["latch"] - self.grid // 2)
        engine.reserve("Metal4", db.Region(pair), self.inputs[0])
        routed = engine.route(order=order)
        engine.draw(self.layout, self.top, routed)

        self.routed = {}
        for net, shapes in routed.items():
            for layer, region in shapes.items():
                self.top.shapes(self.layer(layer)).insert(region.transformed(flip))
                for owner, drawn in ((net, region), (self.image(net), region.transformed(flip))):
                    self.routed.setdefault(owner, {}).setdefault(layer, db.Region())
                    self.routed[owner][layer] += drawn
        for piece in self.pieces:
            for layer, region in piece.shapes.items():
                self.routed.setdefault(piece.net, {}).setdefault(layer, db.Region())
                self.routed[piece.net][layer] += region
        return self.routed


def roles(gds_path, cell=CELL):
    return read_roles(gds_path, cell)


def draw(sizing, netlist_path, cell=CELL):
    """Every device, ring, tap, pin and drawn net of the comparator, with the terminals the router must join."""
    comparator = Comparator(sizing, schematic.read(netlist_path, cell))
    pmos, latch, group, members, tail, beside = comparator.plan()
    comparator.axis = 0

    # the buffers and the output latch in a well of their own on DVDD, above the latch PMOS on AVDD
    outputs = comparator.draw_pmos(pmos[:1], 0)
    well = comparator.draw_pmos(pmos[1:], outputs.bottom - BLOCK_GAP)
    ring = comparator.draw_nmos(latch, group, members, tail, beside, well.bottom - BLOCK_GAP)
    for block in (outputs, well, ring):
        comparator.draw("ThickGateOx", block.enlarged(OXIDE_MARGIN, OXIDE_MARGIN))

    # The inputs rise in lanes of their own beside the p+ ring, INP on the left and INM on the right, to the
    # upper gate row of the pair, on trunks drawn here, and the router only joins each trunk's top to the gate
    # of its input in that row.
    first, second = (members[name] for name in sorted(members))
    inputs = [first.nets[1], second.nets[1]]
    if any(pin not in comparator.circuit.pins for pin in inputs):
        raise LayoutError(f"the pair's gates are on {sorted(inputs)}, and the comparator takes two of its pins there")
    row = max(y for _, y, net in comparator.landings({first.name}, "gate") if net == inputs[0])
    lane = comparator.snap(ring.left - PIN_PITCH // 2)
    comparator.corridors += [Corridor(inputs[0], lane, row), Corridor(inputs[1], 2 * comparator.axis - lane, row)]
    comparator.inputs = tuple(inputs)

    # The other pins start on the axis, the clock first, so that it rises straight to the tail.
    others = [pin for pin in comparator.circuit.pins if pin not in inputs]
    if others[0] != tail.nets[1]:
        raise LayoutError(f"the first pin after the inputs is {others[0]}, and the clock {tail.nets[1]} must take the axis")
    centre = comparator.axis + len(comparator.circuit.pins) * PIN_PITCH // 2
    comparator.draw_pins(ring.bottom - BLOCK_GAP, centre)
    comparator.draw_trunks(inputs)
    pin = next(terminal for terminal in comparator.terminals if terminal.net == others[0] and terminal.layer == "Metal3"
               and terminal.box.width() == PIN[0])

    comparator.draw_source(members, tail)
    comparator.draw_clock(tail, pin)
    comparator.draw_crossovers(members, [pmos[1][0], latch[0]], pmos[0][-1], well, ring)
    comparator.draw_images()
    return comparator


def build(sizing, netlist_path, gds_path, cell=CELL):
    comparator = draw(sizing, netlist_path, cell)
    comparator.route()
    comparator.save(gds_path, cell, transistor_dummies=comparator.dummies, units=comparator.record())
    return comparator
