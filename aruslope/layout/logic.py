"""Layout of aru_logic: our own hv gates in rows, each PMOS row in an n-well ring above its NMOS row in a p+ ring."""

import math
import re
import time

import klayout.db as db

from ..sizing.logic import KINDS
from . import schematic
from .cell import NMOS, NTAP, PMOS, TAP, TILE_PITCH, UNIT_SPACE, WELL_MARGIN, Generator, LayoutError, read_roles
from .ota import number, same, whole

CELL = "aru_logic"
TERMINALS = ("drain", "gate", "source", "bulk")

# drawing choices, in nm
WIDEST = 40000           # longest row of tiles
CLEARANCE = 250          # device tile to the inner edge of its ring
RING_GAP = 1000          # n-well to p+ ring, above the 0.62 um of NW.f1
BLOCK_GAP = 2000         # rings to the pin row
OXIDE_MARGIN = 300


def logic_section(sizing):
    """The logic section of the sizing, checked for the fields the layout reads."""
    if not isinstance(sizing, dict) or not isinstance(sizing.get("logic"), dict):
        raise LayoutError("the sizing has no logic section; run the sizing first")
    section = sizing["logic"]
    gates = section.get("gates")
    if not isinstance(gates, list) or not gates:
        raise LayoutError("the sizing's logic section lists no gates")
    names = set()
    for gate in gates:
        name = gate.get("name") if isinstance(gate, dict) else None
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise LayoutError(f"sizing gate {gate!r} has no name")
        if name in names:
            raise LayoutError(f"the sizing names gate {name} twice")
        names.add(name)
        kind = gate.get("kind")
        if kind not in KINDS:
            raise LayoutError(f"sizing gate {name} is a {kind!r}, not one of {', '.join(KINDS)}")
        inputs = gate.get("inputs")
        if not isinstance(inputs, list) or len(inputs) != KINDS[kind] or not all(isinstance(net, str) and net for net in inputs):
            raise LayoutError(f"sizing gate {name} has the inputs {inputs!r}, and a {kind} takes {KINDS[kind]} nets")
        if not isinstance(gate.get("output"), str) or not gate["output"]:
            raise LayoutError(f"sizing gate {name} has no output net")
        if not whole(gate.get("multiple")) or gate["multiple"] < 1:
            raise LayoutError(f"sizing gate {name} has multiple = {gate.get('multiple')!r}, not a positive whole number")
        if not number(gate.get("length")) or gate["length"] < 0:
            raise LayoutError(f"sizing gate {name} has length = {gate.get('length')!r}, not a length")

    devices = section.get("devices")
    if not isinstance(devices, list) or not devices:
        raise LayoutError("the sizing's logic section lists no devices")
    by_name = {gate["name"]: gate for gate in gates}
    kinds = {}
    for part in devices:
        name = part.get("name") if isinstance(part, dict) else None
        if not isinstance(name, str) or not name:
            raise LayoutError(f"sizing device {part!r} has no name")
        match = re.fullmatch(r"(\w+)_([np])\d+", name)
        if not match or match[1] not in names:
            raise LayoutError(f"sizing device {name} belongs to no gate of the sizing")
        model = NMOS if match[2] == "n" else PMOS
        if part.get("model") != model:
            raise LayoutError(f"sizing device {name} is a {part.get('model')!r}, not an {model}")
        for key in TERMINALS:
            if not isinstance(part.get(key), str) or not part[key]:
                raise LayoutError(f"sizing device {name} has no {key} net")
        for key in ("w", "l"):
            if not number(part.get(key)) or part[key] <= 0:
                raise LayoutError(f"sizing device {name} has {key} = {part.get(key)!r}, not a positive length")
        if not whole(part.get("m")) or part["m"] < 1:
            raise LayoutError(f"sizing device {name} has m = {part.get('m')!r}, not a positive whole number")
        gate = by_name[match[1]]
        if part["gate"] not in gate["inputs"]:
            raise LayoutError(f"sizing device {name} is driven by {part['gate']}, which is no input of gate {gate['name']}")
        if part["m"] != gate["multiple"]:
            raise LayoutError(f"sizing device {name} has m = {part['m']}, and gate {gate['name']} has "
                              f"multiple = {gate['multiple']}")
        if gate["length"] and not same(part["l"], gate["length"]):
            raise LayoutError(f"sizing device {name} has l = {part['l']!r}, and gate {gate['name']} has "
                              f"length = {gate['length']!r}")
        kinds.setdefault(match[1], set()).add(match[2])
    for gate in gates:
        if kinds.get(gate["name"]) != {"n", "p"}:
            raise LayoutError(f"sizing gate {gate['name']} lacks an NMOS or a PMOS device")
    return section


class Logic(Generator):
    """The pump logic being drawn: the gates in rows of tiles, PMOS over NMOS, each row in its ring."""

    def __init__(self, sizing, circuit):
        super().__init__(circuit)
        self.section = logic_section(sizing)
        self.gates = self.section["gates"]
        self.owner = {}
        self.check_netlist()
        self.ground, self.supply = self.bulk(NMOS), self.bulk(PMOS)
        self.rings = []
        self.route_seconds = None

    # netlist against the sizing

    def check_netlist(self):
        parts = {part["name"].lower(): part for part in self.section["devices"]}
        found = set()
        for device in self.circuit.devices:
            if device.model not in (NMOS, PMOS):
                raise LayoutError(f"{device.name} is a {device.model}, and the logic is drawn from hv transistors alone")
            key = device.name.lower().removeprefix("x")
            part = parts.get(key)
            if part is None:
                raise LayoutError(f"{device.name} has no entry in the sizing; rebuild the netlist")
            nets = tuple(part[terminal] for terminal in TERMINALS)
            if (device.model != part["model"] or not same(device.value("w"), part["w"]) or not same(device.value("l"), part["l"])
                    or device.m != part["m"] or device.nets != nets):
                raise LayoutError(f"{device.name} is {device.model} {' '.join(device.nets)} w={device.parameters['w']} "
                                  f"l={device.parameters['l']} m={device.m}, and the sizing differs; rebuild the netlist")
            if schematic.number(device.parameters.get("ng", "1")) != 1:
                raise LayoutError(f"{device.name}: only single-finger units are drawn (ng=1)")
            self.owner[device.name] = re.fullmatch(r"(\w+)_[np]\d+", key)[1]
            found.add(key)
        missing = sorted(set(parts) - found)
        if missing:
            raise LayoutError(f"sizing devices {', '.join(missing)} are not in {self.circuit.name}; rebuild the netlist")

    def bulk(self, model):
        bulks = {device.nets[3] for device in self.circuit.of_model(model)}
        if len(bulks) != 1:
            raise LayoutError(f"the {model} devices have the bulks {sorted(bulks)}, and their rings tie one net")
        return bulks.pop()

    def role_of(self, device):
        return f"gate.{self.owner[device.name]}"

    # units of each gate

    def units(self, gate, model):
        """The gate's devices of one model as units in drawing order, each (device, name, flip).

        Each unit is turned so that the net it shares with the next one, other than a supply, faces it."""
        devices = [device for device in self.circuit.of_model(model) if self.owner[device.name] == gate["name"]]
        devices.sort(key=lambda device: int(re.search(r"\d+$", device.name)[0]))
        expanded = [(device, device.name if device.m == 1 else f"{device.name}.{unit + 1}")
                    for device in devices for unit in range(device.m)]
        supplies = {self.ground, self.supply}
        found, before = [], None
        for index, (device, name) in enumerate(expanded):
            drain, source = device.nets[0], device.nets[2]
            if before in (drain, source):
                flip = before == source
            else:
                after = set(expanded[index + 1][0].nets[::2]) if index + 1 < len(expanded) else set()
                shared = [net for net in (drain, source) if net in after]
                shared.sort(key=lambda net: net in supplies)
                flip = bool(shared) and shared[0] == drain
            before = drain if flip else source
            found.append((device, name, flip))
        return found

    def half(self, device):
        return self.transistor_cell(device).bbox_per_layer(self.layer("Activ")).width() // 2

    def pitch(self, first, second):
        """Tile to tile between two slots, wide enough for the longer channel on either side."""
        reach = max(self.half(unit[0]) for unit in first) + max(self.half(unit[0]) for unit in second)
        return max(TILE_PITCH, self.snap(reach + UNIT_SPACE, up=True))

    def plan(self):
        """Slots of the gates in rows from the top, each slot a PMOS and an NMOS unit at one x. The rows run in
        signal order and turn back at each end."""
        columns = []
        for gate in self.gates:
            pmos, nmos = self.units(gate, PMOS), self.units(gate, NMOS)
            if len(pmos) != len(nmos):
                raise LayoutError(f"gate {gate['name']} has {len(pmos)} PMOS and {len(nmos)} NMOS units, and the rows pair them")
            columns.append((gate, list(zip(pmos, nmos))))

        # Each gate takes the row in which its middle falls when all of them stand in one row.
        slots = [slot for _, gate_slots in columns for slot in gate_slots]
        along = [0]
        for first, second in zip(slots, slots[1:]):
            along.append(along[-1] + self.pitch(first, second))
        total = along[-1] + TILE_PITCH
        count = math.ceil(total / WIDEST)
        rows = [[] for _ in range(count)]
        index = 0
        for gate, gate_slots in columns:
            middle = (along[index] + along[index + len(gate_slots) - 1] + TILE_PITCH) / 2
            rows[min(count - 1, int(middle * count / total))].append(gate_slots)
            index += len(gate_slots)

        placed = []
        for number_of_row, row in enumerate(row for row in rows if row):
            if number_of_row % 2:
                row = row[::-1]
            sequence = [slot for gate_slots in row for slot in gate_slots]
            steps = [0]
            for first, second in zip(sequence, sequence[1:]):
                steps.append(steps[-1] + self.pitch(first, second))
            x0 = self.snap(-steps[-1] // 2)
            placed.append([(slot, x0 + step) for slot, step in zip(sequence, steps)])
        return placed

    def span(self, device, x):
        """Left and right edges of a tile placed at x."""
        cell = self.transistor_cell(device)
        x0 = x + self.grid - self.half(device)
        return min(x - 145, x0 + cell.bbox().left), max(x + 2 * self.grid + 145, x0 + cell.bbox().right)

    # rows

    def draw_row(self, row, kind, top):
        """The PMOS or NMOS units of a planned row with their tile tops below top; returns the box the tiles take,
        their landing row and their supply sides as (net, x)."""
        units = [(slots[kind], x) for slots, x in row]
        rise = max(max(self.gate_rise(round(device.value("w") * 1e9)) + 145, 350 + self.transistor_cell(device).bbox().top)
                   for (device, _, _), _ in units)
        y = self.snap(top - rise)
        supplies = {self.ground, self.supply}

        sides = []
        for (device, name, flip), x in units:
            pair = [(device.nets[0], "drain"), (device.nets[2], "source")]
            if flip:
                pair.reverse()
            sides.append([(net, side, via_x) for (net, side), via_x in zip(pair, (x, x + 2 * self.grid))])

        # Neighbours sharing a net other than a supply are joined on Metal1, and a joined group that holds all of
        # its net's sources and drains and drives no gate needs no landing.
        bare = [set() for _ in units]
        links = []
        for index in range(len(units) - 1):
            left, right = sides[index][1], sides[index + 1][0]
            if left[0] == right[0] and left[0] not in supplies:
                links.append((left[0], left[2], right[2]))
                bare[index + 1].add(right[1])
        for index, pair in enumerate(sides):
            for net, side, _ in pair:
                if net in supplies:
                    bare[index].add(side)
        for net, start, end in links:
            joined = [index for index, pair in enumerate(sides) if any(one[0] == net for one in pair)]
            if self.local(net) and len(joined) == 2:
                bare[joined[0]].add(next(side for one, side, _ in sides[joined[0]] if one == net))

        extent, straps = db.Box(), []
        for index, ((device, name, flip), x) in enumerate(units):
            extent += self.tile(device, x, y, flip=flip, name=name, bare=bare[index])
            straps += [(net, via_x) for net, _, via_x in sides[index] if net in supplies]
        for net, start, end in links:
            self.draw("Metal1", db.Box(start - 145, y - 145, end + 145, y + 145), net)
        return extent, y, straps

    def local(self, net):
        """Whether a net joins only the sources and drains of two units, with no gate and no pin on it."""
        if net in self.circuit.pins:
            return False
        ends = 0
        for device in self.circuit.devices:
            if device.nets[1] == net:
                return False
            ends += device.m * sum(1 for terminal in (device.nets[0], device.nets[2]) if terminal == net)
        return ends == 2

    def strap(self, straps, y, bar, net):
        """Supply sides of a row down to the middle of their ring's bottom bar."""
        for one, via_x in straps:
            if one == net:
                self.draw("Metal1", db.Box(via_x - 145, bar, via_x + 145, y), net)

    def draw_pair(self, row, left, right, top):
        """One planned row: its PMOS in an n-well ring whose well starts at top, and its NMOS below in a p+ ring;
        returns the p+ ring's outer box."""
        row_top = top - NTAP - WELL_MARGIN - CLEARANCE
        tiles, y, straps = self.draw_row(row, 0, row_top)
        inner = db.Box(left - CLEARANCE, tiles.bottom - CLEARANCE, right + CLEARANCE, row_top + CLEARANCE)
        well = self.well_ring(inner, self.supply)
        self.strap(straps, y, well.bottom + WELL_MARGIN + NTAP // 2, self.supply)
        self.rings.append(("pmos", inner, well))

        row_top = well.bottom - RING_GAP - TAP - CLEARANCE
        tiles, y, straps = self.draw_row(row, 1, row_top)
        inner = db.Box(left - CLEARANCE, tiles.bottom - CLEARANCE, right + CLEARANCE, row_top + CLEARANCE)
        ring = self.guard_ring(inner, self.ground)
        self.strap(straps, y, ring.bottom + TAP // 2, self.ground)
        self.rings.append(("nmos", inner, ring))
        return ring

    def route(self):
        start = time.process_time()
        result = super().route()
        self.route_seconds = time.process_time() - start
        return result


def roles(gds_path, cell=CELL):
    return read_roles(gds_path, cell)


def draw(sizing, netlist_path, cell=CELL):
    """Every gate, ring and pin of the logic, with the terminals the router must join."""
    circuit = schematic.read(netlist_path, cell)
    logic = Logic(sizing, circuit)
    rows = logic.plan()
    left = min(logic.span(slot[kind][0], x)[0] for row in rows for slot, x in row for kind in (0, 1))
    right = max(logic.span(slot[kind][0], x)[1] for row in rows for slot, x in row for kind in (0, 1))
    top = 0
    for row in rows:
        top = logic.draw_pair(row, left, right, top).bottom - RING_GAP
    block = db.Box()
    for _, _, outer in logic.rings:
        block += outer
    logic.draw("ThickGateOx", block.enlarged(OXIDE_MARGIN, OXIDE_MARGIN))
    logic.draw_pins(block.bottom - BLOCK_GAP, block.center().x)
    return logic


def build(sizing, netlist_path, gds_path, cell=CELL):
    logic = draw(sizing, netlist_path, cell)
    logic.route()
    logic.save(gds_path, cell)
    return logic
