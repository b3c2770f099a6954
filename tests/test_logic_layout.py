import collections
import copy
import json

import klayout.db as db
import pytest

from aruslope import netlist
from aruslope.sizing import logic as gates_of
from aruslope.layout import cell, logic, schematic, symmetry
from aruslope.layout.cell import LayoutError

SUPPLIES = ("DVDD", "VSS")


@pytest.fixture(scope="module")
def design(root):
    sizing_path, netlist_path = root / "build/sizing.json", root / "build/netlist/aru_logic.spice"
    for path in (sizing_path, netlist_path):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(root)} is missing; run make all first")
    return json.loads(sizing_path.read_text()), netlist_path


@pytest.fixture(scope="module")
def built(design, tmp_path_factory):
    path = tmp_path_factory.mktemp("logic_gds") / "aru_logic.gds"
    return logic.build(*design, path), path


@pytest.fixture(scope="module")
def circuit(design):
    return schematic.read(design[1], "aru_logic")


def transistors(top):
    """(role, kind, instance) of every transistor instance, kind pmosHV or nmosHV."""
    return [(instance.property(cell.ROLE), instance.cell.basic_name(), instance) for instance in top.each_inst()
            if instance.cell.basic_name() in cell.TRANSISTORS.values()]


def activ(drawing, instance):
    return instance.cell.bbox_per_layer(drawing.layer("Activ")).transformed(instance.trans)


def local_nets(circuit):
    """Nets on the sources and drains of two units alone, with no gate and no pin."""
    return {net for net in circuit.nets() if net not in circuit.pins
            and not any(device.nets[1] == net for device in circuit.devices)
            and sum(device.m * (device.nets[0], device.nets[2]).count(net) for device in circuit.devices) == 2}


def chain_sizing(stages, length):
    """A logic section with a delay chain of its own, as the sizing writes it."""
    choices = gates_of.Choices()
    gate_list = gates_of.gates(choices, stages, length)
    return {"logic": {"gates": [{"name": gate.name, "kind": gate.kind, "inputs": list(gate.inputs), "output": gate.output,
                                 "multiple": gate.multiple, "length": gate.length} for gate in gate_list],
                      "devices": gates_of.transistors(gate_list, choices)}}


def rendered(sized, folder):
    path = folder / "aru_logic.spice"
    netlist.render_logic(sized, path)
    return path


# roles and gates

def test_every_device_carries_its_gate_role(built, circuit):
    drawing, path = built
    expected = collections.Counter()
    for device in circuit.devices:
        expected[f"gate.{drawing.owner[device.name]}"] += device.m
    found = collections.Counter(role for role, _, _ in logic.roles(path))
    assert found["tap"] == 4 * len(drawing.rings)
    del found["tap"]
    assert found == expected
    assert drawing.owner["XFF_G2_N1"] == "ff_g2"


def test_every_gate_of_the_sizing_is_drawn(built, design):
    drawing, _ = built
    names = {gate["name"] for gate in design[0]["logic"]["gates"]}
    kinds = collections.defaultdict(collections.Counter)
    for role, kind, _ in transistors(drawing.top):
        kinds[role][kind] += 1
    assert set(kinds) == {f"gate.{name}" for name in names}
    for gate in design[0]["logic"]["gates"]:
        units = gates_of.KINDS[gate["kind"]] * gate["multiple"]
        assert kinds[f"gate.{gate['name']}"] == {"pmosHV": units, "nmosHV": units}, gate["name"]


def test_each_gate_is_one_group_with_its_pmos_over_its_nmos(built):
    drawing, _ = built
    rows = collections.defaultdict(list)
    places = collections.defaultdict(lambda: collections.defaultdict(list))
    for role, kind, instance in transistors(drawing.top):
        centre = instance.bbox().center()
        rows[instance.trans.disp.y].append((centre.x, role))
        places[role][kind].append((centre.x, instance.trans.disp.y))
    for row in rows.values():
        runs = [role for index, (_, role) in enumerate(sorted(row)) if index == 0 or sorted(row)[index - 1][1] != role]
        assert len(runs) == len(set(runs)), runs
    for role, kinds in places.items():
        assert sorted(x for x, _ in kinds["pmosHV"]) == sorted(x for x, _ in kinds["nmosHV"]), role
        assert min(y for _, y in kinds["pmosHV"]) > max(y for _, y in kinds["nmosHV"]), role


def test_gates_follow_the_signal_order_and_turn_at_the_row_ends(built, design):
    drawing, _ = built
    order = [f"gate.{gate['name']}" for gate in design[0]["logic"]["gates"]]
    rows = collections.defaultdict(list)
    for role, kind, instance in transistors(drawing.top):
        if kind == "nmosHV":
            rows[instance.trans.disp.y].append((instance.bbox().center().x, role))
    walked = []
    for number, y in enumerate(sorted(rows, reverse=True)):
        row = [role for _, role in sorted(rows[y], reverse=bool(number % 2))]
        walked += [role for index, role in enumerate(row) if index == 0 or row[index - 1] != role]
    assert walked == order
    assert len(rows) > 1


def test_rows_sit_inside_their_rings(built):
    drawing, _ = built
    assert [kind for kind, _, _ in drawing.rings] == ["pmos", "nmos"] * (len(drawing.rings) // 2)
    wells = db.Region(drawing.top.shapes(drawing.layer("NWell"))).merged()
    held = collections.Counter()
    for _, kind, instance in transistors(drawing.top):
        box = instance.bbox()
        inside = [index for index, (_, inner, _) in enumerate(drawing.rings) if box.inside(inner)]
        assert len(inside) == 1, instance
        assert drawing.rings[inside[0]][0] == ("pmos" if kind == "pmosHV" else "nmos")
        if kind == "pmosHV":
            assert (db.Region(box) - wells).is_empty()
        held[inside[0]] += 1
    assert set(held) == set(range(len(drawing.rings)))
    for kind, inner, outer in drawing.rings:
        ties = {terminal.net for terminal in drawing.terminals if terminal.layer == "Metal1" and terminal.box.inside(outer)}
        assert ties == {"DVDD" if kind == "pmos" else "VSS"}


def test_activ_keeps_its_space_along_every_row(built):
    drawing, _ = built
    rows = collections.defaultdict(list)
    for _, _, instance in transistors(drawing.top):
        rows[instance.trans.disp.y].append(activ(drawing, instance))
    for boxes in rows.values():
        boxes.sort(key=lambda box: box.left)
        assert all(second.left - first.right >= cell.UNIT_SPACE for first, second in zip(boxes, boxes[1:]))


# wiring

def test_supply_sides_are_strapped_to_their_ring(built, circuit):
    drawing, _ = built
    for device in circuit.devices:
        names = [device.name] if device.m == 1 else [f"{device.name}.{unit}" for unit in range(1, device.m + 1)]
        for name in names:
            pads = drawing.pads[name]
            for side, net in (("drain", device.nets[0]), ("source", device.nets[2])):
                if net in SUPPLIES:
                    assert side not in pads, (name, side)
                else:
                    assert side not in pads or pads[side].net == net, (name, side)
            assert pads["gate"].net == device.nets[1]
    for net in SUPPLIES:
        assert not any(terminal.net == net and terminal.layer == "Metal2" for terminal in drawing.terminals)


def test_each_ring_and_its_straps_make_one_piece_of_metal1(built):
    drawing, _ = built
    for net, kind in (("DVDD", "pmos"), ("VSS", "nmos")):
        pieces = drawing.metal["Metal1"][net].merged()
        assert pieces.count() == sum(1 for one, _, _ in drawing.rings if one == kind), net


def test_series_nodes_are_joined_on_metal1(built, circuit):
    drawing, _ = built
    nodes = local_nets(circuit)
    assert {"ff_g2_1", "ff_g2_2", "d_nor_1"} <= nodes
    for net in nodes:
        assert drawing.metal["Metal1"][net].merged().count() == 1, net
        assert not any(terminal.net == net for terminal in drawing.terminals), net


def test_every_net_is_routed_or_joined(built, circuit):
    drawing, _ = built
    assert set(drawing.routed) | local_nets(circuit) == set(circuit.nets())
    assert not set(drawing.routed) & local_nets(circuit)
    assert drawing.route_seconds > 0


def test_every_pin_is_labelled_on_metal3(built):
    drawing, _ = built
    labels = {shape.text.string: shape.text for shape in drawing.top.shapes(drawing.layer("Metal3.text")).each()}
    metal = db.Region(drawing.top.shapes(drawing.layer("Metal3")))
    pins = db.Region(drawing.top.shapes(drawing.layer("Metal3.pin")))
    assert drawing.circuit.pins == gates_of.PINS
    assert set(labels) == set(gates_of.PINS)
    for text in labels.values():
        spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert metal.interacting(spot).count() == 1 and pins.interacting(spot).count() == 1


def test_record_gives_no_dummies(built):
    _, path = built
    record = json.loads(symmetry.record_path(path).read_text())
    assert record["dummies"] == {"capacitor": 0, "transistor": 0}
    assert record["units"] == {}
    assert symmetry.check(path) == []


def test_thick_oxide_covers_every_transistor(built):
    drawing, _ = built
    oxide = db.Region(drawing.top.shapes(drawing.layer("ThickGateOx"))).merged()
    for _, _, instance in transistors(drawing.top):
        assert (db.Region(instance.bbox()) - oxide).is_empty()


def test_shapes_are_on_the_grid(built):
    drawing, _ = built
    for index in drawing.layout.layer_indexes():
        for shape in drawing.top.shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), shape


# units and slots

def test_units_face_their_shared_nets(built, design):
    drawing, _ = built
    for gate in design[0]["logic"]["gates"]:
        for model in (cell.PMOS, cell.NMOS):
            sides = []
            for device, _, flip in drawing.units(gate, model):
                pair = (device.nets[0], device.nets[2])
                sides.append(pair[::-1] if flip else pair)
            for first, second in zip(sides, sides[1:]):
                if set(first) & set(second):
                    assert first[1] == second[0], (gate["name"], sides)
    nor = [(device.name, flip) for device, _, flip in drawing.units({"name": "d_nor"}, cell.PMOS)]
    assert nor == [("XD_NOR_P0", True), ("XD_NOR_P1", True)]
    driver = [(name, flip) for _, name, flip in drawing.units({"name": "pump_out"}, cell.NMOS)]
    assert driver == [("XPUMP_OUT_N0.1", True), ("XPUMP_OUT_N0.2", False)]


@pytest.fixture(scope="module")
def chained(tmp_path_factory):
    sized = chain_sizing(4, 2.5e-6)
    circuit = schematic.read(rendered(sized, tmp_path_factory.mktemp("chained")), "aru_logic")
    return logic.Logic(sized, circuit), circuit


def slot(circuit, pmos, nmos):
    return ((circuit.device(pmos), pmos, False), (circuit.device(nmos), nmos, False))


# With a 2.5 um chain, a short slot beside a long one takes 3 um whichever comes first, and whichever of its units is long
@pytest.mark.parametrize("first, second, pitch", [
    (("XCK_INV_P0", "XCK_INV_N0"), ("XCK_INV_P0", "XCK_INV_N0"), 2000),
    (("XCK_INV_P0", "XCK_INV_N0"), ("XPD_INV1_P0", "XPD_INV1_N0"), 3000),
    (("XPD_INV1_P0", "XPD_INV1_N0"), ("XCK_INV_P0", "XCK_INV_N0"), 3000),
    (("XPD_INV1_P0", "XCK_INV_N0"), ("XCK_INV_P0", "XCK_INV_N0"), 3000),
    (("XCK_INV_P0", "XPD_INV1_N0"), ("XCK_INV_P0", "XCK_INV_N0"), 3000),
    (("XPD_INV1_P0", "XPD_INV1_N0"), ("XPD_INV2_P0", "XPD_INV2_N0"), 4000),
])
def test_slot_pitch_takes_the_longer_channel(chained, first, second, pitch):
    drawing, circuit = chained
    assert drawing.pitch(slot(circuit, *first), slot(circuit, *second)) == pitch


def test_rows_hold_at_most_the_widest_span(design, monkeypatch):
    drawing = logic.Logic(design[0], schematic.read(design[1], "aru_logic"))
    monkeypatch.setattr(logic, "WIDEST", 10**9)
    (row,) = drawing.plan()
    span = row[-1][1] - row[0][1] + cell.TILE_PITCH
    monkeypatch.setattr(logic, "WIDEST", span)
    assert len(drawing.plan()) == 1
    monkeypatch.setattr(logic, "WIDEST", span - 5)
    assert len(drawing.plan()) == 2


@pytest.mark.parametrize("stages, length", [(2, 1e-6), (4, 5e-6)])
def test_delay_chain_follows_the_sizing(tmp_path, stages, length):
    sized = chain_sizing(stages, length)
    drawing = logic.draw(sized, rendered(sized, tmp_path))
    roles = collections.Counter(role for role, _, _ in transistors(drawing.top))
    assert {role for role in roles if role.startswith(("gate.pd_", "gate.rd_"))} == \
        {f"gate.{prefix}_inv{stage}" for prefix in ("pd", "rd") for stage in range(1, stages + 1)}
    chain = [activ(drawing, instance).width() for role, _, instance in transistors(drawing.top) if role == "gate.pd_inv1"]
    short = [activ(drawing, instance).width() for role, _, instance in transistors(drawing.top) if role == "gate.ck_inv"]
    assert min(chain) - max(short) == round((length - 0.45e-6) * 1e9)


# refused inputs

def edited(sized, kind, name, key, value):
    """A copy of the sizing with the gate or device name changed: the entry removed for key None, the key removed
    for value None, or the key set to value, or to value of the old one where value is a function."""
    found = copy.deepcopy(sized)
    entries = found["logic"][kind]
    index = next(index for index, entry in enumerate(entries) if entry["name"] == name)
    if key is None:
        del entries[index]
    elif value is None:
        del entries[index][key]
    else:
        entries[index][key] = value(entries[index][key]) if callable(value) else value
    return found


@pytest.mark.parametrize("kind, name, key, value, message", [
    ("gates", "ff_g2", "name", None, "has no name"),
    ("gates", "ff_g2", "name", "ff g2", "has no name"),
    ("gates", "ff_g2", "kind", "xor2", "not one of inv, nand2, nand3, nor2"),
    ("gates", "ff_g2", "inputs", ["g1", "RSTN"], "a nand3 takes 3 nets"),
    ("gates", "ff_g2", "inputs", "g1", "a nand3 takes 3 nets"),
    ("gates", "ff_g2", "inputs", ["g1", "", "ckb"], "a nand3 takes 3 nets"),
    ("gates", "ff_g2", "output", None, "has no output net"),
    ("gates", "ff_g2", "multiple", 0, "not a positive whole number"),
    ("gates", "ff_g2", "multiple", 1.0, "not a positive whole number"),
    ("gates", "ff_g2", "multiple", True, "not a positive whole number"),
    ("gates", "ff_g2", "length", -1e-9, "not a length"),
    ("gates", "ff_g2", "length", float("nan"), "not a length"),
    ("gates", "ff_g2", "length", "2.5u", "not a length"),
    ("gates", "ff_g2", "multiple", 2, "gate ff_g2 has multiple = 2"),
    ("gates", "ff_g2", "length", 0.5e-6, "gate ff_g2 has length"),
    ("gates", "ff_g2", "inputs", ["g1", "RSTN", "CK"], "no input of gate ff_g2"),
    ("gates", "ff_g2", None, None, "belongs to no gate"),
    ("devices", "ff_g2_n1", "name", "zz_n0", "belongs to no gate"),
    ("devices", "ff_g2_n1", "name", "ff_g2_x1", "belongs to no gate"),
    ("devices", "ff_g2_n1", "model", "sg13_hv_pmos", "not an sg13_hv_nmos"),
    ("devices", "ff_g2_n1", "drain", None, "has no drain net"),
    ("devices", "ff_g2_n1", "bulk", "", "has no bulk net"),
    ("devices", "ff_g2_n1", "w", 0.0, "not a positive length"),
    ("devices", "ff_g2_n1", "w", "1.5u", "not a positive length"),
    ("devices", "ff_g2_n1", "w", float("inf"), "not a positive length"),
    ("devices", "ff_g2_n1", "l", -0.45e-6, "not a positive length"),
    ("devices", "ff_g2_n1", "m", 0, "not a positive whole number"),
    ("devices", "ff_g2_n1", "m", 1.0, "not a positive whole number"),
    ("devices", "ff_g2_n1", "m", 2, "has multiple = 1"),
    ("devices", "pd_inv1_n0", "l", lambda old: old * 1.01, "has length"),
    ("devices", "ff_g2_n1", None, None, "XFF_G2_N1 has no entry in the sizing; rebuild the netlist"),
    ("devices", "ff_g2_n1", "source", "VSS", "the sizing differs; rebuild the netlist"),
    ("devices", "ff_g2_n1", "w", lambda old: old * (1 + 2e-6), "the sizing differs; rebuild the netlist"),
    ("devices", "ff_g2_n1", "w", lambda old: old * (1 - 2e-6), "the sizing differs; rebuild the netlist"),
])
def test_garbled_sizing_is_refused(design, kind, name, key, value, message):
    with pytest.raises(LayoutError, match=message):
        logic.draw(edited(design[0], kind, name, key, value), design[1])


@pytest.mark.parametrize("sizing", [None, {}, [], {"logic": "gates"}, {"logic": None}])
def test_missing_sizing_is_refused(design, sizing):
    with pytest.raises(LayoutError, match="no logic section"):
        logic.draw(sizing, design[1])


@pytest.mark.parametrize("key, value", [("gates", None), ("gates", []), ("gates", {}), ("devices", None), ("devices", [])])
def test_empty_lists_are_refused(design, key, value):
    sized = copy.deepcopy(design[0])
    if value is None:
        del sized["logic"][key]
    else:
        sized["logic"][key] = value
    with pytest.raises(LayoutError, match=f"lists no {key}"):
        logic.draw(sized, design[1])


def test_gate_named_twice_is_refused(design):
    sized = copy.deepcopy(design[0])
    first = sized["logic"]["gates"][0]
    sized["logic"]["gates"].append(dict(first))
    with pytest.raises(LayoutError, match=f"names gate {first['name']} twice"):
        logic.draw(sized, design[1])


def test_gate_without_its_nmos_is_refused(design):
    sized = copy.deepcopy(design[0])
    sized["logic"]["devices"] = [part for part in sized["logic"]["devices"] if not part["name"].startswith("ck_inv_n")]
    with pytest.raises(LayoutError, match="gate ck_inv lacks an NMOS or a PMOS"):
        logic.draw(sized, design[1])


def test_device_the_netlist_lacks_is_refused(design):
    sized = copy.deepcopy(design[0])
    extra = next(part for part in sized["logic"]["devices"] if part["name"] == "ff_g2_n2")
    sized["logic"]["devices"].append({**extra, "name": "ff_g2_n3"})
    with pytest.raises(LayoutError, match="sizing devices ff_g2_n3 are not in aru_logic; rebuild the netlist"):
        logic.draw(sized, design[1])


# just inside the 1e-6 tolerance of the sizing against the netlist
@pytest.mark.parametrize("factor", [1 + 5e-7, 1 - 5e-7])
def test_sizes_within_the_tolerance_are_accepted(design, factor):
    sized = edited(design[0], "devices", "ff_g2_n1", "w", lambda old: old * factor)
    assert logic.Logic(sized, schematic.read(design[1], "aru_logic")).owner["XFF_G2_N1"] == "ff_g2"


def test_missing_netlist_is_refused(design, tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot read"):
        logic.draw(design[0], tmp_path / "none.spice")


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace("ng=1", "ng=2") if line.startswith("XFF_G2_N1 ") else line, "only single-finger units"),
    (lambda line: "XC1 PUMP VSS cap_cmim w=5u l=5u\n" + line if line.startswith(".ends") else line, "XC1 is a cap_cmim"),
    (lambda line: line.replace(" ff_g2_2 VSS ", " ff_g2_2 DVDD ") if line.startswith("XFF_G2_N1 ") else line,
     "the sizing differs"),
])
def test_garbled_netlist_is_refused(design, tmp_path, change, message):
    text = design[1].read_text()
    garbled = "\n".join(change(line) for line in text.splitlines())
    assert garbled != text.rstrip("\n")
    path = tmp_path / "garbled.spice"
    path.write_text(garbled + "\n")
    with pytest.raises(LayoutError, match=message):
        logic.draw(design[0], path)


def test_gate_with_unpaired_units_is_refused(design, tmp_path):
    sized = copy.deepcopy(design[0])
    sized["logic"]["devices"] = [part for part in sized["logic"]["devices"] if part["name"] != "ff_g1_p1"]
    with pytest.raises(LayoutError, match="gate ff_g1 has 1 PMOS and 2 NMOS units"):
        logic.draw(sized, rendered(sized, tmp_path))
