"""Grid Manhattan router on Metal1 to Metal4 for the analog cells and the capacitor array.

All four metals share one square grid whose pitch fits a via pad beside the via pad of another net, so nets
that hold different nodes never conflict, and shapes already in the cell act only through per-net masks of
usable nodes and edges. A terminal off the grid is reached from a nearby pad by a short stub or, when it is
small, by a patch of metal joining it to a pad corner. Nets are routed one at a time by A* on the 3-D grid, and
a net that finds no free path takes nodes from other nets, which are ripped up and routed again.
"""

import collections
import heapq

import klayout.db as db
import numpy as np

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
CUTS = ("Via1", "Via2", "Via3")

FREE = -1
EVERYONE = -2

CLEAR, TOUCH, BAD = 0, 1, 2

STEPS = ((1, 0), (-1, 0), (0, 1), (0, -1))


class RoutingError(RuntimeError):
    def __init__(self, message, nets=()):
        super().__init__(message)
        self.nets = tuple(nets)


def ceil_div(value, step):
    return -((-value) // step)


def owner_order(owner):
    """Sort key of a shape's owner, anonymous shapes first."""
    return -1 if owner is None else owner


def touches(first, second):
    return (first.left <= second.right and second.left <= first.right
            and first.bottom <= second.top and second.bottom <= first.top)


def region_of(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box)
    return region


def rectangles(region):
    """Boxes covering a region, one per trapezoid, so a Manhattan region is covered exactly."""
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]


def opened(region, width):
    """Parts of a region wider than width, as the deck finds them."""
    half = width // 2
    return region.sized(-half).sized(half)


class NetMasks:
    """What one net may use: nodes, pads, edges, the shapes its touching nodes draw and its terminal access."""

    def __init__(self, wire, pad, east, north):
        self.wire = wire
        self.pad = pad
        self.via = None
        self.east = east
        self.north = north
        self.extras = {}
        self.access = []
        self.terminals = []


class Router:
    def __init__(self, rules, area, pitch=None, directions="hvhv", wrong_way=3.0, via=4.0, metal1=2.0):
        if not isinstance(area, db.Box) or area.empty() or area.width() <= 0 or area.height() <= 0:
            raise ValueError(f"the routing area must be a non-empty klayout.db.Box, not {area!r}")
        if len(directions) != len(METALS) or set(directions) - set("hv"):
            raise ValueError(f"directions must give h or v for each of {', '.join(METALS)}, not {directions!r}")
        self.rules = rules
        self.area = db.Box(area)
        self.metals = [rules.metal(name) for name in METALS]
        self.cuts = [rules.cut(name) for name in CUTS]
        self.horizontal = [letter == "h" for letter in directions]
        grid = rules.grid
        for edge in (area.left, area.bottom, area.right, area.top):
            if edge % grid:
                raise ValueError(f"the routing area {area} is off the {grid} nm grid")

        # pad of each metal, long along the preferred direction
        self.half_wire = []
        self.pad_half = []
        for index, metal in enumerate(self.metals):
            along, across = 0, metal.width // 2
            for cut in self.cuts:
                if cut.below == metal.name:
                    along = max(along, cut.size // 2 + cut.below_end)
                    across = max(across, cut.size // 2 + cut.below_side)
                if cut.above == metal.name:
                    along = max(along, cut.size // 2 + cut.above_end)
                    across = max(across, cut.size // 2 + cut.above_side)
            along = max(along, across)
            self.half_wire.append(metal.width // 2)
            self.pad_half.append((along, across) if self.horizontal[index] else (across, along))

        least = self.least_pitch()
        self.pitch = least if pitch is None else int(pitch)
        if self.pitch < least or self.pitch % (2 * grid):
            raise ValueError(f"pitch {pitch} nm: must be at least {least} nm and a multiple of {2 * grid} nm")
        start_x = ceil_div(area.left + self.pitch // 2, grid) * grid
        start_y = ceil_div(area.bottom + self.pitch // 2, grid) * grid
        self.origin = (start_x, start_y)
        self.columns = (area.right - self.pitch // 2 - start_x) // self.pitch + 1
        self.rows = (area.top - self.pitch // 2 - start_y) // self.pitch + 1
        if self.columns < 1 or self.rows < 1:
            raise ValueError(f"the routing area {area} holds no grid node at a {self.pitch} nm pitch")

        self.step_cost = []
        for index in range(len(METALS)):
            factor = metal1 if index == 0 else 1.0
            along, across = factor, factor * wrong_way
            self.step_cost.append((along, across) if self.horizontal[index] else (across, along))
        self.via_cost = via
        self.history_step = 2.0
        self.penalty = 40.0
        self.attempts = 10
        # Weighting the A* estimate trades a little wire length for about half the search time.
        self.greed = 1.5
        self.rip_ups = 0

        self._nets = {}
        self._terminals = []
        self._blocks = []
        self._reserved = []

    # grid

    def least_pitch(self):
        need = []
        for index, metal in enumerate(self.metals):
            need.append(2 * max(self.pad_half[index]) + metal.space)
            need.append(metal.width + metal.space)
        need.extend(cut.size + cut.space for cut in self.cuts)
        step = 2 * self.rules.grid
        return ceil_div(max(need), step) * step

    def node(self, column, row):
        """Centre of a grid node in database units."""
        return (self.origin[0] + column * self.pitch, self.origin[1] + row * self.pitch)

    def nearest_node(self, x, y):
        column = min(max(round((x - self.origin[0]) / self.pitch), 0), self.columns - 1)
        row = min(max(round((y - self.origin[1]) / self.pitch), 0), self.rows - 1)
        return column, row

    # input

    def _net(self, net):
        if not isinstance(net, str) or not net:
            raise ValueError(f"a net name must be a non-empty string, not {net!r}")
        return self._nets.setdefault(net, len(self._nets))

    def block(self, layer, region, net=None):
        """Shapes already in the cell: an obstacle, or metal that the routes of net may join."""
        if layer not in METALS and layer not in CUTS:
            raise ValueError(f"unknown layer {layer!r}: blocks go on {', '.join(METALS + CUTS)}")
        if isinstance(region, (db.Box, db.Polygon)):
            region = db.Region(region)
        if not isinstance(region, db.Region):
            raise ValueError(f"a block on {layer} must be a klayout.db.Region, not {type(region).__name__}")
        if region.is_empty():
            raise ValueError(f"empty region given as a block on {layer}")
        owner = None if net is None else self._net(net)
        self._blocks.append((layer, region.dup(), owner))

    def reserve(self, layer, region, net):
        """Space on a metal that only the routes of net may use. Unlike a block it holds no metal to join."""
        if layer not in METALS:
            raise ValueError(f"unknown layer {layer!r}: reserved space goes on {', '.join(METALS)}")
        if isinstance(region, (db.Box, db.Polygon)):
            region = db.Region(region)
        if not isinstance(region, db.Region) or region.is_empty():
            raise ValueError(f"a reservation on {layer} must be a non-empty klayout.db.Region")
        self._reserved.append((METALS.index(layer), region.dup(), self._net(net)))

    def terminal(self, net, layer, box):
        """A box on a metal that the net must reach."""
        if layer not in METALS:
            raise ValueError(f"unknown layer {layer!r} for a terminal of {net}: terminals go on {', '.join(METALS)}")
        if not isinstance(box, db.Box) or box.empty() or box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"terminal of {net} on {layer}: {box!r} is not a non-empty klayout.db.Box")
        if not box.inside(self.area):
            raise ValueError(f"terminal of {net} on {layer} at {box} lies outside the routing area {self.area}")
        owner = self._net(net)
        self._terminals.append((owner, METALS.index(layer), db.Box(box)))

    # preparation

    def _index_range(self, low, high, origin, count):
        first = max((low - origin) // self.pitch + 1, 0)
        last = min(ceil_div(high - origin, self.pitch) - 1, count - 1)
        return first, last

    def _raster(self, array, box, probe, code):
        """Mark the nodes whose probe shape overlaps box (touching is allowed)."""
        left, right, bottom, top = probe
        first_i, last_i = self._index_range(box.left - right, box.right - left, self.origin[0], self.columns)
        first_j, last_j = self._index_range(box.bottom - top, box.top - bottom, self.origin[1], self.rows)
        if first_i > last_i or first_j > last_j:
            return
        part = array[first_j:last_j + 1, first_i:last_i + 1]
        if code == EVERYONE:
            part[...] = EVERYONE
            return
        other = (part >= 0) & (part != code)
        part[part == FREE] = code
        part[other] = EVERYONE

    def _keepout(self, index, region):
        metal = self.metals[index]
        keep = region.sized(metal.space)
        for rule in metal.wide:
            wide = opened(region, rule.width)
            if not wide.is_empty():
                keep += wide.sized(rule.space)
        return keep.merged()

    def _prepare(self):
        shape = (self.rows, self.columns)
        count = len(METALS)
        self._plane = self.rows * self.columns
        self._column_of = [node % self.columns for node in range(self._plane)] * count
        self._row_of = [node // self.columns for node in range(self._plane)] * count
        self._owner = {kind: [np.full(shape, FREE, np.int32) for _ in range(count)]
                       for kind in ("wire", "pad", "east", "north")}
        cut_free = [np.ones(shape, bool) for _ in self.cuts]

        metal = collections.defaultdict(db.Region)
        extra = collections.defaultdict(db.Region)
        cut_shapes = [db.Region() for _ in self.cuts]
        for layer, region, owner in self._blocks:
            if layer in METALS:
                metal[(METALS.index(layer), owner)] += region
                continue
            index = CUTS.index(layer)
            cut = self.cuts[index]
            cut_shapes[index] += region
            # A via block stands for metal on both sides that other nets must keep clear of.
            extra[(index, owner)] += region.sized(cut.below_end)
            extra[(index + 1, owner)] += region.sized(cut.above_end)
        for owner, index, box in self._terminals:
            metal[(index, owner)].insert(box)

        self._metal = {key: region.merged() for key, region in metal.items()}
        self._cut_shapes = [region.merged() for region in cut_shapes]
        reserved = collections.defaultdict(db.Region)
        for index, region, owner in self._reserved:
            reserved[(index, owner)] += region
        keys = sorted(set(metal) | set(extra) | set(reserved), key=lambda key: (key[0], owner_order(key[1])))
        self._keep = collections.defaultdict(dict)
        for index, owner in keys:
            region = self._metal.get((index, owner), db.Region()) + extra.get((index, owner), db.Region())
            self._keep[index][owner] = self._keepout(index, (region + reserved.get((index, owner), db.Region())).merged())

        self._reaches = []
        self._extensions = collections.defaultdict(db.Region)
        for owner, index, box in self._terminals:
            shapes = [box]
            if not self._reachable(index, box):
                extension = self._extension(owner, index, box)
                if extension is not None:
                    shapes.append(extension)
                    self._extensions[(index, owner)].insert(extension)
            self._reaches.append(shapes)
        for (index, owner), region in sorted(self._extensions.items(), key=lambda item: item[0]):
            self._metal[(index, owner)] = (self._metal[(index, owner)] + region).merged()
            joined = self._metal[(index, owner)] + extra.get((index, owner), db.Region()) + reserved.get((index, owner), db.Region())
            self._keep[index][owner] = self._keepout(index, joined.merged())

        for index, owner in keys:
            code = EVERYONE if owner is None else owner
            half = self.half_wire[index]
            pad_x, pad_y = self.pad_half[index]
            probes = {"wire": (-half, half, -half, half), "pad": (-pad_x, pad_x, -pad_y, pad_y),
                      "east": (0, self.pitch, -half, half), "north": (-half, half, 0, self.pitch)}
            for box in rectangles(self._keep[index][owner]):
                for kind, probe in probes.items():
                    self._raster(self._owner[kind][index], box, probe, code)

        for index, cut in enumerate(self.cuts):
            half = cut.size // 2
            for box in rectangles(self._cut_shapes[index].sized(cut.space)):
                blocked = np.zeros(shape, np.int32)
                self._raster(blocked, box, (-half, half, -half, half), EVERYONE)
                cut_free[index] &= blocked == 0
        self._cut_ok = bytearray(np.concatenate([array.ravel() for array in cut_free]).astype(np.uint8).tobytes())

        self._masks = {}
        self._others = {}
        self._occupant = [FREE] * (self._plane * count)
        self._history = [0.0] * (self._plane * count)
        self._route = {}

    def _nodes_around(self, box, margin):
        span = box.enlarged(margin, margin)
        first_i, last_i = self._index_range(span.left, span.right, self.origin[0], self.columns)
        first_j, last_j = self._index_range(span.bottom, span.top, self.origin[1], self.rows)
        return [(column, row) for row in range(first_j, last_j + 1) for column in range(first_i, last_i + 1)]

    def _reachable(self, index, box):
        """Whether some node's pad, or a straight stub from it, can land on the box, other nets aside."""
        width, grid = self.metals[index].width, self.rules.grid
        half_x, half_y = self.pad_half[index]
        for column, row in self._nodes_around(box, self.pitch):
            x, y = self.node(column, row)
            overlap_x = min(x + half_x, box.right) - max(x - half_x, box.left)
            overlap_y = min(y + half_y, box.top) - max(y - half_y, box.bottom)
            if overlap_x >= 0 and overlap_y >= 0 and max(overlap_x, overlap_y) >= width:
                return True
            span_x = min(x + half_x, ceil_div(box.right, grid) * grid) - max(x - half_x, box.left // grid * grid)
            span_y = min(y + half_y, ceil_div(box.top, grid) * grid) - max(y - half_y, box.bottom // grid * grid)
            if span_y >= width and 0 < -overlap_x <= self.pitch - 2 * half_x:
                return True
            if span_x >= width and 0 < -overlap_y <= self.pitch - 2 * half_y:
                return True
        return False

    def _extension(self, owner, index, box):
        """Metal joining a terminal no pad or stub can reach to a corner of a nearby pad."""
        width, grid = self.metals[index].width, self.rules.grid
        half_x, half_y = self.pad_half[index]
        others = db.Region()
        for other, keep in sorted(self._keep[index].items(), key=lambda item: owner_order(item[0])):
            if other != owner:
                others += keep
        own = self._own(owner, index)
        centre = box.center()
        found = []
        for column, row in self._nodes_around(box, self.pitch):
            x, y = self.node(column, row)
            pad = db.Box(x - half_x, y - half_y, x + half_x, y + half_y)
            left = min(max(round((centre.x - width / 2) / grid) * grid, pad.left), pad.right - width)
            bottom = min(max(round((centre.y - width / 2) / grid) * grid, pad.bottom), pad.top - width)
            joined = db.Box(left, bottom, left + width, bottom + width) + box
            extension = db.Box(joined.left // grid * grid, joined.bottom // grid * grid,
                               ceil_div(joined.right, grid) * grid, ceil_div(joined.top, grid) * grid)
            if not extension.inside(self.area) or not (db.Region(extension) & others).is_empty():
                continue
            if not (db.Region(pad) & others).is_empty():
                continue
            if own is not None and self._fits(own, index, [extension]) == BAD:
                continue
            found.append((extension.area(), row, column, extension))
        return min(found)[-1] if found else None

    # geometry of nodes

    def _split(self, node):
        index, rest = divmod(node, self._plane)
        row, column = divmod(rest, self.columns)
        return index, column, row

    def _pad_box(self, node):
        index, column, row = self._split(node)
        x, y = self.node(column, row)
        half_x, half_y = self.pad_half[index]
        return db.Box(x - half_x, y - half_y, x + half_x, y + half_y)

    def _square(self, node):
        index, column, row = self._split(node)
        x, y = self.node(column, row)
        half = self.half_wire[index]
        return db.Box(x - half, y - half, x + half, y + half)

    def _edge_box(self, first, second):
        index, column, row = self._split(min(first, second))
        x, y = self.node(column, row)
        half = self.half_wire[index]
        if abs(second - first) == 1:
            return db.Box(x, y - half, x + self.pitch, y + half)
        return db.Box(x - half, y, x + half, y + self.pitch)

    def _cut_box(self, node):
        index, column, row = self._split(node)
        x, y = self.node(column, row)
        half = self.cuts[index].size // 2
        return db.Box(x - half, y - half, x + half, y + half)

    # shapes of the net itself

    def _other_keep(self, net, index):
        key = (net, index)
        if key not in self._others:
            region = db.Region()
            for owner, keep in sorted(self._keep[index].items(), key=lambda item: owner_order(item[0])):
                if owner != net:
                    region += keep
            self._others[key] = region.merged()
        return self._others[key]

    def _own(self, net, index):
        """Same-net metal on a layer, its clearance and the rule marks it has already."""
        region = self._metal.get((index, net))
        if region is None:
            return None
        metal = self.metals[index]
        space = metal.space
        for rule in metal.wide:
            if not opened(region, rule.width).is_empty():
                space = max(space, rule.space)
        marks = region.space_check(space).polygons() + region.width_check(metal.width).polygons()
        return region, space, marks

    def _fits(self, own, index, boxes):
        """How shapes of the net sit against its own metal: CLEAR of it, joining it (TOUCH), or making a notch (BAD)."""
        region, space, marks = own
        shapes = region_of(boxes).merged()
        window = shapes.bbox().enlarged(space + 1, space + 1)
        local = region.interacting(db.Region(window))
        if local.is_empty():
            return CLEAR
        joined = not local.interacting(shapes).is_empty()
        merged = (local + shapes).merged()
        found = merged.space_check(space).polygons() + merged.width_check(self.metals[index].width).polygons()
        if not (found - marks).interacting(shapes).is_empty():
            return BAD
        return TOUCH if joined else CLEAR

    def _stubs(self, net, own, node):
        """Stubs from a node's pad onto its own metal, for each side where the pad stops short of it.

        Each side offers a stub snapped inside the metal there and one snapped just outside it, since a
        shape given off the manufacturing grid can only be met cleanly by one of the two.
        """
        region = own[0]
        index, column, row = self._split(node)
        x, y = self.node(column, row)
        half_x, half_y = self.pad_half[index]
        width, grid = self.metals[index].width, self.rules.grid
        found = []
        for step_x, step_y in STEPS:
            along, across = (half_x, half_y) if step_x else (half_y, half_x)
            reach = self.pitch - along
            if step_x:
                strip = db.Box(x, y - across, x + step_x * reach, y + across)
            else:
                strip = db.Box(x - across, y, x + across, y + step_y * reach)
            hit = region & db.Region(strip)
            if hit.is_empty():
                continue
            box = hit.bbox()
            near = {(1, 0): box.left - x, (-1, 0): x - box.right, (0, 1): box.bottom - y, (0, -1): y - box.top}
            distance = near[(step_x, step_y)]
            if distance <= along:
                continue
            end = ceil_div(distance, grid) * grid
            wide = across + grid
            if step_x:
                edge = db.Box(x + step_x * distance, y - wide, x + step_x * max(end, distance + 1), y + wide)
            else:
                edge = db.Box(x - wide, y + step_y * distance, x + wide, y + step_y * max(end, distance + 1))
            # A stub lands square on its own metal, at most a grid step wider than the metal there. Other
            # nets then keep clear of it, because they keep clear of that metal and the stub lies in its shadow.
            centre = y if step_x else x
            spans = []
            for polygon in (region & db.Region(edge)).merged().each():
                landing = polygon.bbox()
                low, high = (landing.bottom, landing.top) if step_x else (landing.left, landing.right)
                inside = (max(ceil_div(low, grid) * grid, centre - across), min(high // grid * grid, centre + across))
                outside = (low // grid * grid, ceil_div(high, grid) * grid)
                for rank, (first, last) in enumerate((inside, outside)):
                    if last - first >= width:
                        spans.append((rank, first - last, first, last))
            stubs = []
            for _, _, low, high in sorted(spans):
                if step_x:
                    stub = db.Box(x, low, x + step_x * end, high)
                else:
                    stub = db.Box(low, y, high, y + step_y * end)
                if stub not in stubs and (db.Region(stub) & self._other_keep(net, index)).is_empty():
                    stubs.append(stub)
            if stubs:
                found.append(stubs)
        return found

    def _net_masks(self, net):
        if net in self._masks:
            return self._masks[net]

        def allowed(kind):
            arrays = [((array == FREE) | (array == net)).ravel() for array in self._owner[kind]]
            return bytearray(np.concatenate(arrays).astype(np.uint8).tobytes())

        masks = NetMasks(allowed("wire"), allowed("pad"), allowed("east"), allowed("north"))
        masks.via = bytearray(masks.pad)
        wire_touch = set()
        near_nodes = collections.defaultdict(list)
        for index in range(len(METALS)):
            own = self._own(net, index)
            if own is None:
                continue
            nodes = self._near(own, index)
            near_nodes[index] = nodes
            for node in nodes:
                self._classify(net, own, index, node, masks, wire_touch)
                masks.via[node] = masks.pad[node]
                if node in masks.extras and self._small(own, index, masks.extras[node]):
                    masks.via[node] = 0
            edges = set()
            for node in nodes:
                edges.update(((node, node + 1), (node - 1, node), (node, node + self.columns), (node - self.columns, node)))
            for first, second in sorted(edges):
                self._check_edge(own, index, first, second, masks)

        for number, (owner, index, _) in enumerate(self._terminals):
            if owner != net:
                continue
            reach = self._reaches[number]
            found = []
            for node in near_nodes[index]:
                drawn = masks.extras.get(node) or ([self._square(node)] if node in wire_touch and masks.wire[node] else [])
                if any(touches(shape, box) for shape in drawn for box in reach):
                    found.append(node)
            masks.access.append(found)
            masks.terminals.append(f"{METALS[index]} {self._terminals[number][2]}")
        self._masks[net] = masks
        return masks

    def _near(self, own, index):
        region, space, _ = own
        margin = space + max(self.pad_half[index]) + self.pitch
        nodes = set()
        base = index * self._plane
        for polygon in region.each():
            box = polygon.bbox().enlarged(margin, margin)
            first_i, last_i = self._index_range(box.left, box.right, self.origin[0], self.columns)
            first_j, last_j = self._index_range(box.bottom, box.top, self.origin[1], self.rows)
            for row in range(first_j, last_j + 1):
                nodes.update(range(base + row * self.columns + first_i, base + row * self.columns + last_i + 1))
        return sorted(nodes)

    def _classify(self, net, own, index, node, masks, wire_touch):
        """Settle how the net may use a node near its own metal: as is, drawing pad and stubs, wire only, or not."""
        if masks.pad[node]:
            pad = self._pad_box(node)
            relation = self._fits(own, index, [pad])
            if relation == CLEAR:
                return
            if relation == TOUCH:
                masks.extras[node] = [pad]
                return
            sides = self._stubs(net, own, node)
            trials = [[stub] for stubs in sides for stub in stubs]
            if len(sides) > 1:
                trials.append([stubs[0] for stubs in sides])
            for trial in trials:
                if self._fits(own, index, [pad] + trial) == TOUCH:
                    masks.extras[node] = [pad] + trial
                    return
        masks.pad[node] = 0
        if masks.wire[node]:
            relation = self._fits(own, index, [self._square(node)])
            if relation == BAD:
                masks.wire[node] = 0
            elif relation == TOUCH:
                wire_touch.add(node)

    def _small(self, own, index, boxes):
        """Whether a pad on its own metal would stay under the minimum area, so no via may land there."""
        shapes = region_of(boxes)
        piece = (own[0].interacting(shapes) + shapes).merged()
        return piece.area() < self.metals[index].area

    def _drawn(self, masks, node):
        return masks.extras.get(node) or [self._square(node)]

    def _check_edge(self, own, index, first, second, masks):
        base = index * self._plane
        if first < base or second >= base + self._plane:
            return
        horizontal = second - first == 1
        if horizontal:
            if self._column_of[first] == self.columns - 1:
                return
            mask = masks.east
        else:
            if self._row_of[first] == self.rows - 1:
                return
            mask = masks.north
        if not mask[first] or not masks.wire[first] or not masks.wire[second]:
            return
        shapes = [self._edge_box(first, second)] + self._drawn(masks, first) + self._drawn(masks, second)
        if self._fits(own, index, shapes) == BAD:
            mask[first] = 0

    # search

    def _search(self, net, masks, sources, targets, force):
        columns, rows, plane = self.columns, self.rows, self._plane
        wire, via, east, north, cut_ok = masks.wire, masks.via, masks.east, masks.north, self._cut_ok
        occupant, history = self._occupant, self._history
        column_of, row_of = self._column_of, self._row_of
        step_cost, via_cost, penalty = self.step_cost, self.via_cost, self.penalty
        least = min(min(cost) for cost in step_cost) * self.greed
        target_columns = [column_of[node] for node in targets]
        target_rows = [row_of[node] for node in targets]
        low_i, high_i = min(target_columns), max(target_columns)
        low_j, high_j = min(target_rows), max(target_rows)
        last_index = len(METALS) - 1
        infinity = float("inf")
        push, pop = heapq.heappush, heapq.heappop

        heap = []
        best = {}
        came = {}
        for node in sources:
            column, row = column_of[node], row_of[node]
            guess = (max(low_i - column, 0, column - high_i) + max(low_j - row, 0, row - high_j)) * least
            state = node << 1
            best[state] = 0.0
            heap.append((guess, 0.0, state))
        heapq.heapify(heap)

        while heap:
            _, cost, state = pop(heap)
            cost = -cost
            if cost > best[state]:
                continue
            node = state >> 1
            if node in targets:
                path = [node]
                while state in came:
                    state = came[state]
                    path.append(state >> 1)
                path.reverse()
                return path
            index = node // plane
            column, row = column_of[node], row_of[node]
            along_x, along_y = step_cost[index]
            moves = []
            if column + 1 < columns and east[node]:
                moves.append((node + 1, along_x, 0))
            if column and east[node - 1]:
                moves.append((node - 1, along_x, 0))
            if row + 1 < rows and north[node]:
                moves.append((node + columns, along_y, 0))
            if row and north[node - columns]:
                moves.append((node - columns, along_y, 0))
            # Two vias in a row are not allowed, so each layer a path visits holds at least one wire
            # step and meets the minimum area without extra metal.
            if not state & 1 and via[node]:
                if index < last_index and cut_ok[node] and via[node + plane]:
                    moves.append((node + plane, via_cost, 1))
                if index and cut_ok[node - plane] and via[node - plane]:
                    moves.append((node - plane, via_cost, 1))
            for target, step, flag in moves:
                if not wire[target]:
                    continue
                holder = occupant[target]
                if holder != FREE and holder != net:
                    if not force:
                        continue
                    step += penalty
                total = cost + step + history[target]
                next_state = (target << 1) | flag
                if total < best.get(next_state, infinity):
                    best[next_state] = total
                    came[next_state] = state
                    column, row = column_of[target], row_of[target]
                    guess = (max(low_i - column, 0, column - high_i) + max(low_j - row, 0, row - high_j)) * least
                    push(heap, (total + guess, -total, next_state))
        return None

    # nets

    def _clear(self, net):
        route = self._route.pop(net, None)
        if route is None:
            return
        for node in route["nodes"]:
            if self._occupant[node] == net:
                self._occupant[node] = FREE

    def _route_net(self, net, force):
        """Connect every terminal of a net. Returns (done, reason, nets whose nodes were taken)."""
        masks = self._net_masks(net)
        occupant = self._occupant
        route = {"nodes": set(), "edges": set(), "vias": set()}
        self._route[net] = route
        taken = set()

        def usable(node):
            return force or occupant[node] in (FREE, net)

        for number, found in enumerate(masks.access):
            if not found:
                return False, f"no legal access from the grid to {masks.terminals[number]}", taken
        connected = [False] * len(masks.access)
        connected[0] = True
        sources = [node for node in masks.access[0] if usable(node)]
        if not sources:
            return False, f"every access node of {masks.terminals[0]} is taken", taken

        while not all(connected):
            targets = {}
            for number, found in enumerate(masks.access):
                if connected[number]:
                    continue
                if any(node in route["nodes"] for node in found):
                    connected[number] = True
                    continue
                for node in found:
                    if usable(node):
                        targets.setdefault(node, number)
            if all(connected):
                break
            if not targets:
                missing = [number for number, done in enumerate(connected) if not done]
                return False, f"every access node of {masks.terminals[missing[0]]} is taken", taken
            path = self._search(net, masks, sources, targets, force)
            if path is None:
                missing = [number for number, done in enumerate(connected) if not done]
                return False, f"no path to {masks.terminals[missing[0]]}", taken
            for first, second in zip(path, path[1:]):
                if abs(second - first) == self._plane:
                    route["vias"].add(min(first, second))
                else:
                    route["edges"].add((min(first, second), max(first, second)))
            for node in path:
                holder = occupant[node]
                if holder != FREE and holder != net:
                    taken.add(holder)
                    self._history[node] += self.history_step
                occupant[node] = net
                route["nodes"].add(node)
            connected[targets[path[-1]]] = True
            sources = sorted(route["nodes"])
        return True, "", taken

    def _default_order(self, nets):
        def spread(net):
            boxes = [box for owner, _, box in self._terminals if owner == net]
            bound = db.Box()
            for box in boxes:
                bound += box
            return bound.width() + bound.height()

        return sorted(nets, key=lambda net: (spread(net), self._name(net)))

    def _name(self, net):
        return self._names[net]

    def route(self, order=None):
        """Route every net with two or more terminals, the nets in order first, into {net: {layer: Region}}."""
        self._names = {number: name for name, number in self._nets.items()}
        counts = collections.Counter(owner for owner, _, _ in self._terminals)
        nets = [number for number in sorted(counts) if counts[number] >= 2]
        first = []
        for name in order or ():
            if name not in self._nets:
                raise ValueError(f"route order names {name!r}, which has no terminal or block")
            number = self._nets[name]
            if number in nets and number not in first:
                first.append(number)
        queue = collections.deque(first + self._default_order([net for net in nets if net not in first]))

        self._prepare()
        self.rip_ups = 0
        reasons = {}
        attempts = collections.Counter()
        rounds = 0
        while queue:
            net = queue.popleft()
            done, reason, _ = self._route_net(net, force=False)
            if done:
                continue
            self._clear(net)
            rounds += 1
            if attempts[net] >= self.attempts or rounds > self.attempts * len(nets):
                reasons[net] = reason + f" (after {attempts[net]} rip-up rounds)" if attempts[net] else reason
                continue
            attempts[net] += 1
            done, reason, taken = self._route_net(net, force=True)
            if not done:
                self._clear(net)
                reasons[net] = reason
                continue
            self.rip_ups += len(taken)
            for other in sorted(taken):
                self._clear(other)
                queue.append(other)

        if reasons:
            names = sorted(self._name(net) for net in reasons)
            detail = "; ".join(f"{self._name(net)}: {reasons[net]}" for net in sorted(reasons, key=self._name))
            raise RoutingError(f"could not route {', '.join(names)} ({detail})", names)

        result = {self._name(net): self._shapes(net) for net in sorted(self._route, key=self._name)}
        problems = self.check(result)
        if problems:
            raise RoutingError("routed shapes break the rule table: " + "; ".join(problems[:10]),
                               sorted({problem.split(":")[0] for problem in problems}))
        return result

    def _shapes(self, net):
        route = self._route[net]
        masks = self._masks[net]
        shapes = {name: db.Region() for name in METALS + CUTS}
        landed = set()
        for node in route["vias"]:
            index = node // self._plane
            shapes[CUTS[index]].insert(self._cut_box(node))
            landed.update((node, node + self._plane))
        for node in sorted(route["nodes"]):
            layer = METALS[node // self._plane]
            if node in masks.extras:
                boxes = masks.extras[node]
            elif node in landed:
                boxes = [self._pad_box(node)]
            else:
                boxes = [self._square(node)]
            for box in boxes:
                shapes[layer].insert(box)
        for first, second in sorted(route["edges"]):
            shapes[METALS[first // self._plane]].insert(self._edge_box(first, second))
        for index, layer in enumerate(METALS):
            shapes[layer] += self._extensions.get((index, net), db.Region())
        return {name: region.merged() for name, region in shapes.items() if not region.is_empty()}

    # output

    def draw(self, layout, cell, result):
        if abs(layout.dbu - 0.001) > 1e-12:
            raise ValueError(f"the router works in 1 nm units, and the layout has a {layout.dbu} um unit")
        for net in sorted(result):
            for name, region in sorted(result[net].items()):
                rule = self.rules.metal(name) if name in METALS else self.rules.cut(name)
                cell.shapes(layout.layer(*rule.gds)).insert(region)

    def check(self, result):
        """Breaks of the rule table by the routed shapes, as text, each starting with the net it concerns."""
        problems = []
        grid = self.rules.grid
        for net in sorted(result):
            for layer, shapes in sorted(result[net].items()):
                if shapes.grid_check(grid, grid).count():
                    problems.append(f"{net}: {layer} off the {grid} nm grid")
        existing = collections.defaultdict(dict)
        for (index, owner), region in self._metal.items():
            existing[index][owner] = region
        for index, metal in enumerate(self.metals):
            layer = METALS[index]
            routed = {net: shapes[layer] for net, shapes in result.items() if layer in shapes}
            for net in sorted(routed):
                shapes = routed[net]
                number = self._nets[net]
                own = existing[index].get(number, db.Region())
                others = db.Region()
                for owner, region in existing[index].items():
                    if owner != number:
                        others += region
                foreign = others.merged()
                for other, region in routed.items():
                    if other != net:
                        others += region
                others.merge()
                if not shapes.interacting(others).is_empty():
                    problems.append(f"{net}: {layer} touches another net")
                if shapes.separation_check(others, metal.space).count():
                    problems.append(f"{net}: {layer} closer than {metal.space} nm to another net")
                for rule in metal.wide:
                    wide = opened(foreign, rule.width)
                    if not wide.is_empty() and shapes.separation_check(wide, rule.space).count():
                        problems.append(f"{net}: {layer} closer than {rule.space} nm to wide metal of another net")
                merged = (shapes + own).merged()
                before = own.space_check(metal.space).polygons() + own.width_check(metal.width).polygons()
                after = merged.space_check(metal.space).polygons() + merged.width_check(metal.width).polygons()
                if not (after - before).interacting(shapes).is_empty():
                    problems.append(f"{net}: {layer} width or notch below {metal.width}/{metal.space} nm")
                for polygon in merged.each():
                    if polygon.area() < metal.area and not shapes.interacting(db.Region(polygon)).is_empty():
                        problems.append(f"{net}: {layer} piece of {polygon.area() / 1e6:g} um2 at {polygon.bbox()}")

        rectangular = db.Region.RectFilter(db.Region.OneSideAllowed.to_i() | db.Region.TwoOppositeSidesAllowed.to_i())
        for index, cut in enumerate(self.cuts):
            layer = CUTS[index]
            every = self._cut_shapes[index].dup()
            for net, shapes in sorted(result.items()):
                if layer in shapes:
                    every += shapes[layer]
            every.merge()
            below = self._all_metal(METALS.index(cut.below), result)
            above = self._all_metal(METALS.index(cut.above), result)
            for net in sorted(result):
                cuts = result[net].get(layer)
                if cuts is None:
                    continue
                if not every.space_check(cut.space).polygons().interacting(cuts).is_empty():
                    problems.append(f"{net}: {layer} cuts closer than {cut.space} nm")
                for polygon in cuts.each():
                    box = polygon.bbox()
                    if not polygon.is_box() or box.width() != cut.size or box.height() != cut.size:
                        problems.append(f"{net}: {layer} cut {box} is not {cut.size} nm square")
                for name, metal, side, end in ((cut.below, below, cut.below_side, cut.below_end),
                                               (cut.above, above, cut.above_side, cut.above_end)):
                    if not (cuts - metal).is_empty():
                        problems.append(f"{net}: {layer} cut not covered by {name}")
                    if cuts.enclosed_check(metal, side).count():
                        problems.append(f"{net}: {name} encloses a {layer} cut by less than {side} nm")
                    ends = cuts.enclosed_check(metal, end, True, db.Region.Projection, None, None, None, True,
                                               db.Region.NoOppositeFilter, rectangular)
                    if ends.count():
                        problems.append(f"{net}: {name} end-of-line enclosure of a {layer} cut below {end} nm")
        return problems

    def _all_metal(self, index, result):
        region = db.Region()
        for (layer, owner), shapes in sorted(self._metal.items(), key=lambda item: (item[0][0], owner_order(item[0][1]))):
            if layer == index:
                region += shapes
        for net, shapes in sorted(result.items()):
            if METALS[index] in shapes:
                region += shapes[METALS[index]]
        return region.merged()
