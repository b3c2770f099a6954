import collections
import json

import klayout.db as db
import pytest

from aruslope import pcells
from aruslope.layout import cell, channel, schematic, symmetry
from aruslope.layout.cell import LayoutError

AREA_LIMIT = 20000       # um2, from the plan's section Circuit
LIMIT = channel.INPUT_CLEARANCE


@pytest.fixture(scope="module")
def design(root):
    sizing_path, netlist_path = root / "build/sizing.json", root / "build/netlist/aru_channel.spice"
    for path in (sizing_path, netlist_path):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(root)} is missing; run make all first")
    return json.loads(sizing_path.read_text()), netlist_path


@pytest.fixture(scope="module")
def built(design, tmp_path_factory):
    path = tmp_path_factory.mktemp("channel_gds") / "aru_channel.gds"
    return channel.build(*design, path), path


@pytest.fixture(scope="module")
def clearance(built):
    return channel.input_clearance(built[1])


def labels(drawing):
    return {shape.text.string: shape.text for shape in drawing.top.shapes(drawing.layer("Metal3.text")).each()}


def planted(source, target, shapes):
    """A copy of a GDS with boxes added to its top cell, each on a metal and labelled on Metal3 when named."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    for layer, box, name in shapes:
        top.shapes(layout.layer(*pcells.LAYERS[layer])).insert(box)
        if name:
            top.shapes(layout.layer(*pcells.LAYERS["Metal3.text"])).insert(db.Text(name, db.Trans(box.center())))
    layout.write(str(target))
    return target


def input_pin(drawing):
    text = labels(drawing)[channel.INPUT]
    return next(shape.box for shape in drawing.top.shapes(drawing.layer("Metal3.pin")).each()
                if shape.box.contains(db.Point(text.x, text.y)))


# the built channel

def test_channel_holds_the_four_cells_in_two_rings(built):
    drawing, path = built
    found = collections.Counter(role for role, _, _ in channel.roles(path))
    assert found == {"int": 1, "pump": 1, "comp": 1, "logic": 1, "tap": 8}
    assert symmetry.check(path) == []


def test_every_pin_is_labelled_on_metal3_at_the_edge(built, design):
    drawing, _ = built
    circuit = schematic.read(design[1], channel.CELL)
    found = labels(drawing)
    metal3 = db.Region(drawing.top.shapes(drawing.layer("Metal3")))
    bound = drawing.top.bbox()
    assert set(found) == set(circuit.pins) and len(found) == len(circuit.pins)
    for text in found.values():
        point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert metal3.interacting(point).count() == 1, text.string
        assert min(abs(text.x - bound.left), abs(bound.right - text.x)) == cell.PIN[0] // 2, text.string


def test_area_is_under_the_limit(built):
    bound = built[0].top.bbox()
    assert bound.width() * bound.height() / 1e6 <= AREA_LIMIT


def test_every_net_is_routed(built, design):
    drawing, _ = built
    assert set(schematic.read(design[1], channel.CELL).nets()) <= set(drawing.routed)


def test_integrator_input_and_sum_share_the_pin(built):
    drawing, _ = built
    pins = drawing.pins["aru_integrator"]
    joined = {terminal.net for terminal in drawing.terminals if terminal.box in (pins["INM"], pins["SUM"])}
    assert joined == {channel.INPUT}


# the input's clearance

def test_input_keeps_clear_of_every_switching_net(clearance):
    assert set(clearance) == set(channel.SWITCHING) | set(channel.DIGITAL_CELLS)
    assert channel.input_findings(clearance) == []
    for name in channel.SWITCHING:
        assert clearance[name][0] is not None and clearance[name][0] >= LIMIT, name


@pytest.mark.parametrize("gap, fails", [(LIMIT - 5, True), (LIMIT, False)])
def test_switching_metal_just_past_the_limit_fails(built, tmp_path, gap, fails):
    drawing, path = built
    pin = input_pin(drawing)
    near = db.Box(pin.left - gap - 600, pin.bottom, pin.left - gap, pin.top)
    found = channel.input_clearance(planted(path, tmp_path / "near.gds", [("Metal3", near, "CK")]))
    assert found["CK"] == (gap, "Metal3")
    assert bool(channel.input_findings(found)) == fails


# the measurement on a small layout of its own

def small(path, shapes, cell=channel.CELL):
    layout = db.Layout()
    top = layout.create_cell(cell)
    for layer, box, name in shapes:
        top.shapes(layout.layer(*pcells.LAYERS[layer])).insert(box)
        if name:
            top.shapes(layout.layer(*pcells.LAYERS["Metal3.text"])).insert(db.Text(name, db.Trans(box.center())))
    layout.write(str(path))
    return path


WIRE = [("Metal3", db.Box(0, 0, 10000, 200), "IN"), ("Metal2", db.Box(0, 0, 200, 5000), None),
        ("Via2", db.Box(5, 5, 195, 195), None)]


@pytest.mark.parametrize("first, second", [(1000, 1200), (1200, 1000)])
def test_least_distance_over_the_layers_is_picked(tmp_path, first, second):
    shapes = WIRE + [("Metal3", db.Box(2000, 200 + first, 3000, 400 + first), "CK"),
                     ("Metal2", db.Box(200 + second, 3000, 400 + second, 4000), None),
                     ("Via2", db.Box(205 + second, 3805, 395 + second, 3995), None),
                     ("Metal3", db.Box(200 + second, 3800, 400 + second, 4000), "CK")]
    found = channel.input_clearance(small(tmp_path / "small.gds", shapes), switching=("CK",), digital=())
    assert found["CK"] == (min(first, second), "Metal3" if first < second else "Metal2")


@pytest.mark.parametrize("clock, reset", [(1000, 1200), (1200, 1000)])
def test_findings_start_at_the_nearest_net(tmp_path, clock, reset):
    shapes = WIRE + [("Metal3", db.Box(2000, 200 + clock, 3000, 400 + clock), "CK"),
                     ("Metal3", db.Box(2000, -200 - reset, 3000, -reset), "RST")]
    found = channel.input_clearance(small(tmp_path / "small.gds", shapes), switching=("CK", "RST"), digital=())
    assert found == {"CK": (clock, "Metal3"), "RST": (reset, "Metal3")}
    nearest = ["CK", "RST"] if clock < reset else ["RST", "CK"]
    assert [line.split(" from ")[1].split()[0] for line in channel.input_findings(found)] == nearest


def test_switching_net_shorted_to_the_input_fails(tmp_path):
    shapes = WIRE + [("Metal3", db.Box(9000, 0, 12000, 200), "CK")]
    found = channel.input_clearance(small(tmp_path / "short.gds", shapes), switching=("CK",), digital=())
    assert found["CK"] == (0, "short") and channel.input_findings(found)


@pytest.mark.parametrize("shapes, options, message", [
    (WIRE, {"switching": ("CK",), "digital": ()}, "no label CK"),
    (WIRE[1:] + [("Metal3", db.Box(0, 0, 10000, 200), "VSS")], {"switching": (), "digital": ()}, "no label IN"),
    (WIRE, {"switching": (), "digital": ("aru_comp",)}, "places no aru_comp"),
])
def test_small_layout_lacking_a_part_is_refused(tmp_path, shapes, options, message):
    with pytest.raises(LayoutError, match=message):
        channel.input_clearance(small(tmp_path / "small.gds", shapes), **options)


def test_missing_or_garbled_gds_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="cannot read"):
        channel.input_clearance(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(LayoutError, match="cannot read"):
        channel.input_clearance(garbled)
    with pytest.raises(LayoutError, match="has no cell aru_channel"):
        channel.input_clearance(small(tmp_path / "other.gds", WIRE, cell="aru_other"))


# refused netlists

@pytest.mark.parametrize("case, message", [
    ("no_pump.spice", "holds 0 aru_pump instances, and the channel places one"),
    ("short_comp.spice", "XCOMP joins 5 nets, and aru_comp has 6 pins"),
    ("split_input.spice", "INM and SUM are on IN and SUM"),
])
def test_garbled_channel_netlist_is_refused(design, cases, case, message):
    with pytest.raises(LayoutError, match=message):
        channel.draw(design[0], cases / "layout_channel" / case)


def test_missing_netlist_is_refused(design, tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        channel.draw(design[0], tmp_path / "none.spice")
