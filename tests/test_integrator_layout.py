import collections
import copy
import json

import klayout.db as db
import pytest

from aruslope import netlist
from aruslope.layout import cell, integrator, schematic, symmetry
from aruslope.layout.cell import LayoutError, PIN, WIDE_SPACE

METALS = ("Metal2", "Metal3", "Metal4")


@pytest.fixture(scope="module")
def sized(cases):
    return json.loads((cases / "layout_ota" / "sizing.json").read_text())


def rendered(sized, folder):
    path = folder / "aru_integrator.spice"
    netlist.render_integrator(sized, path)
    return path


@pytest.fixture(scope="module")
def design(sized, tmp_path_factory):
    return sized, rendered(sized, tmp_path_factory.mktemp("integrator"))


@pytest.fixture(scope="module")
def built(design, tmp_path_factory):
    path = tmp_path_factory.mktemp("integrator_gds") / "aru_integrator.gds"
    return integrator.build(*design, path), path


def metal(drawing, net, layer):
    """Drawn and routed metal of a net on a layer."""
    found = db.Region()
    found += drawing.metal[layer].get(net, db.Region())
    found += (drawing.routed.get(net) or {}).get(layer, db.Region())
    return found.merged()


def corridor_box(drawing, net):
    """The reserved lane of a pin, as draw_pins reserves it."""
    lane = next(one for one in drawing.corridors if one.net == net)
    pin = min((one.box for one in drawing.terminals if one.net == net and one.layer == "Metal3" and one.box.center().x == lane.x
               and one.box.width() == PIN[0]), key=lambda box: box.bottom)
    half = 2 * drawing.grid - drawing.metal2_pad[0] - WIDE_SPACE
    return db.Box(lane.x - half, pin.bottom, lane.x + half, lane.top), pin


def test_integrator_holds_the_ota_capacitor_and_switch(built):
    drawing, path = built
    found = collections.Counter(role for role, _, _ in integrator.roles(path))
    assert found["ota"] == 1 and found["cint"] == 1 and found["switch.reset"] == 1 and found["tap"] == 4
    sub = drawing.placement["XOTA"].cell
    assert sub.name == "aru_ota"
    assert sum(1 for instance in sub.each_inst() if instance.property(cell.ROLE) == "dummy") == 14
    assert symmetry.check(path) == []


def test_switch_joins_the_plates(built):
    drawing, _ = built
    pads = drawing.pads["XMRST"]
    assert (pads["drain"].net, pads["gate"].net, pads["source"].net) == ("OUT", "RST", "SUM")
    assert drawing.sum_pad.net == "SUM" and drawing.out_pad.net == "OUT"


def test_every_pin_is_labelled_on_metal3(built, design):
    drawing, _ = built
    circuit = schematic.read(design[1], "aru_integrator")
    labels = {shape.text.string: shape.text for shape in drawing.top.shapes(drawing.layer("Metal3.text")).each()}
    metal3 = db.Region(drawing.top.shapes(drawing.layer("Metal3")))
    assert set(labels) == set(circuit.pins)
    for text in labels.values():
        assert metal3.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1


def test_every_net_is_routed(built, design):
    drawing, _ = built
    assert set(schematic.read(design[1], "aru_integrator").nets()) <= set(drawing.routed)


@pytest.mark.parametrize("net", ["SUM", "INM"])
def test_input_keeps_its_corridor(built, net):
    drawing, _ = built
    lane, pin = corridor_box(drawing, net)
    assert lane.height() > 2 * drawing.grid
    for other in drawing.routed:
        if other == net:
            continue
        for layer in ("Metal1",) + METALS:
            shapes = (drawing.routed[other] or {}).get(layer, db.Region())
            assert shapes.interacting(db.Region(lane)).is_empty(), (other, layer)
    assert not metal(drawing, net, "Metal3").interacting(db.Region(pin)).is_empty()


def test_sum_pin_sits_under_the_top_plate_exit(built):
    drawing, _ = built
    lane = next(one for one in drawing.corridors if one.net == "SUM")
    assert lane.x == drawing.sum_pad.box.center().x and lane.top == drawing.sum_pad.box.top


def test_inm_pin_sits_under_the_ota_pin(built):
    drawing, _ = built
    lane = next(one for one in drawing.corridors if one.net == "INM")
    sub = drawing.placement["XOTA"]
    texts = [shape.text for shape in sub.cell.shapes(drawing.layer("Metal3.text")).each() if shape.text.string == "INM"]
    assert len(texts) == 1 and texts[0].x + sub.trans.disp.x == lane.x


# Two router pitches between the reset wire and the inputs, on every routing layer above the devices' own
# Metal1, where the gate patch of the switch sits 0.21 um from its source strip.
@pytest.mark.parametrize("net", ["SUM", "INM"])
def test_no_reset_wire_along_the_inputs(built, net):
    drawing, _ = built
    for layer in METALS:
        reset, victim = metal(drawing, "RST", layer), metal(drawing, net, layer)
        if reset.is_empty() or victim.is_empty():
            continue
        assert reset.separation_check(victim, 2 * drawing.grid).is_empty(), layer


def test_reset_reaches_the_gate_from_above(built):
    drawing, _ = built
    pads = drawing.pads["XMRST"]
    below = max(pads["drain"].box.top, pads["source"].box.top)
    wire = db.Region()
    for layer in METALS:
        wire += (drawing.routed["RST"] or {}).get(layer, db.Region())
    lane = next(one for one in drawing.corridors if one.net == "RST")
    inside = db.Region(db.Box(pads["drain"].box.left, below - 2000, pads["source"].box.right, pads["gate"].box.bottom))
    assert (wire & inside).is_empty()
    assert lane.top > pads["gate"].box.top


def test_two_capacitor_units_share_one_top_plate_exit(sized, tmp_path):
    split = copy.deepcopy(sized)
    split["integrator"]["cint"] = {"side": 40e-6, "m": 2}
    drawing = integrator.build(split, rendered(split, tmp_path), tmp_path / "aru_integrator.gds")
    assert sum(1 for instance in drawing.top.each_inst() if instance.property(cell.ROLE) == "cint") == 2
    assert sum(1 for one in drawing.terminals if one.net == "SUM" and one.layer == "Metal4") == 1
    sheet = db.Region(drawing.top.begin_shapes_rec(drawing.layer("TopMetal1"))).merged()
    units = db.Region([instance.bbox() for instance in drawing.top.each_inst() if instance.property(cell.ROLE) == "cint"])
    assert sheet.interacting(units).count() == 1


# refused inputs

@pytest.mark.parametrize("key, value, message", [
    ("cint", None, "no side of the integration capacitor"),
    ("cint", {"m": 1}, "no side of the integration capacitor"),
    ("cint", {"side": "60.6u", "m": 1}, "no side of the integration capacitor"),
    ("cint", {"side": 6.06e-05, "m": 0}, "not a positive whole number"),
    ("cint", {"side": 6.06e-05, "m": 1.0}, "not a positive whole number"),
    ("cint", {"side": 6.06e-05, "m": 2}, "rebuild the netlist"),
    ("cint", {"side": 6.06e-05 * (1 + 2e-6), "m": 1}, "rebuild the netlist"),
])
def test_garbled_integration_capacitor_is_refused(design, key, value, message):
    sized = copy.deepcopy(design[0])
    if value is None:
        del sized["integrator"][key]
    else:
        sized["integrator"][key] = value
    with pytest.raises(LayoutError, match=message):
        integrator.draw(sized, design[1])


@pytest.mark.parametrize("change, message", [
    (lambda part: part.pop("MRST"), "differs from the sizing"),
    (lambda part: part["MRST"].update(w=1.1e-6), "differs from the sizing"),
    (lambda part: part["MRST"].update(model="sg13_hv_pmos"), "differs from the sizing"),
])
def test_garbled_switch_is_refused(design, change, message):
    sized = copy.deepcopy(design[0])
    change(sized["integrator"]["devices"])
    with pytest.raises(LayoutError, match=message):
        integrator.draw(sized, design[1])


def test_switch_across_the_wrong_nets_is_refused(design, tmp_path):
    path = tmp_path / "swapped.spice"
    path.write_text(design[1].read_text().replace("XMRST OUT RST SUM VSS", "XMRST SUM RST OUT VSS"))
    with pytest.raises(LayoutError, match="does not join the plates"):
        integrator.draw(design[0], path)


def test_netlist_without_the_ota_is_refused(design, tmp_path):
    path = tmp_path / "no_ota.spice"
    path.write_text(design[1].read_text().replace("XOTA VINTREF INM OUT IBIAS AVDD VSS aru_ota\n", ""))
    with pytest.raises(LayoutError, match="holds 0 aru_ota devices"):
        integrator.draw(design[0], path)


def test_missing_netlist_is_refused(design, tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        integrator.draw(design[0], tmp_path / "none.spice")
