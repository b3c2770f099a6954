import re

import klayout.db as db
import pytest

from aruslope import kit, netlist, pcells, spec
from aruslope.layout import placer, pump, schematic
from aruslope.sizing import pump as sizing_pump


@pytest.fixture(scope="module")
def design(root, tmp_path_factory):
    packet = sizing_pump.size_packet(spec.load(root / "specs/cix_channel.toml"), kit.corners(root / "signoff/channel.limits.toml"))
    folder = tmp_path_factory.mktemp("pump")
    netlist.render_pump({"packet": packet}, folder / "aru_pump.spice")
    return {"packet": packet}, folder / "aru_pump.spice"


@pytest.fixture(scope="module")
def drawn(design):
    return pump.draw(*design)


def swapped(path, tmp_path, first, second):
    """The netlist with the trim pins of two bits exchanged, as the planted fault does."""
    text = path.read_text()
    marker = "\0"
    text = re.sub(rf"\bTRIM{first}\b(?=.*sg13_hv)", marker, text)
    text = re.sub(rf"\bTRIM{second}\b(?=.*sg13_hv)", f"TRIM{first}", text)
    text = text.replace(marker, f"TRIM{second}")
    changed = tmp_path / "swapped.spice"
    changed.write_text(text)
    return changed


def unit_roles(top):
    found = {}
    for instance in top.each_inst():
        role = instance.property(pump.ROLE)
        if role is not None and (role.startswith("cap.") or role == "dummy"):
            found.setdefault(role, []).append((instance.trans.disp.x, instance.trans.disp.y))
    return found


def test_units_follow_the_netlist(drawn, design):
    circuit = schematic.read(design[1], "aru_pump")
    units = unit_roles(drawn.top)
    expected = {f"cap.{pump.cap_role(device)}": device.m for device in circuit.of_model("cap_cmim")}
    assert {role: len(sites) for role, sites in units.items() if role != "dummy"} == expected
    assert len(units["dummy"]) == drawn.array.dummies


def test_every_group_is_centred_in_the_drawing(drawn):
    units = unit_roles(drawn.top)
    pitch = drawn.pitch
    middle = ((drawn.array.columns - 1) * pitch / 2, (drawn.array.rows - 1) * pitch / 2)
    for role, sites in units.items():
        if role != "dummy":
            centre = (sum(x for x, _ in sites) / len(sites), sum(y for _, y in sites) / len(sites))
            assert centre == pytest.approx(middle, abs=1), role


def test_ring_sites_hold_dummies(drawn):
    dummies = set(unit_roles(drawn.top)["dummy"])
    for row, column in drawn.array.perimeter():
        assert (column * drawn.pitch, row * drawn.pitch) in dummies


def test_every_switch_has_a_role_and_pads(drawn, design):
    circuit = schematic.read(design[1], "aru_pump")
    for device in circuit.devices:
        if device.model == "cap_cmim":
            continue
        assert drawn.placement[device.name].property(pump.ROLE) == pump.switch_role(device)
        pads = drawn.pads[device.name]
        assert (pads["drain"].net, pads["gate"].net, pads["source"].net) == device.nets[:3]
    assert pump.switch_role(circuit.device("XMBR")) == "switch.plate_b.recharge"
    assert pump.cap_role(circuit.device("XCP")) == "pump"
    assert pump.cap_role(circuit.device("XCT3")) == "trim3"


def test_swapped_trim_bits_move_the_gates(design, tmp_path):
    changed = swapped(design[1], tmp_path, 1, 2)
    drawn = pump.draw(design[0], changed)
    assert drawn.pads["XMTS1"]["gate"].net == "TRIM2"
    assert drawn.pads["XMTS2"]["gate"].net == "TRIM1"


def test_every_pin_is_labelled_on_metal(drawn, design):
    circuit = schematic.read(design[1], "aru_pump")
    layout = drawn.layout
    labels = {shape.text.string: shape.text for shape in drawn.top.shapes(pcells.layer(layout, "Metal3.text")).each()}
    metal = db.Region(drawn.top.shapes(pcells.layer(layout, "Metal3")))
    assert set(labels) == set(circuit.pins)
    for text in labels.values():
        assert metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1


def test_roles_survive_the_gds(drawn, tmp_path):
    path = tmp_path / "aru_pump.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    drawn.layout.write(str(path), options)
    found = pump.roles(path)
    assert sum(1 for role, _, _ in found if role == "dummy") == drawn.array.dummies
    assert sum(1 for role, _, _ in found if role == "tap") >= 2


def test_shapes_are_on_the_grid(drawn):
    for index in drawn.layout.layer_indexes():
        for shape in drawn.top.shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), shape


def test_stale_netlist_raises(design):
    packet = dict(design[0]["packet"], unit_side=1.5e-6)
    with pytest.raises(pump.LayoutError, match="rebuild the netlist"):
        pump.draw({"packet": packet}, design[1])


def test_missing_cell_raises(design, tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(schematic.SchematicError, match="no subcircuit aru_pump"):
        pump.draw(design[0], empty)


def test_dummy_count_matches_the_placer(drawn):
    groups = {role: len(sites) for role, sites in unit_roles(drawn.top).items() if role != "dummy"}
    again = placer.common_centroid({role[len("cap."):]: count for role, count in groups.items()})
    assert again.dummies == len(unit_roles(drawn.top)["dummy"])


def test_small_pump_routes_every_net(cases, tmp_path):
    netlist_path = cases / "layout_schematic" / "small_pump.spice"
    built = pump.build({"packet": {"unit_side": 1.16e-6}}, netlist_path, tmp_path / "small_pump.gds", cell="small_pump")
    circuit = schematic.read(netlist_path, "small_pump")
    assert set(built.routed) | built.wired == set(circuit.nets())
    assert not set(built.routed) & built.wired
    layout = db.Layout()
    layout.read(str(tmp_path / "small_pump.gds"))
    assert layout.top_cell().name == "small_pump"


@pytest.mark.xfail(strict=True, reason="the TopMetal1 sheet must cover the gaps between units (TM1.a, TM1.b at a 2.9 um "
                   "pitch), so it lies over the 0.6 um Metal5 margin of every bottom plate; Magic finds about 0.25 fF per unit")
def test_top_plate_sheet_stays_off_the_bottom_plate_margins(drawn):
    layout = drawn.layout
    sheet = db.Region(drawn.top.begin_shapes_rec(pcells.layer(layout, "TopMetal1"))).merged()
    margins, capacitor = db.Region(), db.Region()
    for instance in drawn.top.each_inst():
        role = instance.property(pump.ROLE)
        if role and role.startswith("cap."):
            cell = instance.cell
            plate = cell.bbox_per_layer(pcells.layer(layout, "Metal5")).transformed(instance.trans)
            mim = cell.bbox_per_layer(pcells.layer(layout, "MIM")).transformed(instance.trans)
            margins += db.Region(plate) - db.Region(mim)
            capacitor.insert(mim)
    assert (margins & sheet).area() < 0.1 * capacitor.area()


@pytest.mark.xfail(strict=True, reason="GDS properties are numbered, so the role is stored under attribute 1, not 'role'")
def test_role_is_readable_by_name_from_the_gds(drawn, tmp_path):
    path = tmp_path / "aru_pump.gds"
    drawn.layout.write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    assert any(instance.property("role") == "dummy" for instance in layout.cell("aru_pump").each_inst())


def test_sheet_over_an_inner_unit_matches_the_sizing(drawn, design):
    # The sizing takes the whole Metal5 margin of a unit as covered by the top plate sheet, which holds for
    # a unit with active neighbours on all sides.
    layout = drawn.layout
    sheet = db.Region(drawn.top.shapes(pcells.layer(layout, "TopMetal1"))).merged()
    pitch, array = drawn.pitch, drawn.array
    inner = [(row, column) for row in range(1, array.rows - 1) for column in range(1, array.columns - 1)
             if all(array.at(row + i, column + j) != placer.DUMMY for i in (-1, 0, 1) for j in (-1, 0, 1))]
    assert inner
    row, column = inner[0]
    instance = next(one for one in drawn.top.each_inst() if one.trans.disp == db.Vector(column * pitch, row * pitch))
    plate = instance.cell.bbox_per_layer(pcells.layer(layout, "Metal5")).transformed(instance.trans)
    mim = instance.cell.bbox_per_layer(pcells.layer(layout, "MIM")).transformed(instance.trans)
    covered = ((db.Region(plate) - db.Region(mim)) & sheet).area() * 1e-18
    geometry = sizing_pump.unit_geometry(design[0]["packet"]["unit_side"])
    assert covered == pytest.approx(geometry.plate**2 - geometry.mim**2, rel=1e-6)
    assert geometry.pitch == pytest.approx(pitch * 1e-9)


# plate B wired by the generator up the middle of its zone
def test_plate_b_is_drawn_up_the_middle(drawn):
    drains = drawn.plate_drains()
    landing = next(one.box for one in drawn.terminals if one.net == drawn.top_net and one.layer == "Metal4")
    assert drawn.wired == {drawn.top_net}
    trunk = [polygon.bbox() for polygon in drawn.metal["Metal2"][drawn.top_net].each()
             if polygon.bbox().top > max(box.top for box in drains)]
    assert len(trunk) == 1
    middle = sum(box.center().x for box in drains) / len(drains)
    assert abs(trunk[0].center().x - middle) <= drawn.grid / 2
    via3 = [polygon.bbox() for polygon in db.Region(drawn.top.shapes(drawn.layer("Via3"))).each()
            if polygon.bbox().overlaps(landing.enlarged(500, 500))]
    assert len(via3) == 1
    pad = drawn.pad_half["Metal4"][0]
    assert landing.left <= via3[0].center().x - pad and via3[0].center().x + pad <= landing.right


# The landing's left edge is put at these distances from the trunk column, so that the trunk column
# falls near one edge of the landing or just outside it.
@pytest.mark.parametrize("edge", [-1100, -1030, -970, -900, -170, -100, -30, 30, 70, 130, 330])
def test_plate_b_pad_stays_under_an_off_grid_landing(design, edge):
    drawn = pump.draw(*design)
    landing = next(one for one in drawn.terminals if one.net == drawn.top_net and one.layer == "Metal4")
    drains = drawn.plate_drains()
    trunk = drawn.snap(sum(box.center().x for box in drains) // len(drains) + drawn.grid // 2)
    moved = landing.box.moved(trunk + edge - landing.box.left, 0)
    drawn.terminals = [one for one in drawn.terminals if one is not landing]
    drawn.metal["Metal4"][drawn.top_net] = db.Region()
    drawn.terminals.append(pump.Terminal(drawn.top_net, "Metal4", moved))
    drawn.wire_plate()
    metal4 = (db.Region(moved) + drawn.metal["Metal4"][drawn.top_net]).merged()
    width = drawn.rules.metal("Metal4").width
    assert metal4.width_check(width).is_empty() and metal4.space_check(drawn.rules.metal("Metal4").space).is_empty()
