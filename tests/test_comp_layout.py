import collections
import copy
import json

import klayout.db as db
import pytest

from aruslope import netlist
from aruslope.layout import cell, comparator, schematic, symmetry
from aruslope.layout.cell import DUMMY, LayoutError

METALS = ("Metal2", "Metal3", "Metal4")


@pytest.fixture(scope="module")
def design(root):
    sizing_path, netlist_path = root / "build/sizing.json", root / "build/netlist/aru_comp.spice"
    for path in (sizing_path, netlist_path):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(root)} is missing; run make all first")
    return json.loads(sizing_path.read_text()), netlist_path


@pytest.fixture(scope="module")
def built(design, tmp_path_factory):
    path = tmp_path_factory.mktemp("comp_gds") / "aru_comp.gds"
    return comparator.build(*design, path), path


def placed(top):
    """(role, instance) of every device instance but the taps."""
    return [(instance.property(cell.ROLE), instance) for instance in top.each_inst() if instance.property(cell.ROLE) != "tap"]


def gate_x(drawing, name):
    return drawing.pads[name]["gate"].box.center().x


def metal(drawing, net, layer):
    found = db.Region()
    found += drawing.metal[layer].get(net, db.Region())
    found += (drawing.routed.get(net) or {}).get(layer, db.Region())
    return found.merged()


# roles and counts

def test_every_device_carries_its_role(built, design):
    drawing, path = built
    circuit = schematic.read(design[1], "aru_comp")
    parts = design[0]["comparator"]["devices"]
    expected = collections.Counter({DUMMY: 2})
    for device in circuit.devices:
        expected[parts[device.name.removeprefix("X")]["role"]] += device.m
    found = collections.Counter(role for role, _, _ in comparator.roles(path))
    assert found["tap"] == 8
    del found["tap"]
    assert found == expected
    assert all(isinstance(role, str) and role for role, _ in placed(drawing.top))


def test_pair_is_one_matched_group_with_one_centroid(built):
    _, path = built
    result = symmetry.inspect(path)
    assert result.findings == []
    assert result.matched == 1 and result.worst == (0.0, "match.pair")
    record = json.loads(symmetry.record_path(path).read_text())
    assert record == {"cell": "aru_comp", "dummies": {"capacitor": 0, "transistor": 2},
                      "units": {"match.pair.a": 2, "match.pair.b": 2}}


def test_pair_row_runs_a_b_b_a_between_dummies(built):
    drawing, _ = built
    rows = collections.defaultdict(list)
    for role, instance in placed(drawing.top):
        rows[instance.trans.disp.y].append((instance.trans.disp.x, role))
    matched = [[role for _, role in sorted(row)] for row in rows.values() if any(role.startswith("match.") for _, role in row)]
    assert matched == [[DUMMY, "match.pair.a", "match.pair.b", "match.pair.b", "match.pair.a", DUMMY]]


def test_pair_tail_and_latch_nmos_share_the_p_ring(built):
    drawing, _ = built
    rings = {}
    for instance in drawing.top.each_inst():
        if instance.property(cell.ROLE) == "tap":
            rings.setdefault(instance.cell.basic_name(), db.Box())
            rings[instance.cell.basic_name()] += instance.bbox()
    for role, instance in placed(drawing.top):
        inside = "ptap1" if instance.cell.basic_name() == "nmosHV" else "ntap1"
        assert instance.bbox().inside(rings[inside]), role
    assert not rings["ptap1"].overlaps(rings["ntap1"])
    ties = {terminal.net for terminal in drawing.terminals if terminal.layer == "Metal1"}
    assert ties == {"AVDD", "VSS"}


# mirror symmetry about the pair's axis

def test_latch_halves_mirror_about_the_pair(built):
    drawing, _ = built
    axis = (gate_x(drawing, "XM1.1") + gate_x(drawing, "XM1.2")) / 2
    assert axis == drawing.axis
    assert (gate_x(drawing, "XM2.1") + gate_x(drawing, "XM2.2")) / 2 == axis
    pairs = [pair for row in comparator.PMOS_ROWS for pair in row] + list(comparator.LATCH_ROW + comparator.TAIL_ROW)
    pairs.append(("M0.1", "M0.2"))
    for left, right in pairs:
        first, second = drawing.pads[f"X{left}"], drawing.pads[f"X{right}"]
        assert gate_x(drawing, f"X{left}") + gate_x(drawing, f"X{right}") == 2 * axis, (left, right)
        assert first["gate"].box.center().y == second["gate"].box.center().y
        assert first["drain"].box.center().x > first["source"].box.center().x
        assert second["drain"].box.center().x < second["source"].box.center().x


def test_rings_are_centred_on_the_axis(built):
    drawing, _ = built
    wells = db.Region(drawing.top.shapes(drawing.layer("NWell"))).merged()
    oxide = db.Region(drawing.top.shapes(drawing.layer("ThickGateOx"))).merged()
    for region in (wells, oxide):
        for polygon in region.each():
            box = polygon.bbox()
            assert box.left + box.right == 2 * drawing.axis


# pins, wiring and inputs

def test_every_pin_is_labelled_on_metal3(built, design):
    drawing, _ = built
    circuit = schematic.read(design[1], "aru_comp")
    labels = {shape.text.string: shape.text for shape in drawing.top.shapes(drawing.layer("Metal3.text")).each()}
    metal3 = db.Region(drawing.top.shapes(drawing.layer("Metal3")))
    pins = db.Region(drawing.top.shapes(drawing.layer("Metal3.pin")))
    assert list(circuit.pins) == ["INP", "INM", "CK", "COMP", "AVDD", "VSS"]
    assert set(labels) == set(circuit.pins)
    for text in labels.values():
        spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert metal3.interacting(spot).count() == 1 and pins.interacting(spot).count() == 1


def test_every_net_is_routed(built, design):
    drawing, _ = built
    assert set(drawing.routed) == set(schematic.read(design[1], "aru_comp").nets())


def test_inputs_rise_in_mirrored_lanes_to_the_gate_row(built):
    drawing, _ = built
    lanes = {lane.net: lane for lane in drawing.corridors}
    assert set(lanes) == {"INP", "INM"}
    leftmost = min(instance.bbox().left for instance in drawing.top.each_inst())
    rightmost = max(instance.bbox().right for instance in drawing.top.each_inst())
    assert lanes["INP"].x < leftmost and lanes["INM"].x > rightmost
    assert lanes["INP"].x + lanes["INM"].x == 2 * drawing.axis
    gates = {pads["gate"].net: pads["gate"].box.center().y for name, pads in drawing.pads.items()
             if name.startswith(("XM1.", "XM2."))}
    assert lanes["INP"].top == lanes["INM"].top == gates["INP"] == gates["INM"]


# Metal1 is left out, where each pair unit's gate patch sits 0.23 um from its own drain strip.
@pytest.mark.parametrize("net", ["INP", "INM"])
def test_inputs_keep_clear_of_the_clock_and_the_latch(built, net):
    drawing, _ = built
    for other in ("CK", "X", "Y", "XB", "YB", "COMP", "COMPB"):
        for layer in METALS:
            victim, aggressor = metal(drawing, net, layer), metal(drawing, other, layer)
            if not victim.is_empty() and not aggressor.is_empty():
                assert victim.separation_check(aggressor, 2 * drawing.grid).is_empty(), (other, layer)


def test_shapes_are_on_the_grid(built):
    drawing, _ = built
    for index in drawing.layout.layer_indexes():
        for shape in drawing.top.shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), shape


# rows that pick the tallest or widest member

def resized(sized, name, **values):
    found = copy.deepcopy(sized)
    found["comparator"]["devices"][name].update(values)
    return found


def drawn(design):
    drawing = comparator.Comparator(design[0], schematic.read(design[1], "aru_comp"))
    drawing.axis = 0
    return drawing


@pytest.mark.parametrize("order", [("M15", "M11"), ("M11", "M15")])
def test_a_row_takes_its_tallest_member(design, order):
    drawing = drawn(design)
    wide, narrow = (drawing.device(name) for name in ("M15", "M11"))
    assert wide.value("w") > narrow.value("w")
    pairs = [(drawing.device(name), drawing.device(name)) for name in order]
    drawing.mirror_row(pairs, 20000)
    rows = {pads["source"].box.center().y for pads in drawing.pads.values()}
    assert rows == {drawing.snap(20000 - drawing.span(wide)[0])}


@pytest.mark.parametrize("order", [("M15", "M11"), ("M11", "M15")])
def test_a_row_takes_its_widest_pitch(design, tmp_path, order):
    sized = resized(design[0], "M15", l=2e-6)
    path = tmp_path / "aru_comp.spice"
    netlist.render_comparator(sized, path)
    drawing = comparator.Comparator(sized, schematic.read(path, "aru_comp"))
    drawing.axis = 0
    wide, narrow = drawing.device("M15"), drawing.device("M11")
    assert drawing.unit_pitch(wide) > drawing.unit_pitch(narrow)
    partners = {"M15": "M16", "M11": "M13"}
    drawing.mirror_row([(drawing.device(name), drawing.device(partners[name])) for name in order], 20000)
    inner, outer = (f"X{partners[name]}" for name in order)
    assert gate_x(drawing, outer) - gate_x(drawing, inner) == drawing.unit_pitch(wide)


@pytest.mark.parametrize("tiles", [db.Box(-3000, 0, 5000, 2000), db.Box(-5000, 0, 3000, 2000)])
def test_a_ring_takes_the_wider_side(design, tiles):
    drawing = drawn(design)
    assert drawing.symmetric(tiles, 4000) == db.Box(-5000 - cell.GUARD_CLEARANCE, -cell.GUARD_CLEARANCE,
                                                    5000 + cell.GUARD_CLEARANCE, 4000)


# tail unit counts

def test_an_odd_tail_takes_the_axis(design, tmp_path):
    sized = resized(design[0], "M0", m=3)
    path = tmp_path / "aru_comp.spice"
    netlist.render_comparator(sized, path)
    drawing = comparator.draw(sized, path)
    units = sorted(gate_x(drawing, f"XM0.{index}") for index in range(1, 4))
    assert units == [drawing.axis - units[2] + drawing.axis, drawing.axis, units[2]]


def test_an_odd_tail_off_the_grid_is_refused(design):
    drawing = drawn(design)
    drawing.axis = drawing.grid // 2
    tail = drawing.device("M0")
    with pytest.raises(LayoutError, match="off the 500 nm router grid"):
        drawing.mirror_row([], 20000, tail)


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


DEVICES = ["comparator", "devices"]


@pytest.mark.parametrize("path, value, message", [
    (["comparator"], None, "no comparator section"),
    (["comparator"], [], "no comparator section"),
    (DEVICES, None, "lists no devices"),
    (DEVICES, {}, "lists no devices"),
    (DEVICES, ["M0"], "lists no devices"),
    (DEVICES + ["M6"], None, "XM6 has no entry in the sizing"),
    (DEVICES + ["M6"], "sg13_hv_pmos", "M6 has no role"),
    (DEVICES + ["M6", "w"], "0.5u", "not a positive length"),
    (DEVICES + ["M6", "w"], 0.0, "not a positive length"),
    (DEVICES + ["M6", "w"], float("nan"), "not a positive length"),
    (DEVICES + ["M6", "w"], None, "not a positive length"),
    (DEVICES + ["M6", "l"], -4e-7, "not a positive length"),
    (DEVICES + ["M6", "m"], 1.0, "not a positive whole number"),
    (DEVICES + ["M6", "m"], True, "not a positive whole number"),
    (DEVICES + ["M6", "m"], 0, "not a positive whole number"),
    (DEVICES + ["M6", "role"], "", "has no role"),
    (DEVICES + ["M6", "model"], "sg13_lv_pmos", "not an hv transistor"),
    (DEVICES + ["M6", "m"], 2, "rebuild the netlist"),
    (DEVICES + ["M6", "model"], "sg13_hv_nmos", "rebuild the netlist"),
    (DEVICES + ["M23"], {"model": "sg13_hv_nmos", "w": 5e-7, "l": 4.5e-7, "m": 1, "role": "output"}, "M23, which the netlist lacks"),
    (DEVICES + ["M3", "role"], "match.latch.a", "draws one matched group"),
    (DEVICES + ["M2", "role"], "match.pair.a", "are both match.pair.a"),
    (DEVICES + ["M0", "role"], "bias", "one NMOS device with the role tail"),
    (DEVICES + ["M3", "role"], "tail", "one NMOS device with the role tail"),
])
def test_garbled_sizing_is_refused(design, path, value, message):
    with pytest.raises(LayoutError, match=message):
        comparator.draw(changed(design[0], path, value), design[1])


@pytest.mark.parametrize("sizing", [None, {}, [], {"comparator": "devices"}])
def test_missing_sizing_is_refused(design, sizing):
    with pytest.raises(LayoutError, match="no comparator section"):
        comparator.draw(sizing, design[1])


# the sizing and the netlist agree within a relative 1e-6
@pytest.mark.parametrize("factor, agrees", [(1 + 5e-7, True), (1 - 5e-7, True), (1 + 2e-6, False), (1 - 2e-6, False)])
def test_sizes_agree_within_the_tolerance(design, factor, agrees):
    width = design[0]["comparator"]["devices"]["M6"]["w"]
    sized = resized(design[0], "M6", w=width * factor)
    circuit = schematic.read(design[1], "aru_comp")
    if agrees:
        assert comparator.Comparator(sized, circuit).roles["XM6"] == "latch.pmos"
    else:
        with pytest.raises(LayoutError, match="rebuild the netlist"):
            comparator.Comparator(sized, circuit)


def test_missing_netlist_is_refused(design, tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        comparator.draw(design[0], tmp_path / "none.spice")


def test_netlist_without_a_device_is_refused(design, tmp_path):
    text = "\n".join(line for line in design[1].read_text().splitlines() if not line.startswith("XM22 "))
    path = tmp_path / "short.spice"
    path.write_text(text + "\n")
    with pytest.raises(LayoutError, match="M22, which the netlist lacks"):
        comparator.draw(design[0], path)


def test_unequal_mirror_partners_are_refused(design, tmp_path):
    sized = resized(design[0], "M16", m=2)
    path = tmp_path / "aru_comp.spice"
    netlist.render_comparator(sized, path)
    with pytest.raises(LayoutError, match="XM20 and XM16 are mirror partners with 1 and 2 units"):
        comparator.draw(sized, path)
