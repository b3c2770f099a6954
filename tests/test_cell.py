import dataclasses

import klayout.db as db
import pytest

from aruslope.layout import cell, schematic
from aruslope.layout.cell import DUMMY, Generator, LayoutError, unit_order


def rows(path, name="matched_rows"):
    """The input pair in a p+ ring above its mirror load in an n-well ring, as the OTA will draw them."""
    circuit = schematic.read(path, name)
    drawing = Generator(circuit)
    pair = drawing.matched_group("pair", {"a": circuit.device("XM1"), "b": circuit.device("XM2")}, 0, 0)
    load = drawing.matched_group("load", {"a": circuit.device("XM3"), "b": circuit.device("XM4")}, 0, pair.bottom - 2000)
    drawing.draw("ThickGateOx", (pair + load).enlarged(300, 300))
    drawing.draw_pins(load.bottom - 2000, 0)
    return drawing


@pytest.fixture(scope="module")
def netlist(cases):
    return cases / "layout_cell" / "matched_rows.spice"


@pytest.fixture(scope="module")
def routed(netlist, tmp_path_factory):
    drawing = rows(netlist)
    drawing.route()
    drawing.finish()
    path = tmp_path_factory.mktemp("rows") / "matched_rows.gds"
    drawing.write(path)
    return drawing, path


def centroids(order):
    found = {}
    for index, name in enumerate(order):
        found.setdefault(name, []).append(index)
    return {name: sum(sites) / len(sites) for name, sites in found.items()}


# unit order

@pytest.mark.parametrize("units, expected", [
    ({"a": 2, "b": 2}, "abba"),
    ({"a": 4, "b": 4}, "abbaabba"),
    ({"b": 2, "a": 2}, "baab"),
    ({"a": 2, "b": 2, "c": 2}, "abccba"),
    ({"a": 1, "b": 2}, "bab"),
    ({"b": 2, "a": 1}, "bab"),
    ({"a": 3, "b": 2}, "ababa"),
    ({"a": 2, "b": 4}, "abbbba"),
    ({"a": 1}, "a"),
])
def test_unit_order(units, expected):
    order = unit_order(units)
    assert "".join(order) == expected
    middle = (len(order) - 1) / 2
    assert all(centre == middle for centre in centroids(order).values())
    assert {name: order.count(name) for name in units} == units


@pytest.mark.parametrize("units, message", [
    ({}, "at least one member"),
    ({"a": 1, "b": 1}, "odd unit counts"),
    ({"a": 3, "b": 1}, "odd unit counts"),
    ({"a": 2, "b": 0}, "not a positive whole number"),
    ({"a": 2, "b": -2}, "not a positive whole number"),
    ({"a": 2, "b": 2.0}, "not a positive whole number"),
    ({"a": 2, "b": True}, "not a positive whole number"),
    ({"a": 2, DUMMY: 2}, "cannot name"),
    ({"a": 2, "b.c": 2}, "cannot name"),
    ({"a": 2, "": 2}, "cannot name"),
])
def test_bad_units_raise(units, message):
    with pytest.raises(LayoutError, match=message):
        unit_order(units)


# matched rows

def instances(drawing):
    found = []
    for instance in drawing.top.each_inst():
        role = instance.property(cell.ROLE)
        if role != "tap":
            found.append((instance.trans.disp.x, instance.trans.disp.y, role))
    return sorted(found)


def test_rows_hold_dummies_at_the_ends(netlist):
    drawing = rows(netlist)
    placed = instances(drawing)
    by_row = {}
    for x, y, role in placed:
        by_row.setdefault(y, []).append(role)
    assert sorted(by_row.values()) == [
        [DUMMY, "match.load.a", "match.load.b", "match.load.b", "match.load.a", DUMMY],
        [DUMMY, "match.pair.a", "match.pair.b", "match.pair.b", "match.pair.a", DUMMY],
    ]
    for y in by_row:
        xs = sorted(x for x, row, _ in placed if row == y)
        assert len({b - a for a, b in zip(xs, xs[1:])}) == 1


def test_dummies_sit_on_the_bulk_net(netlist):
    drawing = rows(netlist)
    for name, bulk in (("pair.dummy.1", "VSS"), ("pair.dummy.2", "VSS"), ("load.dummy.1", "AVDD"), ("load.dummy.2", "AVDD")):
        assert {pad.net for pad in drawing.pads[name].values()} == {bulk}
    assert {pad.net for pad in drawing.pads["XM1.1"].values()} == {"OUTN", "INP", "TAIL"}


def test_units_of_a_mirror_pair_face_opposite_ways(netlist):
    drawing = rows(netlist)
    first, second = drawing.pads["XM1.1"], drawing.pads["XM1.2"]
    assert first["drain"].box.center().x > first["source"].box.center().x
    assert second["drain"].box.center().x < second["source"].box.center().x


def test_members_share_the_row_centre(netlist):
    placed = instances(rows(netlist))
    for group in ("pair", "load"):
        units = [(x, role) for x, _, role in placed if role.startswith(f"match.{group}.")]
        middle = sum(x for x, _ in units) / len(units)
        for name in ("a", "b"):
            xs = [x for x, role in units if role == f"match.{group}.{name}"]
            assert sum(xs) / len(xs) == middle


def test_rings_are_tied_to_the_bulk(netlist):
    drawing = rows(netlist)
    assert {terminal.net for terminal in drawing.terminals if terminal.layer == "Metal1"} == {"VSS", "AVDD"}
    taps = {instance.cell.basic_name() for instance in drawing.top.each_inst() if instance.property(cell.ROLE) == "tap"}
    assert taps == {"ptap1", "ntap1"}
    well = db.Region(drawing.top.shapes(drawing.layer("NWell")))
    for instance in drawing.top.each_inst():
        role = instance.property(cell.ROLE)
        if role.startswith("match.load"):
            assert (db.Region(instance.bbox()) - well).is_empty()
        if role.startswith("match.pair"):
            assert (db.Region(instance.bbox()) & well).is_empty()


# At 1 um the gate landing is the top of a tile, at 0.93 um the PCell's oxide or n-well. The tops step
# through one router pitch, so that one of them leaves no slack when the row snaps to the grid.
@pytest.mark.parametrize("width", ["1u", "0.93u"])
def test_rings_end_at_the_given_top(netlist, tmp_path, width):
    changed = tmp_path / "changed.spice"
    changed.write_text(netlist.read_text().replace("w=1u", f"w={width}"))
    circuit = schematic.read(changed, "matched_rows")
    for top in range(0, 500, 25):
        drawing = Generator(circuit)
        pair = drawing.matched_group("pair", {"a": circuit.device("XM1"), "b": circuit.device("XM2")}, 0, top)
        load = drawing.matched_group("load", {"a": circuit.device("XM3"), "b": circuit.device("XM4")}, 0, top - 20000)
        assert (pair.top, load.top) == (top, top - 20000)
        for instance in drawing.top.each_inst():
            role = instance.property(cell.ROLE)
            if role.startswith("match.pair"):
                assert instance.bbox().top <= pair.top - cell.TAP - cell.GUARD_CLEARANCE
            if role.startswith("match.load"):
                assert instance.bbox().top <= load.top - cell.WELL_MARGIN - cell.NTAP - cell.GUARD_CLEARANCE


def test_ring_frames_cover_the_tap_metal(netlist):
    drawing = rows(netlist)
    frame = db.Region(drawing.top.shapes(drawing.layer("Metal1")))
    for instance in drawing.top.each_inst():
        if instance.property(cell.ROLE) == "tap":
            metal = db.Region(instance.cell.shapes(drawing.layer("Metal1"))).transformed(instance.trans)
            assert (metal - frame).is_empty(), instance.cell.name


# At 0.93 um the landing row leaves the gate patch no slack above the channel.
@pytest.mark.parametrize("width", ["1u", "0.93u"])
def test_gate_patches_reach_the_metal1_area(netlist, tmp_path, width):
    changed = tmp_path / "changed.spice"
    changed.write_text(netlist.read_text().replace("w=1u", f"w={width}"))
    drawing = rows(changed)
    least = drawing.rules.metal("Metal1").area
    for net in ("INP", "INN"):
        patches = list(drawing.metal["Metal1"][net].merged().each())
        assert len(patches) == 2
        assert all(patch.area() >= least for patch in patches)


@pytest.mark.parametrize("length, pitch", [("0.5u", 2000), ("0.55u", 2500), ("3u", 4500)])
def test_long_units_take_a_wider_pitch(netlist, tmp_path, length, pitch):
    changed = tmp_path / "changed.spice"
    changed.write_text(netlist.read_text().replace("l=1u", f"l={length}"))
    drawing = rows(changed)
    gates = {name: drawing.pads[name]["gate"].box.center().x for name in ("XM2.2", "XM1.2", "XM4.2", "XM3.2")}
    assert gates["XM1.2"] - gates["XM2.2"] == pitch
    assert gates["XM3.2"] - gates["XM4.2"] == pitch


def test_every_net_is_routed(routed, netlist):
    drawing, path = routed
    assert set(drawing.routed) == set(schematic.read(netlist, "matched_rows").nets())
    assert [role for role, _, _ in cell.read_roles(path, "matched_rows")].count(DUMMY) == 4


def member(netlist, name, **changes):
    device = schematic.read(netlist, "matched_rows").device(name)
    return dataclasses.replace(device, **changes)


@pytest.mark.parametrize("changes, message", [
    ({"parameters": {"w": "1u", "l": "1.1u", "ng": "1", "m": "2"}}, "differ in model, bulk or size"),
    ({"parameters": {"w": "1.1u", "l": "1u", "ng": "1", "m": "2"}}, "differ in model, bulk or size"),
    ({"nets": ("OUTP", "INN", "TAIL", "TAIL")}, "differ in model, bulk or size"),
    ({"model": "sg13_hv_pmos"}, "differ in model, bulk or size"),
    ({"parameters": {"w": "1u", "l": "1u", "ng": "2", "m": "2"}}, "one finger"),
    ({"model": "cap_cmim"}, "not a transistor"),
])
def test_unmatched_members_raise(netlist, changes, message):
    circuit = schematic.read(netlist, "matched_rows")
    with pytest.raises(LayoutError, match=message):
        Generator(circuit).unit_row("pair", {"a": circuit.device("XM1"), "b": member(netlist, "XM2", **changes)}, 0, 0)
    with pytest.raises(LayoutError, match=message):
        Generator(circuit).unit_row("pair", {"b": member(netlist, "XM2", **changes), "a": circuit.device("XM1")}, 0, 0)


@pytest.mark.parametrize("group", ["", "in.pair", None])
def test_bad_group_name_raises(netlist, group):
    circuit = schematic.read(netlist, "matched_rows")
    with pytest.raises(LayoutError, match="cannot name a matched group"):
        Generator(circuit).unit_row(group, {"a": circuit.device("XM1"), "b": circuit.device("XM2")}, 0, 0)


def test_two_odd_members_raise(netlist):
    circuit = schematic.read(netlist, "matched_rows")
    single = {"w": "1u", "l": "1u", "ng": "1", "m": "1"}
    members = {"a": member(netlist, "XM1", parameters=single), "b": member(netlist, "XM2", parameters=single)}
    with pytest.raises(LayoutError, match="odd unit counts"):
        Generator(circuit).unit_row("pair", members, 0, 0)


def test_one_device_for_two_members_raises(netlist):
    circuit = schematic.read(netlist, "matched_rows")
    with pytest.raises(LayoutError, match="one device for two members"):
        Generator(circuit).unit_row("pair", {"a": circuit.device("XM1"), "b": circuit.device("XM1")}, 0, 0)


def test_empty_group_raises(netlist):
    circuit = schematic.read(netlist, "matched_rows")
    with pytest.raises(LayoutError, match="no members"):
        Generator(circuit).matched_group("pair", {}, 0, 0)


def test_missing_gds_raises(tmp_path):
    with pytest.raises(LayoutError, match="cannot read"):
        cell.read_roles(tmp_path / "none.gds", "matched_rows")


def test_garbled_gds_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02" + b"garbled" * 10)
    with pytest.raises(LayoutError, match="cannot read"):
        cell.read_roles(path, "matched_rows")


def test_roles_of_another_cell_raise(routed):
    with pytest.raises(LayoutError, match="has no cell"):
        cell.read_roles(routed[1], "aru_pump")
