import dataclasses
import math
import types

import pytest

from aruslope import kit, spec
from aruslope.sizing import pump as sizing


@pytest.fixture(scope="module")
def packet(root):
    return sizing.size_packet(spec.load(root / "specs/cix_channel.toml"), kit.corners(root / "signoff/channel.limits.toml"))


def test_packet_against_hand_calculation(packet):
    # 200 nA at half the 10 MHz clock with 25 % headroom
    assert packet["target"] == pytest.approx(50e-15, rel=1e-9)
    # cap_cmim 1.16 um square: 1.5 fF/um2 and 0.04 fF/um of edge at typ
    mim = 1.5e-15 * 1.16**2 + 0.04e-15 * 4 * 1.16
    unit = mim + 0.2476e-15
    assert packet["unit_side"] == pytest.approx(1.16e-6)
    tt = packet["corners"]["tt"]
    assert tt["mim_capacitance"] == pytest.approx(mim, rel=1e-6)
    assert tt["unit_capacitance"] == pytest.approx(unit, rel=1e-3)
    hand = unit * (18 * 1.0 + 15 * 0.163)
    assert packet["pump_units"] == 18 and packet["trim_swing"] == pytest.approx(0.163)
    assert tt["packet"][15] == pytest.approx(hand, rel=1e-3)
    assert tt["step"][0] == pytest.approx(unit * 0.163, rel=1e-3)
    assert tt["schematic"]["packet"][15] == pytest.approx(mim * (18 * 1.0 + 15 * 0.163), rel=1e-6)


def test_edge_capacitance_against_hand_calculation(packet):
    # 2.36 um Metal5 plate around a 1.16 um MIM at a 2.9 um pitch, 0.85 um of oxide up to TopMetal1:
    # 42.708 aF/um2 over the margin, and 36.377 aF/um of edge over 0.27 um of reach
    area = 42.708e-18 * (2.36**2 - 1.16**2)
    fringe = 36.377e-18 * 4 * 2.36 * 2 / math.pi * math.atan(0.27 / 0.85)
    assert area == pytest.approx(180.4e-18, rel=1e-3) and fringe == pytest.approx(67.2e-18, rel=1e-2)
    assert packet["edge_capacitance"] == pytest.approx(area + fringe, rel=1e-6)


def test_edge_capacitance_refuses_an_impossible_unit():
    coupling = kit.PlateCoupling(42.708e-6, 36.377e-12, 0.85e-6)
    with pytest.raises(sizing.SizingError, match="outside its plate"):
        sizing.edge_capacitance(types.SimpleNamespace(mim=2.5e-6, plate=2.36e-6, pitch=2.9e-6), coupling)
    with pytest.raises(sizing.SizingError, match="overlapping"):
        sizing.edge_capacitance(types.SimpleNamespace(mim=1.16e-6, plate=2.36e-6, pitch=2.3e-6), coupling)


def test_edge_coupling_matches_the_oxide_of_the_layer_stack():
    # a parallel plate over the oxide, at the relative permittivity of 4.1 that the stack gives
    coupling = kit.plate_coupling()
    assert coupling.area == pytest.approx(8.854e-12 * 4.1 / coupling.gap, rel=0.01)


def test_cap_corner_scales_the_area_part_only(packet):
    area, edge = 1.5e-15 * 1.16**2, 0.04e-15 * 4 * 1.16
    extra = packet["edge_capacitance"]
    assert packet["corners"]["ss_hot"]["unit_capacitance"] == pytest.approx(1.1 * area + edge + extra, rel=1e-6)
    assert packet["corners"]["ff_cold"]["unit_capacitance"] == pytest.approx(0.9 * area + edge + extra, rel=1e-6)


def test_target_inside_trim_range_at_every_corner(packet):
    for name, corner in packet["corners"].items():
        assert corner["packet"][0] < packet["target"] < corner["packet"][-1], name
        assert abs(corner["error_at_code_pct"]) <= 100 * packet["lsb_fraction"] / 2 + 1e-9, name
    assert min(packet["margin_lsb"]) >= sizing.Choices().trim_margin_lsb


def test_trim_plan_refuses_a_pump_past_the_target():
    with pytest.raises(sizing.SizingError, match="exceed the target"):
        sizing.trim_plan({"a": 20.5, "b": 24.0}, 30, sizing.Choices())


def test_trim_plan_in_both_orders():
    first = sizing.trim_plan({"a": 20.8, "b": 25.0}, 20, sizing.Choices())
    second = sizing.trim_plan({"b": 25.0, "a": 20.8}, 20, sizing.Choices())
    assert first == second
    swing, low, high = first
    assert swing == pytest.approx((0.8 + 5.0) / 31, abs=1e-3)


def test_no_pump_count_fits(root):
    tight = dataclasses.replace(sizing.Choices(), trim_margin_lsb=16)
    with pytest.raises(sizing.SizingError, match="no even pump unit count"):
        sizing.size_packet(spec.load(root / "specs/cix_channel.toml"), kit.corners(root / "signoff/channel.limits.toml"), tight)


def test_corners_file_garbled(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(kit.KitError, match="incomplete"):
        kit.corners(path)
    path.write_text("kind = 'analog'\n")
    with pytest.raises(kit.KitError, match="no \\[\\[corner\\]\\]"):
        kit.corners(path)


def test_unknown_cap_corner():
    with pytest.raises(kit.KitError, match="cap_nokit"):
        kit.mim("nokit")


def test_predicted_code_is_the_nearest(packet):
    for corner in packet["corners"].values():
        errors = [abs(charge - packet["target"]) for charge in corner["packet"]]
        assert errors[corner["code"]] == min(errors)


@pytest.mark.parametrize("change, words", [
    (lambda tech, itf: tech.unlink(), "cannot read"),
    (lambda tech, itf: tech.write_text(tech.read_text().replace("defaultoverlap     allm6 metal6 allm5 metal5", "# gone")), "area coefficient"),
    (lambda tech, itf: tech.write_text(tech.read_text().replace("allm6 metal6 allm5 metal5 42.708", "allm6 metal6 allm5 metal5 4x2")), "unparsed"),
    (lambda tech, itf: itf.write_text(itf.read_text().replace("DIELECTRIC ox5", "DIELECTRIC oxgone")), "no DIELECTRIC ox5"),
    (lambda tech, itf: itf.write_text(itf.read_text().replace("THICKNESS=1.34", "THICKNESS=0.3")), "thicker than the oxide"),
])
def test_broken_extraction_files_are_refused(tmp_path, monkeypatch, change, words):
    kit_root = tmp_path / "ihp-sg13g2" / "libs.tech"
    (kit_root / "magic").mkdir(parents=True)
    (kit_root / "parasitics" / "itf").mkdir(parents=True)
    tech = kit_root / "magic" / "ihp-sg13g2-extract.tech"
    itf = kit_root / "parasitics" / "itf" / "sg13g2_typ.itf"
    real = kit.root() / "libs.tech"
    tech.write_text((real / "magic" / "ihp-sg13g2-extract.tech").read_text())
    itf.write_text((real / "parasitics" / "itf" / "sg13g2_typ.itf").read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.plate_coupling().gap == pytest.approx(0.85e-6)
    change(tech, itf)
    with pytest.raises(kit.KitError, match=words):
        kit.plate_coupling()


@pytest.mark.parametrize("current_max", [80e-9, 120e-9, 150e-9, 200e-9, 250e-9])
def test_pump_unit_count_is_even(root, current_max):
    # the trim LSB must be the only odd group, so that it alone takes the centre of the array
    specification = dataclasses.replace(spec.load(root / "specs/cix_channel.toml"), current_max=current_max)
    packet = sizing.size_packet(specification, kit.corners(root / "signoff/channel.limits.toml"), edge=0.2476e-15)
    assert packet["pump_units"] % 2 == 0
    assert [units % 2 for units in packet["trim_units"]] == [1, 0, 0, 0, 0]
    charge = packet["lsb_fraction"] * packet["target"] * min(packet["margin_lsb"])
    assert charge >= sizing.Choices().trim_margin_charge


def test_full_scale_too_small_for_the_trim_is_refused(root):
    specification = dataclasses.replace(spec.load(root / "specs/cix_channel.toml"), current_max=40e-9)
    with pytest.raises(sizing.SizingError, match="no even pump unit count"):
        sizing.size_packet(specification, kit.corners(root / "signoff/channel.limits.toml"), edge=0.2476e-15)
