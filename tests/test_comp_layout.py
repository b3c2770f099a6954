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
    expected = collections.Counter({DUMMY: 4})
    for device in circuit.devices:
        expected[parts[device.name.removeprefix("X")]["role"]] += device.m
    found = collections.Counter(role for role, _, _ in comparator.roles(path))
    # four sides of each of the three rings
    assert found["tap"] == 12
    del found["tap"]
    assert found == expected
    assert all(isinstance(role, str) and role for role, _ in placed(drawing.top))


def test_pair_is_one_matched_group_with_one_centroid(built):
    _, path = built
    result = symmetry.inspect(path)
    assert result.findings == []
    assert result.matched == 1 and result.worst == (0.0, "match.pair")
    record = json.loads(symmetry.record_path(path).read_text())
    assert record == {"cell": "aru_comp", "dummies": {"capacitor": 0, "transistor": 4},
                      "units": {"match.pair.a": 2, "match.pair.b": 2}}


def test_pair_is_a_cross_quad_between_dummies(built):
    drawing, _ = built
    rows = collections.defaultdict(list)
    for role, instance in placed(drawing.top):
        rows[instance.trans.disp.y].append((instance.trans.disp.x, role))
    matched = [[role for _, role in sorted(rows[y])] for y in sorted(rows, reverse=True)
               if any(role.startswith("match.") for _, role in rows[y])]
    assert matched == [[DUMMY, "match.pair.a", "match.pair.b", DUMMY], [DUMMY, "match.pair.b", "match.pair.a", DUMMY]]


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
    assert ties == {"AVDD", "DVDD", "VSS"}


# mirror symmetry about the pair's axis

def test_latch_halves_mirror_about_the_pair(built):
    drawing, _ = built
    axis = (gate_x(drawing, "XM1.1") + gate_x(drawing, "XM1.2")) / 2
    assert axis == drawing.axis
    assert (gate_x(drawing, "XM2.1") + gate_x(drawing, "XM2.2")) / 2 == axis
    pairs = [pair for row in comparator.PMOS_ROWS for pair in row] + list(comparator.LATCH_ROW + comparator.TAIL_ROW)
    pairs.append(("M0.1", "M0.2"))
    for left, right in pairs + [("M1.1", "M2.1"), ("M2.2", "M1.2")]:
        first, second = drawing.pads[f"X{left}"], drawing.pads[f"X{right}"]
        assert gate_x(drawing, f"X{left}") + gate_x(drawing, f"X{right}") == 2 * axis, (left, right)
        assert first["gate"].box.center().y == second["gate"].box.center().y
        inwards = (left, right) != ("M2.2", "M1.2")
        assert (first["drain"].box.center().x > first["source"].box.center().x) == inwards
        assert (second["drain"].box.center().x < second["source"].box.center().x) == inwards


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
    assert list(circuit.pins) == ["INP", "INM", "CK", "COMP", "AVDD", "DVDD", "VSS"]
    assert set(labels) == set(circuit.pins)
    for text in labels.values():
        spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert metal3.interacting(spot).count() == 1 and pins.interacting(spot).count() == 1


def test_every_net_is_routed(built, design):
    drawing, _ = built
    assert set(drawing.routed) == set(schematic.read(design[1], "aru_comp").nets())


def test_inputs_rise_in_mirrored_lanes_to_the_upper_gate_row(built):
    drawing, _ = built
    lanes = {lane.net: lane for lane in drawing.corridors}
    assert set(lanes) == {"INP", "INM"}
    leftmost = min(instance.bbox().left for instance in drawing.top.each_inst())
    rightmost = max(instance.bbox().right for instance in drawing.top.each_inst())
    assert lanes["INP"].x < leftmost and lanes["INM"].x > rightmost
    assert lanes["INP"].x + lanes["INM"].x == 2 * drawing.axis
    gates = {pads["gate"].net: pads["gate"].box.center().y for name, pads in drawing.pads.items()
             if name in ("XM1.1", "XM2.1")}
    assert lanes["INP"].top == lanes["INM"].top == gates["INP"] == gates["INM"]
    assert gates["INP"] > max(pads["gate"].box.center().y for name, pads in drawing.pads.items() if name in ("XM1.2", "XM2.2"))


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


# tail and pair unit counts

def rendered(design, tmp_path, **units):
    sized = design[0]
    for name, count in units.items():
        sized = resized(sized, name, m=count)
    path = tmp_path / "aru_comp.spice"
    netlist.render_comparator(sized, path)
    return sized, path


def test_an_odd_tail_is_refused(design, tmp_path):
    with pytest.raises(LayoutError, match="XM0 has 3 units, and the mirrored wiring takes them in pairs"):
        comparator.draw(*rendered(design, tmp_path, M0=3))


def test_a_tail_of_four_units_is_mirrored_and_routed(design, tmp_path):
    drawing = comparator.build(*rendered(design, tmp_path, M0=4), tmp_path / "aru_comp.gds")
    units = sorted(gate_x(drawing, f"XM0.{index}") for index in range(1, 5))
    assert [2 * drawing.axis - x for x in units] == units[::-1]
    outer = min((pads["drain"] for name, pads in drawing.pads.items() if name.startswith("XM0.")),
                key=lambda terminal: terminal.box.center().x)
    assert outer.net == "S" and not metal(drawing, "S", "Metal2").interacting(db.Region(outer.box)).is_empty()


@pytest.mark.parametrize("count", [1, 3])
def test_a_pair_of_other_than_two_units_each_is_refused(design, tmp_path, count):
    with pytest.raises(LayoutError, match=f"matched group pair has {count} and {count} units"):
        comparator.draw(*rendered(design, tmp_path, M1=count, M2=count))


# A unit pitch of 2.5 um puts the pair's gates half a router pitch off the grid, and one of 3 um lands on it.
@pytest.mark.parametrize("length, fits", [(1e-6, False), (1.2e-6, True)])
def test_the_pair_pitch_lands_on_the_router_grid(design, tmp_path, length, fits):
    sized = resized(resized(design[0], "M1", l=length), "M2", l=length)
    path = tmp_path / "aru_comp.spice"
    netlist.render_comparator(sized, path)
    if fits:
        drawing = comparator.build(sized, path, tmp_path / "aru_comp.gds")
        gates = sorted(gate_x(drawing, f"X{name}") for name in ("M1.1", "M2.1"))
        assert gates == [drawing.axis - 1500, drawing.axis + 1500]
    else:
        with pytest.raises(LayoutError, match="2500 nm pitch do not land on the 500 nm router grid"):
            comparator.draw(sized, path)


def test_pair_members_of_two_sizes_are_refused(design, tmp_path):
    sized = resized(design[0], "M2", w=2 * design[0]["comparator"]["devices"]["M1"]["w"])
    path = tmp_path / "aru_comp.spice"
    netlist.render_comparator(sized, path)
    with pytest.raises(LayoutError, match="XM1 and XM2 in matched group pair differ in bulk or size"):
        comparator.draw(sized, path)


@pytest.mark.parametrize("drop, fits", [(comparator.TAIL_DROP - 1, False), (comparator.TAIL_DROP, True)])
def test_the_tail_keeps_the_row_gap_below_the_pair(design, monkeypatch, drop, fits):
    monkeypatch.setattr(comparator, "TAIL_DROP", drop)
    if fits:
        comparator.draw(*design)
    else:
        with pytest.raises(LayoutError, match="closer than 1500 nm to the pair"):
            comparator.draw(*design)


# mirrored wiring

def crossing(drawing):
    """Metal of the drawn pieces of nets that cross the axis, and its mirror image, by layer."""
    found = collections.defaultdict(db.Region)
    for piece in drawing.pieces:
        if drawing.image(piece.net) != piece.net:
            for layer, region in piece.shapes.items():
                found[layer] += region + region.transformed(drawing.flip())
    return found


def test_wiring_is_mirrored_but_for_the_crossovers(built, design):
    drawing, _ = built
    allowed = crossing(drawing)
    for net in schematic.read(design[1], "aru_comp").nets():
        for layer in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"):
            own = metal(drawing, net, layer).transformed(drawing.flip())
            image = metal(drawing, drawing.image(net), layer)
            assert ((own ^ image) - allowed[layer]).is_empty(), (net, layer)


def test_every_crossing_net_has_its_image(built):
    drawing, _ = built
    assert {net: drawing.image(net) for net in ("P", "X", "INP", "COMP", "XB", "NS1", "S", "CK", "AVDD", "VSS")} == {
        "P": "Q", "X": "Y", "INP": "INM", "COMP": "COMPB", "XB": "YB", "NS1": "NS2", "S": "S", "CK": "CK", "AVDD": "AVDD",
        "VSS": "VSS"}


def tracks(drawing, net, row):
    """Heights of the Metal3 tracks of net's drawn pieces within two pitches of a row."""
    return {polygon.bbox().center().y - row for piece in drawing.pieces if piece.net == net
            for polygon in piece.shapes.get("Metal3", db.Region()).each() if abs(polygon.bbox().center().y - row) <= 2 * drawing.grid
            and polygon.bbox().width() > 2 * drawing.grid}


def test_the_latch_outputs_cross_opposite_ways_up_in_the_two_gate_rows(built):
    drawing, _ = built
    rows = [drawing.pads[name]["gate"].box.center().y for name in ("XM5", "XM3")]
    grid = drawing.grid
    assert (tracks(drawing, "X", rows[0]), tracks(drawing, "Y", rows[0])) == ({grid}, {-grid})
    assert (tracks(drawing, "X", rows[1]), tracks(drawing, "Y", rows[1])) == ({-grid}, {grid})


def test_the_clock_rises_on_the_axis_to_the_tail(built):
    drawing, _ = built
    pin = next(terminal for terminal in drawing.terminals if terminal.net == "CK" and terminal.layer == "Metal3"
               and terminal.box.width() == cell.PIN[0])
    assert pin.box.center().x == drawing.axis
    spine = metal(drawing, "CK", "Metal3").interacting(db.Region(pin.box))
    gates = [drawing.pads[f"XM0.{index}"]["gate"].box.center() for index in (1, 2)]
    assert spine.count() == 1 and spine.bbox().top >= gates[0].y


def test_half_route_leaves_out_landings_on_drawn_pieces(built):
    drawing, _ = built
    area = drawing.half()
    kept = drawing.half_terminals(area)
    assert all(terminal.box.inside(area) for terminal in kept)
    nets = collections.Counter(terminal.net for terminal in kept)
    assert "Y" not in nets and "INM" not in nets and "S" not in nets
    clock = [terminal.box.center() for terminal in kept if terminal.net == "CK"]
    assert sorted((point.x, point.y) for point in clock) == sorted(
        (drawing.pads[name]["gate"].box.center().x, drawing.pads[name]["gate"].box.center().y) for name in ("XM0.1", "XM7", "XM9"))


@pytest.mark.parametrize("outer, inner, fits", [(500, 1000, True), (1000, 500, True), (1000, 1000, False),
                                                (250, 1000, False), (1000, 250, False)])
def test_a_crossover_takes_two_distinct_columns_off_the_axis(design, outer, inner, fits):
    drawing = drawn(design)
    if fits:
        first, second = drawing.crossover("P", "Q", outer, inner, 10000)
        pad = drawing.pad_half["Metal3"][0]
        assert first.shapes["Metal3"].bbox() == db.Box(-outer - pad, 10400, inner + pad, 10600)
        assert second.shapes["Metal3"].bbox() == db.Box(-inner - pad, 9400, outer + pad, 9600)
    else:
        with pytest.raises(LayoutError, match="needs two distinct columns off the axis"):
            drawing.crossover("P", "Q", outer, inner, 10000)


def landing(net, x, y):
    return cell.Terminal(net, "Metal2", db.Box(x - 100, y - 365, x + 100, y + 365))


@pytest.mark.parametrize("order", [(1, 2, 3, 4), (4, 3, 2, 1)])
def test_innermost_takes_the_landings_nearest_the_axis(design, order):
    drawing = drawn(design)
    spots = {1: -2500, 2: -500, 3: 500, 4: 2500}
    drawing.pads = {f"XM0.{index}": {"drain": landing("S", spots[index], 0)} for index in order}
    assert drawing.innermost({"XM0"}, "drain", "S") == ((-500, 0), (500, 0))


@pytest.mark.parametrize("spots, message", [((-500, 1000), "not mirrored about the axis"),
                                            ((-500, -1500), "on both sides of the axis")])
def test_innermost_refuses_landings_off_the_mirror(design, spots, message):
    drawing = drawn(design)
    drawing.pads = {f"XM0.{index}": {"drain": landing("S", x, 0)} for index, x in enumerate(spots, 1)}
    with pytest.raises(LayoutError, match=message):
        drawing.innermost({"XM0"}, "drain", "S")


def test_a_net_with_two_images_is_refused(design):
    drawing = drawn(design)
    first, second, third = (drawing.device(name) for name in ("M5", "M6", "M8"))
    assert drawing.partners([(first, second)])["X"] == "Y"
    with pytest.raises(LayoutError, match="mirrors onto both"):
        drawing.partners([(first, second), (first, third), (third, first)])


def test_a_clock_off_the_axis_is_refused(design, tmp_path):
    text = design[1].read_text().replace(".subckt aru_comp INP INM CK COMP AVDD DVDD VSS",
                                        ".subckt aru_comp INP INM COMP CK AVDD DVDD VSS")
    path = tmp_path / "aru_comp.spice"
    path.write_text(text)
    with pytest.raises(LayoutError, match="the clock CK must take the axis"):
        comparator.draw(design[0], path)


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
