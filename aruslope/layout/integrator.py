"""Layout of aru_integrator: aru_ota as a subcell, the integration capacitor and the reset switch."""

import klayout.db as db

from . import ota as amplifier
from .. import pcells
from . import schematic
from .cell import (GUARD_CLEARANCE, NMOS, PIN, PIN_PITCH, TAP, Corridor, Generator, LayoutError, Terminal, read_roles,
                   shapes_of)

CELL = "aru_integrator"
CAPACITOR = "cap_cmim"
INPUTS = ("INP", "INM")
ROUTED = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")

# drawing choices, in nm
BLOCK_GAP = 2000
PIN_ROW = 3000           # integrator pins below the subcell's pins
OTA_KEEP = 1000          # above the subcell's pins, where no integrator route goes


class Integrator(Generator):
    """The integrator being drawn around a drawn and routed OTA."""

    def __init__(self, sizing, circuit, ota_cell=amplifier.CELL):
        super().__init__(circuit)
        self.section = amplifier.integrator_section(sizing)
        self.instance = self.one_of(ota_cell)
        self.capacitor = self.one_of(CAPACITOR)
        self.switch = self.one_of(NMOS)
        self.check_netlist()

    def one_of(self, model):
        found = self.circuit.of_model(model)
        if len(found) != 1:
            raise LayoutError(f"{self.circuit.name} holds {len(found)} {model} devices, and the integrator draws one")
        return found[0]

    def check_netlist(self):
        cint = self.section.get("cint")
        if not isinstance(cint, dict) or not amplifier.number(cint.get("side")) or cint["side"] <= 0:
            raise LayoutError("the sizing's integrator section gives no side of the integration capacitor")
        count = cint.get("m", 1)
        if not amplifier.whole(count) or count < 1:
            raise LayoutError(f"the sizing's integration capacitor has m = {count!r}, not a positive whole number")
        capacitor = self.capacitor
        if (not amplifier.same(capacitor.value("w"), cint["side"]) or not amplifier.same(capacitor.value("l"), cint["side"])
                or capacitor.m != count):
            raise LayoutError(f"{capacitor.name} is {capacitor.parameters['w']} x {capacitor.parameters['l']} m={capacitor.m}, "
                              f"and the sizing's is {pcells.microns(cint['side'])} square m={count}; rebuild the netlist")
        part = {name.lower(): one for name, one in self.section["devices"].items()}.get(self.switch.name.lower().removeprefix("x"))
        switch = self.switch
        if part is None or part["model"] != NMOS or not amplifier.same(switch.value("w"), part["w"]) \
                or not amplifier.same(switch.value("l"), part["l"]) or switch.m != 1 or part["m"] != 1:
            raise LayoutError(f"{switch.name} differs from the sizing or is not a single unit; rebuild the netlist")
        self.switch_role = part["role"]
        if switch.nets[2] != capacitor.nets[0] or switch.nets[0] != capacitor.nets[1]:
            raise LayoutError(f"{switch.name} does not join the plates of {capacitor.name} from drain to source")

    # the OTA as a subcell

    def place_ota(self, ota, x, y):
        """Copy the drawn and routed OTA into the layout at (x, y), with its metal as obstacles on the nets outside
        it, and a keep-out over it above its pins; returns its pins as {outside net: box}."""
        if len(self.instance.nets) != len(ota.circuit.pins):
            raise LayoutError(f"{self.instance.name} joins {len(self.instance.nets)} nets, and {ota.circuit.name} has "
                              f"{len(ota.circuit.pins)} pins")
        self.ota = ota
        self.outside = dict(zip(ota.circuit.pins, self.instance.nets))
        cell = self.layout.create_cell(self.ota.top.name)
        cell.copy_tree(self.ota.top)
        self.place(cell, x, y, "ota", self.instance.name)
        shift = db.Trans(x, y)
        prefix = f"{self.instance.name}/"
        shapes = {}
        for layer in ROUTED:
            for net, region in self.ota.metal.get(layer, {}).items():
                shapes.setdefault(layer, {}).setdefault(net, db.Region()).insert(region)
        for net, layers in (self.ota.routed or {}).items():
            for layer, region in layers.items():
                shapes.setdefault(layer, {}).setdefault(net, db.Region()).insert(region)
        for layer, nets in shapes.items():
            for net, region in nets.items():
                outside = self.outside.get(net, prefix + net if net else None)
                self.block(layer, region.transformed(shift), outside)

        pins = {}
        shapes = [shape.box for shape in self.ota.top.shapes(self.ota.layer("Metal3.pin")).each() if shape.is_box()]
        labels = self.ota.top.shapes(self.ota.layer("Metal3.text"))
        for text in (shape.text for shape in labels.each() if shape.is_text()):
            for box in shapes:
                if text.string in self.outside and box.contains(text.trans.disp.to_p()):
                    pins[self.outside[text.string]] = box.transformed(shift)
        if set(pins) != set(self.instance.nets):
            raise LayoutError(f"the drawn {self.ota.circuit.name} has pins for {sorted(pins)}, not for every net of "
                              f"{self.instance.name}")
        for net, box in pins.items():
            self.terminals.append(Terminal(net, "Metal3", box))
        keep = self.ota.top.bbox().transformed(shift)
        keep = db.Box(keep.left, max(box.top for box in pins.values()) + OTA_KEEP, keep.right, keep.top)
        self.reserve_all(keep, prefix.rstrip("/"))
        return pins

    def reserve_all(self, box, net):
        for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
            self.reserve(layer, box, net)

    # integration capacitor

    def draw_capacitor(self, left, bottom, exit_x):
        """The integration capacitor's units in a row, their plates joined, the top plate taken out below at
        exit_x and the bottom plate landed in the left corner; returns the Metal5 plate."""
        capacitor = self.capacitor
        top_net, bottom_net = capacitor.nets
        side = pcells.microns(capacitor.value("w"))
        cell = pcells.device(self.layout, "cmim", w=side, l=side)
        plate = shapes_of(cell, self.layer("Metal5"))[0]
        patch = shapes_of(cell, self.layer("TopMetal1"))[0]
        x, y = self.snap(left - plate.left, up=True), self.snap(bottom - plate.bottom, up=True)
        pitch = plate.width()
        for index in range(capacitor.m):
            self.place(cell, x + index * pitch, y, "cint", f"{capacitor.name}.{index + 1}")
            if index:
                self.draw("TopMetal1", db.Box(x + (index - 1) * pitch + patch.right, y + patch.bottom, x + index * pitch + patch.left,
                                              y + patch.top))
        whole = db.Box(x + plate.left, y + plate.bottom, x + (capacitor.m - 1) * pitch + plate.right, y + plate.top)
        if capacitor.m > 1:
            self.draw("Metal5", whole)

        self.sum_pad = amplifier.plate_exit(self, cell, x, y, top_net, "below", exit_x)
        mim = shapes_of(cell, self.layer("MIM"))[0].moved(x, y)
        self.out_pad = amplifier.plate_landing(self, self.snap(mim.left + amplifier.LANDING, up=True),
                                               self.snap(mim.bottom + amplifier.LANDING, up=True), bottom_net)
        self.reserve_all(whole, bottom_net)
        return whole

    # reset switch

    def draw_switch(self, x, top):
        """The reset switch in a p+ ring tied to its bulk, its drain on the left and its source on the right, the
        ring's top edge at top; returns the ring."""
        row_top = top - TAP - GUARD_CLEARANCE
        rise = max(self.gate_rise(round(self.switch.value("w") * 1e9)) + 145,
                   350 + self.transistor_cell(self.switch).bbox().top)
        tile = self.tile(self.switch, self.snap(x), self.snap(row_top - rise), role=self.switch_role)
        inner = db.Box(tile.left - GUARD_CLEARANCE, tile.bottom - GUARD_CLEARANCE, tile.right + GUARD_CLEARANCE,
                       row_top + GUARD_CLEARANCE)

        # The ring's inside below the gate belongs to the drain on the left and the source on the right, so RST
        # cannot reach the gate between them.
        pads = self.pads[self.switch.name]
        gate = pads["gate"].box.center()
        below = gate.y - self.grid // 2
        self.reserve_all(db.Box(inner.left, inner.bottom, gate.x + 100, below), pads["drain"].net)
        self.reserve_all(db.Box(gate.x + self.grid - 100, inner.bottom, inner.right, below), pads["source"].net)
        ring = self.guard_ring(inner, self.switch.nets[3])
        self.draw("ThickGateOx", ring.enlarged(amplifier.OXIDE_MARGIN, amplifier.OXIDE_MARGIN))
        return ring


def roles(gds_path, cell=CELL):
    return read_roles(gds_path, cell)


def draw(sizing, netlist_path, cell=CELL, ota_cell=amplifier.CELL):
    """The routed OTA as a subcell, the capacitor, the switch and the pins, with the terminals the router must join."""
    integrator = Integrator(sizing, schematic.read(netlist_path, cell), ota_cell)
    ota = amplifier.draw(sizing, netlist_path, ota_cell)
    ota.route()
    ota.finish()
    circuit, grid = integrator.circuit, integrator.grid

    # subcell at the origin, its pins along its bottom edge
    pins = integrator.place_ota(ota, 0, 0)
    bound = ota.top.bbox()
    pin_y = max(box.center().y for box in pins.values())
    floor = integrator.snap(pin_y - PIN_ROW)

    # reset switch right of the subcell with its ring's foot at the subcell's, the capacitor above it, and the
    # top plate exit right of the switch
    rise = max(integrator.gate_rise(round(integrator.switch.value("w") * 1e9)) + 145,
               350 + integrator.transistor_cell(integrator.switch).bbox().top)
    height = 2 * (TAP + GUARD_CLEARANCE) + rise + 2 * grid
    switch_x = integrator.snap(bound.right + BLOCK_GAP + TAP + GUARD_CLEARANCE + 145, up=True)
    ring = integrator.draw_switch(switch_x, integrator.snap(bound.bottom + height, up=True))
    exit_x = integrator.snap(ring.right + BLOCK_GAP + PIN_PITCH, up=True)
    integrator.draw_capacitor(bound.right + BLOCK_GAP, ring.top + 2 * BLOCK_GAP, exit_x)

    # pins: SUM, RST and the OTA's inputs on corridors of their own, the others right under the subcell's pins
    missing = [pin for pin in INPUTS if pin not in ota.circuit.pins]
    if missing:
        raise LayoutError(f"{ota.circuit.name} has no pin {', '.join(missing)}, whose wire the integrator keeps apart")
    sum_net, rst_net = integrator.capacitor.nets[0], integrator.switch.nets[1]
    integrator.corridors.append(Corridor(sum_net, integrator.sum_pad.box.center().x, integrator.sum_pad.box.top))
    for pin in INPUTS:
        net = integrator.outside[pin]
        integrator.corridors.append(Corridor(net, pins[net].center().x, pins[net].top))
    # The reset corridor rises past the switch's ring, so RST reaches the gate from above and not between the
    # drain and source landings, where the router first ran it 0.3 um from SUM.
    integrator.corridors.append(Corridor(rst_net, integrator.snap(ring.left - PIN_PITCH // 2), ring.top + 2 * grid))
    lanes = {lane.net for lane in integrator.corridors}
    shared = [pins[pin].center().x for pin in circuit.pins if pin not in lanes and pin in pins]
    start = shared[0] if shared else bound.center().x
    integrator.draw_pins(floor + PIN[1], start + (len(circuit.pins) * PIN_PITCH) // 2)
    return integrator


def build(sizing, netlist_path, gds_path, cell=CELL):
    integrator = draw(sizing, netlist_path, cell)
    integrator.route(order=[integrator.capacitor.nets[0]])
    integrator.save(gds_path, cell)
    return integrator
