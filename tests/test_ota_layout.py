import collections
import copy
import dataclasses
import json

import klayout.db as db
import pytest

from aruslope import cli, netlist
from aruslope import pcells
from aruslope.layout import cell, ota, schematic, symmetry
from aruslope.layout.cell import DUMMY, Generator, LayoutError


@pytest.fixture(scope="module")
def sized(cases):
    return json.loads((cases / "layout_ota" / "sizing.json").read_text())


@pytest.fixture(scope="module")
def design(sized, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    netlist.render_ota(sized, folder / "aru_ota.spice")
    return sized, folder / "aru_ota.spice"


@pytest.fixture(scope="module")
def built(design, tmp_path_factory):
    path = tmp_path_factory.mktemp("ota_gds") / "aru_ota.gds"
    return ota.build(*design, path), path


def placed(top):
    """(role, instance) of every device instance but the taps."""
    return [(instance.property(cell.ROLE), instance) for instance in top.each_inst() if instance.property(cell.ROLE) != "tap"]


def centre(instance):
    box = instance.bbox()
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


# roles and counts

def test_every_device_carries_its_role(built, design):
    drawing, path = built
    circuit = schematic.read(design[1], "aru_ota")
    parts = design[0]["integrator"]["devices"]
    expected = collections.Counter({"comp.cc": 1, "comp.rz": 1, DUMMY: drawing.dummies})
    for device in circuit.of_model(cell.NMOS) + circuit.of_model(cell.PMOS):
        expected[parts[device.name.removeprefix("X")]["role"]] += device.m
    found = collections.Counter(role for role, _, _ in ota.roles(path))
    assert found - collections.Counter({"tap": found["tap"]}) == expected
    assert found["tap"] == 12


def test_compensation_comes_from_the_kit(built):
    drawing, _ = built
    kinds = {role: instance.cell.basic_name() for role, instance in placed(drawing.top)}
    assert kinds["comp.cc"] == "cmim" and kinds["comp.rz"] == "rppd"
    assert set(drawing.resistor_pads) == {"D2", "NZ"}
    assert drawing.resistor_pads["NZ"].box.left > drawing.resistor_pads["D2"].box.left
    assert drawing.exit_pad.net == "NZ" and drawing.plate_pad.net == "OUT"


def test_record_counts_the_matched_units(built):
    _, path = built
    record = json.loads(symmetry.record_path(path).read_text())
    assert record["dummies"] == {"capacitor": 0, "transistor": 14}
    assert record["units"] == {"match.load.a": 2, "match.load.b": 2, "match.pair.a": 2, "match.pair.b": 2}
    assert symmetry.check(path) == []


def test_every_device_row_ends_in_a_dummy(built):
    """Every row of transistors, matched or not, has a dummy at both ends, two per row in all."""
    drawing, _ = built
    rows = collections.defaultdict(list)
    for role, instance in placed(drawing.top):
        if instance.cell.basic_name() in cell.TRANSISTORS.values():
            rows[instance.trans.disp.y].append((instance.bbox().center().x, role))
    assert len(rows) == 7
    for y, units in rows.items():
        units.sort()
        assert units[0][1] == DUMMY and units[-1][1] == DUMMY, y
        assert all(role != DUMMY for _, role in units[1:-1]), y
    assert drawing.dummies == 2 * len(rows)


# matched groups

def test_pair_and_load_share_their_centroids(built):
    drawing, _ = built
    groups = collections.defaultdict(lambda: collections.defaultdict(list))
    for role, instance in placed(drawing.top):
        if role.startswith("match."):
            _, group, member = role.split(".")
            groups[group][member].append(centre(instance))
    assert set(groups) == {"pair", "load"}
    for members in groups.values():
        means = [tuple(sum(axis) / len(points) for axis in zip(*points)) for points in members.values()]
        assert len(means) == 2 and means[0] == pytest.approx(means[1], abs=1)


def test_every_matched_row_ends_in_dummies(built):
    drawing, _ = built
    rows = collections.defaultdict(list)
    for role, instance in placed(drawing.top):
        if instance.cell.basic_name() in cell.TRANSISTORS.values():
            rows[instance.trans.disp.y].append((instance.trans.disp.x, role))
    matched = [sorted(row) for row in rows.values() if any(role.startswith("match.") for _, role in row)]
    assert len(matched) == 2
    for row in matched:
        roles = [role for _, role in row]
        assert roles[0] == roles[-1] == DUMMY and DUMMY not in roles[1:-1]


def test_pair_sits_in_a_well_of_its_own(built):
    drawing, _ = built
    wells = db.Region(drawing.top.begin_shapes_rec(drawing.layer("NWell"))).merged()
    owner = {}
    for role, instance in placed(drawing.top):
        if instance.cell.basic_name() == "pmosHV":
            touched = [index for index, polygon in enumerate(wells.each()) if polygon.inside(instance.bbox().center())]
            assert len(touched) == 1
            if role != DUMMY:
                owner.setdefault(touched[0], set()).add("pair" if role.startswith("match.pair") else "source")
    assert sorted(map(sorted, owner.values())) == [["pair"], ["source"]]
    ties = {terminal.net for terminal in drawing.terminals if terminal.layer == "Metal1"}
    assert ties == {"AVDD", "TAIL", "VSS"}


def test_thick_oxide_covers_every_transistor(built):
    drawing, _ = built
    oxide = db.Region(drawing.top.shapes(drawing.layer("ThickGateOx"))).merged()
    for _, instance in placed(drawing.top):
        if instance.cell.basic_name() in cell.TRANSISTORS.values():
            assert (db.Region(instance.bbox()) - oxide).is_empty()


# pins and drawing

def test_every_pin_is_labelled_on_metal3(built, design):
    drawing, _ = built
    circuit = schematic.read(design[1], "aru_ota")
    labels = {shape.text.string: shape.text for shape in drawing.top.shapes(drawing.layer("Metal3.text")).each()}
    metal = db.Region(drawing.top.shapes(drawing.layer("Metal3")))
    pins = db.Region(drawing.top.shapes(drawing.layer("Metal3.pin")))
    assert set(labels) == set(circuit.pins) == {"INP", "INM", "OUT", "IBIAS", "AVDD", "VSS"}
    for text in labels.values():
        spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert metal.interacting(spot).count() == 1 and pins.interacting(spot).count() == 1


def test_every_net_is_routed_or_drawn(built, design):
    drawing, _ = built
    assert set(drawing.routed) == set(schematic.read(design[1], "aru_ota").nets())


def test_shapes_are_on_the_grid(built):
    drawing, _ = built
    for index in drawing.layout.layer_indexes():
        for shape in drawing.top.shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), shape


# refused inputs

def changed(sized, path, value):
    """A copy of the sizing with the entry at path, a list of keys, set to value or removed for None."""
    found = copy.deepcopy(sized)
    target = found
    for key in path[:-1]:
        target = target[key]
    if value is None:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    return found


@pytest.mark.parametrize("path, value, message", [
    (["integrator"], None, "no integrator section"),
    (["integrator", "devices"], None, "lists no devices"),
    (["integrator", "devices"], {}, "lists no devices"),
    (["integrator", "devices", "M6"], None, "XM6 has no entry in the sizing"),
    (["integrator", "devices", "M6", "w"], "2.98u", "not a positive length"),
    (["integrator", "devices", "M6", "w"], 0.0, "not a positive length"),
    (["integrator", "devices", "M6", "w"], float("nan"), "not a positive length"),
    (["integrator", "devices", "M6", "l"], -2e-6, "not a positive length"),
    (["integrator", "devices", "M6", "m"], 6.0, "not a positive whole number"),
    (["integrator", "devices", "M6", "m"], True, "not a positive whole number"),
    (["integrator", "devices", "M6", "m"], 0, "not a positive whole number"),
    (["integrator", "devices", "M6", "role"], "", "has no role"),
    (["integrator", "devices", "M6", "model"], "sg13_lv_nmos", "not an hv transistor"),
    (["integrator", "compensation"], None, "has no compensation"),
    (["integrator", "compensation", "side"], -1.661e-05, "not a positive length"),
    (["integrator", "compensation", "resistor_l"], None, "not a positive length"),
    (["integrator", "compensation", "resistor_b"], -1, "not a bend count"),
    (["integrator", "compensation", "resistor_b"], 3.0, "not a bend count"),
    (["integrator", "devices", "M6", "m"], 7, "rebuild the netlist"),
    (["integrator", "devices", "M6", "w"], 2.98e-06 * (1 + 2e-6), "rebuild the netlist"),
    (["integrator", "devices", "M6", "model"], "sg13_hv_pmos", "rebuild the netlist"),
    (["integrator", "compensation", "side"], 1.661e-05 * (1 - 2e-6), "rebuild the netlist"),
    (["integrator", "compensation", "resistor_b"], 2, "rebuild the netlist"),
    (["integrator", "compensation", "resistor_w"], 0.6e-6, "rebuild the netlist"),
])
def test_garbled_sizing_is_refused(design, path, value, message):
    with pytest.raises(LayoutError, match=message):
        ota.draw(changed(design[0], path, value), design[1])


@pytest.mark.parametrize("sizing", [None, {}, [], {"integrator": "devices"}])
def test_missing_sizing_is_refused(design, sizing):
    with pytest.raises(LayoutError, match="no integrator section"):
        ota.draw(sizing, design[1])


# just inside the 1e-6 tolerance of the sizing against the netlist
def test_sizes_within_the_tolerance_are_accepted(design):
    sized = changed(design[0], ["integrator", "devices", "M6", "w"], 2.98e-06 * (1 + 5e-7))
    sized = changed(sized, ["integrator", "compensation", "side"], 1.661e-05 * (1 - 5e-7))
    assert ota.Ota(sized, schematic.read(design[1], "aru_ota")).roles["XM6"] == "second.gain"


def test_missing_netlist_is_refused(design, tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        ota.draw(design[0], tmp_path / "none.spice")


def test_netlist_without_the_resistor_is_refused(design, tmp_path):
    text = "\n".join(line for line in design[1].read_text().splitlines() if not line.startswith("XRZ"))
    path = tmp_path / "no_resistor.spice"
    path.write_text(text + "\n")
    with pytest.raises(LayoutError, match="holds 0 rppd devices"):
        ota.draw(design[0], path)


@pytest.mark.parametrize("content, message", [(None, "does not exist"), ("{ not json", "not valid JSON")])
def test_layout_step_refuses_a_missing_or_garbled_sizing_file(tmp_path, capsys, content, message):
    if content is not None:
        (tmp_path / "sizing.json").write_text(content)
    assert cli.main(["--build", str(tmp_path), "layout"]) == 2
    assert message in capsys.readouterr().err


def test_layout_step_names_the_cell_it_refuses(tmp_path, capsys, root):
    sized = json.loads((root / "tests/cases/layout_ota/sizing.json").read_text())
    netlist.render_ota(sized, tmp_path / "netlist" / "aru_ota.spice")
    del sized["integrator"]["compensation"]
    (tmp_path / "sizing.json").write_text(json.dumps(sized))
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr("aruslope.layout.pump.build", lambda *args: None)
        assert cli.main(["--build", str(tmp_path), "layout"]) == 2
    assert "aru_ota: the sizing's integrator section has no compensation" in capsys.readouterr().err


# units spread over rows

def unit(name, count):
    return schematic.Device(name, cell.PMOS, ("D", "G", "S", "AVDD"), {"w": "2.12u", "l": "3u", "m": str(count)}, 1)


def drawing(design):
    return ota.Ota(design[0], schematic.read(design[1], "aru_ota"))


@pytest.mark.parametrize("devices", [
    [unit("XM5", 4), unit("XM7", 6), unit("XMB2", 1)],
    [unit("XMB2", 1), unit("XM7", 6), unit("XM5", 4)],
])
def test_units_spread_the_same_in_either_order(design, devices):
    rows = drawing(design).spread(devices, 4500)
    assert [[device.name for device in row] for row in rows] == [
        ["XM7", "XM5", "XM5", "XM7"],
        ["XM7", "XMB2", "XM7"],
        ["XM7", "XM5", "XM5", "XM7"],
    ]


@pytest.mark.parametrize("counts, pitch", [
    ({"XA": 6, "XB": 4, "XC": 1}, 4500),
    ({"XC": 1, "XB": 4, "XA": 6}, 4500),
    ({"XA": 12, "XB": 2}, 2000),
    ({"XA": 2, "XB": 12}, 2000),
    ({"XA": 8, "XB": 8, "XC": 3}, 4500),
    ({"XA": 3, "XB": 8, "XC": 8}, 4500),
    ({"XA": 16}, 6500),
])
def test_every_device_is_centred_both_ways(design, counts, pitch):
    rows = drawing(design).spread([unit(name, count) for name, count in counts.items()], pitch)
    middle = (len(rows) - 1) / 2
    places = collections.defaultdict(list)
    for y, row in enumerate(rows):
        for x, device in enumerate(row):
            places[device.name].append((x - (len(row) - 1) / 2, y - middle))
    assert {name: len(spots) for name, spots in places.items()} == counts
    for spots in places.values():
        assert sum(x for x, _ in spots) == pytest.approx(0) and sum(y for _, y in spots) == pytest.approx(0)


# 28 um of tiles fit one row, 28.5 um take more, in an odd count of rows unless the middle one stays empty
@pytest.mark.parametrize("count, pitch, rows", [(14, 2000, 1), (6, 4750, 3), (4, 7000, 1), (4, 7125, 2), (16, 2000, 3)])
def test_rows_hold_at_most_the_widest_span(design, count, pitch, rows):
    found = drawing(design).spread([unit("XM7", count)], pitch)
    assert len(found) == rows and sum(map(len, found)) == count


def test_more_than_one_odd_device_is_refused(design):
    with pytest.raises(LayoutError, match="only one of them can take the middle"):
        drawing(design).spread([unit("XM5", 1), unit("XM7", 3)], 4500)


def test_a_tab_off_the_plate_is_refused(design):
    drawn = drawing(design)
    capacitor = pcells.device(drawn.layout, "cmim", w="16.61u", l="16.61u")
    patch = cell.shapes_of(capacitor, drawn.layer("TopMetal1"))[0]
    ota.plate_exit(drawn, capacitor, 0, 0, "NZ", "above", patch.right - ota.TM1_WIDTH // 2 - drawn.grid)
    with pytest.raises(LayoutError, match="does not fit under the plate"):
        ota.plate_exit(drawn, capacitor, 0, 0, "NZ", "above", patch.right - ota.TM1_WIDTH // 2 + drawn.grid)


# Corners of tap rings. The PCell centres the contacts of a bar, so its end contacts come 70 to 235 nm from its
# ends as the length steps by 10 nm; the heights below run through one whole period.
@pytest.mark.parametrize("kind", ["ntap1", "ptap1"])
def test_ring_corners_keep_the_contact_space(cases, kind):
    circuit = schematic.read(cases / "layout_cell" / "matched_rows.spice", "matched_rows")
    for height in range(5000, 5400, 10):
        drawn = Generator(circuit)
        inner = db.Box(0, 0, 6000, height)
        outer = drawn.well_ring(inner, "AVDD") if kind == "ntap1" else drawn.guard_ring(inner, "VSS")
        contacts = db.Region(drawn.top.begin_shapes_rec(drawn.layer("Cont"))).merged()
        assert contacts.space_check(cell.CONT_SPACE).is_empty(), height
        width = cell.NTAP + cell.WELL_MARGIN if kind == "ntap1" else cell.TAP
        assert outer.top == height + width


# At 5120 nm the side bars' end contacts sit 100 nm from their ends, 180 nm from those of an ntap1 bar across
# the corner; at 5110 nm they sit 95 nm from them, and the ring grows by 10 nm.
@pytest.mark.parametrize("height, extra", [(5120, 0), (5110, 10)])
def test_ring_grows_only_where_its_corners_need_it(cases, height, extra):
    drawn = Generator(schematic.read(cases / "layout_cell" / "matched_rows.spice", "matched_rows"))
    margin = cell.NTAP + cell.WELL_MARGIN
    well = drawn.well_ring(db.Box(0, 0, 6000, height), "AVDD")
    assert well == db.Box(-margin, -margin - extra, 6000 + margin, height + margin)


def test_unit_names_follow_the_netlist(built):
    drawing, _ = built
    assert {name for name in drawing.pads if name.startswith("XM7.")} == {f"XM7.{index}" for index in range(1, 7)}
    for index in range(1, 7):
        pads = drawing.pads[f"XM7.{index}"]
        assert (pads["drain"].net, pads["gate"].net, pads["source"].net) == ("OUT", "VBP", "AVDD")


def test_pmos_sources_with_two_bulks_are_refused(design):
    drawn = drawing(design)
    one = unit("XM5", 2)
    other = dataclasses.replace(unit("XM7", 2), nets=("D", "G", "S", "TAIL"))
    with pytest.raises(LayoutError, match="their ring ties one net"):
        drawn.draw_sources([one, other], 0, 0)


# inputs

def metal(drawing, net, layer):
    found = db.Region()
    found += drawing.metal[layer].get(net, db.Region())
    found += (drawing.routed.get(net) or {}).get(layer, db.Region())
    return found.merged()


# Metal1 is left out, where each pair unit's gate patch sits 0.23 um from its own drain strip.
@pytest.mark.parametrize("net", ["INP", "INM"])
def test_inputs_keep_clear_of_the_gain_nodes(built, net):
    drawing, _ = built
    for other in ("D1", "D2", "OUT", "NZ"):
        for layer in ("Metal2", "Metal3", "Metal4"):
            victim, aggressor = metal(drawing, net, layer), metal(drawing, other, layer)
            if not victim.is_empty() and not aggressor.is_empty():
                assert victim.separation_check(aggressor, 2 * drawing.grid).is_empty(), (other, layer)


def test_inputs_rise_on_trunks_to_the_gate_row(built):
    drawing, _ = built
    gates = {pads["gate"].net: pads["gate"].box.center().y for name, pads in drawing.pads.items()
             if name.startswith(("XM1.", "XM2."))}
    lanes = {lane.net: lane for lane in drawing.corridors}
    assert set(lanes) == {"INP", "INM"}
    leftmost = min(instance.bbox().left for instance in drawing.top.each_inst())
    assert lanes["INP"].x < lanes["INM"].x < leftmost
    labels = {shape.text.string: shape.text for shape in drawing.top.shapes(drawing.layer("Metal3.text")).each()}
    for net, lane in lanes.items():
        assert lane.top >= gates[net]
        ends = [one.box.center() for one in drawing.terminals if one.net == net]
        assert db.Point(lane.x, lane.top) in ends and labels[net].x == lane.x
        assert not any(one.box.contains(db.Point(labels[net].x, labels[net].y)) for one in drawing.terminals if one.net == net)
        trunk = metal(drawing, net, "Metal3").interacting(db.Region(db.Box(lane.x - 1, lane.top - 1, lane.x + 1, lane.top + 1)))
        assert trunk.count() == 1 and trunk.bbox().bottom <= labels[net].y
