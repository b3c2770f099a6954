import json
import shutil

import klayout.db as db
import pytest

from aruslope import kit, netlist, spec
from aruslope.sizing import pump as sizing_pump
from aruslope.layout import pump, symmetry

PITCH = 1000

# top row first; D dummy, a to c capacitor groups, . an empty site
RING = ["DDDDD",
        "DabaD",
        "DbcbD",
        "DabaD",
        "DDDDD"]

# two units of a beside the centre, which puts their centroid half a pitch off it
LOPSIDED = ["DDDDD",
            "DbbbD",
            "DaabD",
            "DbbbD",
            "DDDDD"]


def write(folder, devices, cell="demo", record=None):
    """A GDS of (cell name, role, x, y) devices drawn as small boxes, with a record of the drawn dummy counts."""
    layout = db.Layout()
    top = layout.create_cell(cell)
    layer = layout.layer(1, 0)
    cells = {}
    for name, role, x, y in devices:
        if name not in cells:
            cells[name] = layout.create_cell(name)
            cells[name].shapes(layer).insert(db.Box(0, 0, 4, 4))
        instance = top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(x, y)))
        if role is not None:
            instance.set_property(symmetry.ROLE, role)
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    if record is None:
        record = {kind: sum(1 for name, role, _, _ in devices if role == "dummy" and name == model)
                  for kind, model in (("capacitor", "cmim"), ("transistor", "nmosHV"))}
    symmetry.write_record(path, cell, record["capacitor"], record["transistor"])
    return path


def array(rows, pitch=PITCH):
    names = {"D": "dummy", "a": "cap.a", "b": "cap.b", "c": "cap.c"}
    return [("cmim", names[mark], column * pitch, (len(rows) - 1 - row) * pitch)
            for row, line in enumerate(rows) for column, mark in enumerate(line) if mark != "."]


def row(order, y=0, shift=0, group="pair"):
    """A transistor row such as DABBAD; the last unit of member b is moved right by shift nm."""
    devices = []
    last_b = len(order) - 1 - order[::-1].index("B")
    for index, mark in enumerate(order):
        role = "dummy" if mark == "D" else f"match.{group}.{mark.lower()}"
        devices.append(("nmosHV", role, index * PITCH + (shift if index == last_b else 0), y))
    return devices


def rules(findings):
    return {finding.rule for finding in findings}


# the built pump

@pytest.fixture(scope="module")
def built(root, tmp_path_factory):
    packet = sizing_pump.size_packet(spec.load(root / "specs/cix_channel.toml"), kit.corners(root / "signoff/channel.limits.toml"))
    folder = tmp_path_factory.mktemp("pump")
    netlist.render_pump({"packet": packet}, folder / "aru_pump.spice")
    drawn = pump.build({"packet": packet}, folder / "aru_pump.spice", folder / "gds" / "aru_pump.gds")
    return drawn, folder / "gds" / "aru_pump.gds"


def test_built_pump_is_clean(built, capsys):
    drawn, path = built
    assert symmetry.check(path) == []
    record = json.loads(symmetry.record_path(path).read_text())
    assert record["cell"] == "aru_pump"
    assert record["dummies"] == {"capacitor": drawn.array.dummies, "transistor": 0}
    assert symmetry.main([str(path)]) == 0
    assert "aru_pump: clean" in capsys.readouterr().out


def test_role_property_is_the_generators(built):
    assert symmetry.ROLE == pump.ROLE


# capacitor arrays

def test_ring_array_is_clean(tmp_path):
    result = symmetry.inspect(write(tmp_path, array(RING)))
    assert result.findings == []
    assert (result.sites, result.groups) == (25, 3)


def test_dropped_top_dummy_is_found(tmp_path):
    devices = array(RING)
    devices.remove(("cmim", "dummy", 2 * PITCH, 4 * PITCH))
    path = write(tmp_path, devices, record={"capacitor": 16, "transistor": 0})
    findings = symmetry.check(path)
    assert rules(findings) == {"ring", "count"}
    assert any("(2000, 4000) nm holds no unit" in str(finding) for finding in findings)
    assert any("15 capacitor dummies in the GDS against 16" in str(finding) for finding in findings)


def test_dropped_top_dummy_is_found_with_a_matching_record(tmp_path):
    devices = array(RING)
    devices.remove(("cmim", "dummy", 2 * PITCH, 4 * PITCH))
    assert rules(symmetry.check(write(tmp_path, devices))) == {"ring"}


def test_active_unit_on_the_ring_is_found(tmp_path):
    devices = [("cmim", "cap.a", x, y) if (x, y) == (0, 2 * PITCH) else (name, role, x, y) for name, role, x, y in array(RING)]
    findings = symmetry.check(write(tmp_path, devices, record={"capacitor": 16, "transistor": 0}))
    assert any("holds cap.a, where the ring needs a dummy" in str(finding) for finding in findings)


@pytest.mark.parametrize("pitch, clean", [(10, True), (11, False)])
def test_capacitor_centroid_tolerance(tmp_path, pitch, clean):
    findings = symmetry.check(write(tmp_path, array(LOPSIDED, pitch)))
    assert (findings == []) == clean
    if not clean:
        assert [str(finding) for finding in findings] == ["demo: cap.a has its centroid 5.5 nm from the array centre, "
                                                          "over the 5 nm tolerance"]


def test_units_off_the_grid_are_found(tmp_path):
    devices = [(name, role, x + (3 if (x, y) == (PITCH, PITCH) else 0), y) for name, role, x, y in array(RING)]
    assert "array" in rules(symmetry.check(write(tmp_path, devices)))


def test_single_capacitor_is_not_an_array(tmp_path):
    devices = row("DABBAD") + [("cmim", "cint", 0, 9000), ("cmim", "comp.cc", 7000, 9000)]
    result = symmetry.inspect(write(tmp_path, devices))
    assert result.findings == []
    assert result.sites == 0


# matched groups and rows

@pytest.mark.parametrize("shift, clean", [(10, True), (11, False)])
def test_matched_centroid_tolerance(tmp_path, shift, clean):
    findings = symmetry.check(write(tmp_path, row("DABBAD", shift=shift)))
    assert (findings == []) == clean
    if not clean:
        assert rules(findings) == {"centroid"}
        assert "5.5 nm apart" in str(findings[0])


@pytest.mark.parametrize("pair, load, worse", [(24, 32, "load"), (32, 24, "pair")])
def test_worse_group_comes_first(tmp_path, pair, load, worse):
    devices = row("DABBAD", shift=pair, group="pair") + row("DABBAD", y=2000, shift=load, group="load")
    findings = symmetry.check(write(tmp_path, devices))
    assert [finding.rule for finding in findings] == ["centroid", "centroid"]
    assert f"matched group {worse} " in str(findings[0])


@pytest.mark.parametrize("pair, load, worse", [(4, 8, "match.load"), (8, 4, "match.pair")])
def test_summary_names_the_worse_group(tmp_path, pair, load, worse):
    devices = row("DABBAD", shift=pair, group="pair") + row("DABBAD", y=2000, shift=load, group="load")
    result = symmetry.inspect(write(tmp_path, devices))
    assert result.findings == []
    assert result.worst == (4.0, worse)
    assert f"worst centroid offset 4.0 nm ({worse})" in result.summary()


@pytest.mark.parametrize("order, end", [("DABBA", "right"), ("ABBAD", "left")])
def test_row_without_an_end_dummy(tmp_path, order, end):
    findings = symmetry.check(write(tmp_path, row(order)))
    assert [finding.rule for finding in findings] == ["row"]
    assert f"ends on the {end} in match.pair.a" in str(findings[0])


def test_row_without_matched_units_needs_no_dummies(tmp_path):
    devices = row("DABBAD") + [("nmosHV", "switch.in.pump", x, 5000) for x in (0, 2000)]
    assert symmetry.check(write(tmp_path, devices)) == []


def test_group_with_one_member_is_found(tmp_path):
    devices = [("nmosHV", "dummy", 0, 0), ("nmosHV", "match.pair.a", 1000, 0), ("nmosHV", "dummy", 2000, 0)]
    assert rules(symmetry.check(write(tmp_path, devices))) == {"centroid"}


# counts and roles

@pytest.mark.parametrize("kind", ["capacitor", "transistor"])
@pytest.mark.parametrize("step", [-1, 1])
def test_dummy_count_one_off_the_record(tmp_path, kind, step):
    record = {"capacitor": 16, "transistor": 2}
    record[kind] += step
    findings = symmetry.check(write(tmp_path, array(RING) + row("DABBAD", y=-3000), record=record))
    assert [finding.rule for finding in findings] == ["count"]
    assert f"{record[kind] - step} {kind} dummies in the GDS against {record[kind]}" in str(findings[0])


def test_unit_count_off_the_record(tmp_path):
    path = write(tmp_path, array(RING))
    symmetry.write_record(path, "demo", 16, 0, units={"cap.a": 4, "cap.b": 4, "cap.c": 2})
    findings = symmetry.check(path)
    assert [str(finding) for finding in findings] == ["demo: 1 cap.c unit in the GDS against 2 in the placement record"]


@pytest.mark.parametrize("device", [("cmim", None, 2 * PITCH, 2 * PITCH), ("nmosHV", None, 0, -3000),
                                    ("nmosHV", "", 0, -3000)])
def test_missing_role(tmp_path, device):
    devices = [one for one in array(RING) if one[2:] != device[2:]] + [device]
    if device[0] == "nmosHV":
        devices += [("nmosHV", "switch.in.pump", 1000, -3000)]
    findings = symmetry.check(write(tmp_path, devices))
    assert "role" in rules(findings)
    assert any("has no role as property 1" in str(finding) for finding in findings)


def test_matched_role_on_a_capacitor(tmp_path):
    devices = array(RING) + [("cmim", "match.pair.a", 9000, 0)]
    assert "role" in rules(symmetry.check(write(tmp_path, devices)))


# inputs that stop the check

def test_missing_gds(tmp_path):
    findings = symmetry.check(tmp_path / "absent.gds")
    assert rules(findings) == {"input"}
    assert len(findings) == 2


def test_unreadable_gds(tmp_path, cases):
    record = symmetry.write_record(tmp_path / "unreadable.gds", "demo", 0, 0)
    findings = symmetry.check(cases / "symmetry" / "unreadable.gds", record=record)
    assert [finding.rule for finding in findings] == ["input"]
    assert "cannot read" in str(findings[0])


def test_missing_record(tmp_path):
    path = write(tmp_path, array(RING))
    symmetry.record_path(path).unlink()
    findings = symmetry.check(path)
    assert [finding.rule for finding in findings] == ["input"]
    assert "no placement record" in str(findings[0])


@pytest.mark.parametrize("name", ["truncated", "counts_as_text", "no_transistor_count", "no_cell", "negative_units"])
def test_garbled_record(tmp_path, cases, name):
    path = write(tmp_path, array(RING))
    shutil.copy(cases / "symmetry" / f"{name}.placement.json", symmetry.record_path(path))
    findings = symmetry.check(path)
    assert "input" in rules(findings)
    assert any("placement record" in str(finding) for finding in findings)


def test_cell_not_in_the_gds(tmp_path):
    path = write(tmp_path, array(RING))
    symmetry.write_record(path, "other", 16, 0)
    assert [str(finding) for finding in symmetry.check(path)] == [f"other: {path} has no cell other"]


def test_command_fails_on_a_finding(tmp_path, capsys):
    clean = write(tmp_path, array(RING))
    devices = array(RING)
    devices.remove(("cmim", "dummy", 2 * PITCH, 4 * PITCH))
    folder = tmp_path / "dropped"
    folder.mkdir()
    dropped = write(folder, devices, cell="dropped", record={"capacitor": 16, "transistor": 0})
    assert symmetry.main([str(clean), str(dropped)]) == 1
    out = capsys.readouterr().out
    assert "demo: clean" in out
    assert "where the ring needs a dummy" in out
    assert "dropped: failed with 2 findings" in out
