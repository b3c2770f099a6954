import dataclasses
import json
import math
import re

import pytest

from aruslope import gmid, kit
from aruslope.benches import comparator as comparator_bench, logic as logic_bench
from aruslope.sizing import channel as sizing_channel, comparator, logic, pump, timing

TABLES = "build/gmid"


@pytest.fixture(scope="module")
def tables(root, corners):
    return gmid.corner_tables(corners, root / TABLES, root / "signoff/channel.limits.toml")


@pytest.fixture(scope="module")
def sized(root):
    path = root / "build/sizing.json"
    if not path.is_file():
        pytest.fail(f"{path} does not exist; run make first")
    return json.loads(path.read_text())


@dataclasses.dataclass(frozen=True)
class Clock:
    """The fields of the default specification that the clocked cells and the analog budget read."""

    clock_frequency: float
    bias_current: float = 1e-6
    current_max: float = 200e-9


def test_mismatch_figures_from_the_kit():
    nmos, pmos = kit.mos_mismatch("sg13_hv_nmos"), kit.mos_mismatch("sg13_hv_pmos")
    assert (nmos.vth, nmos.factor, nmos.width, nmos.length) == (0.007, 0.005, 3e-9, 3e-9)
    assert (pmos.vth, pmos.factor) == (0.0045, 0.004)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.mos_mismatch("nokit_nmos")


def test_pair_offset_sigma_by_hand():
    # one side of 1 um by 1 um, m = 1, gm/ID of 10: threshold 7 mV, current factor 0.5 %, width and length 0.3 %
    pair = {"w": 1e-6, "l": 1e-6, "m": 1}
    side = 0.007**2 + (0.005**2 + 0.003**2 + 0.003**2) / 10**2
    expected = math.sqrt(2 * side)
    assert comparator.pair_offset_sigma(pair, kit.mos_mismatch("sg13_hv_nmos"), 10.0) == pytest.approx(expected, rel=1e-12)
    # a wider pair of two units a side halves the threshold term's variance twice over
    wide = {"w": 2e-6, "l": 1e-6, "m": 2}
    assert comparator.pair_offset_sigma(wide, kit.mos_mismatch("sg13_hv_nmos"), 1e9) == pytest.approx(0.007 * math.sqrt(2) / 2, rel=1e-6)


def test_offset_limit_and_the_sized_pair(sized):
    section = sized["comparator"]
    budget = section["threshold"]
    assert budget["limit"] == pytest.approx(budget["margin"] - budget["reset_pedestal"] - 3 * budget["ota_sigma"], rel=1e-12)
    assert section["offset_sigma"] <= budget["limit"] * comparator.SIGMA_FRACTION
    assert section["threshold"]["VINTTH"] == pytest.approx(sized["packet"]["references"]["VINTREF"] + budget["margin"])


@pytest.mark.parametrize("extra, refused", [(-1e-4, True), (1e-4, False)])
def test_threshold_margin_just_short_of_the_reset_step_and_ota_offset(sized, corners, tables, extra, refused):
    budget = sized["comparator"]["threshold"]
    margin = budget["reset_pedestal"] + 3 * budget["ota_sigma"] + extra
    choices = comparator.Choices(threshold_margin=margin)
    if refused:
        with pytest.raises(comparator.ComparatorError, match="threshold margin"):
            comparator.offset_budget(sized["integrator"], sized["packet"]["references"], tables, corners, choices)
    else:
        found = comparator.offset_budget(sized["integrator"], sized["packet"]["references"], tables, corners, choices)
        assert found["limit"] == pytest.approx(extra, rel=1e-6)


def test_a_clock_too_fast_for_the_comparator_is_refused(sized, corners, tables):
    with pytest.raises(comparator.ComparatorError, match="clock.frequency"):
        comparator.size(Clock(200e6), sized["integrator"], sized["packet"]["references"], corners, tables,
                        sized["comparator"]["load"])


def test_stage_delay_by_hand(tables):
    table = tables["tt"]["sg13_hv_nmos"]
    high = table.at_bias(0.45e-6, 3.3, 1.65, 0.0)["ids"] * 1e-6
    low = table.at_bias(0.45e-6, 1.65, 3.3, 0.0)["ids"] * 1e-6
    expected = 10e-15 * 3.3 / (high + low)
    stage = timing.Stage("by hand", "sg13_hv_nmos", 0.45e-6, 1e-6, 10e-15)
    assert stage.delay(tables["tt"], 3.3) == pytest.approx(expected, rel=1e-9)
    # a stack of two is taken as one device of twice the length, which lies between two table lengths
    stacked = timing.Stage("stack", "sg13_hv_nmos", 0.45e-6, 1e-6, 10e-15, 2).delay(tables["tt"], 3.3)
    assert 1.5 * expected < stacked < 2.5 * expected


def test_length_outside_the_table_is_refused(tables):
    with pytest.raises(timing.TimingError, match="outside"):
        timing.bias(tables["tt"]["sg13_hv_nmos"], 0.3e-6, 1.0, 1.0)


def test_gates_expand_into_their_stacks():
    choices = logic.Choices()
    nand = logic.Gate("g", "nand3", ("a", "b", "c"), "y").devices(choices)
    nmos = [device for device in nand if device["model"] == "sg13_hv_nmos"]
    assert [(device["drain"], device["gate"], device["source"]) for device in nmos] == [("y", "a", "g_1"), ("g_1", "b", "g_2"), ("g_2", "c", "VSS")]
    assert all(device["w"] == pytest.approx(3 * choices.nmos[0]) for device in nmos)
    nor = logic.Gate("h", "nor2", ("a", "b"), "y").devices(choices)
    pmos = [device for device in nor if device["model"] == "sg13_hv_pmos"]
    assert [(device["drain"], device["gate"], device["source"]) for device in pmos] == [("h_1", "a", "DVDD"), ("y", "b", "h_1")]


def test_every_gate_input_is_driven_or_a_pin():
    gates = logic.gates(logic.Choices(), 4, 2e-6)
    outputs = {gate.output for gate in gates}
    assert len(outputs) == len(gates)
    for gate in gates:
        for net in gate.inputs:
            assert net in outputs or net in logic.PINS, f"{gate.name} reads {net}, which nothing drives"


def test_predicted_nonoverlap_keeps_its_margin(sized):
    section = sized["logic"]
    needed = section["nonoverlap_min"] * (1 + section["nonoverlap_margin"])
    for name, corner in section["corners"].items():
        assert corner["nonoverlap_least"] >= needed, name
        assert corner["nonoverlap_least"] == min(corner["nonoverlap"].values())


def test_a_nonoverlap_no_chain_reaches_is_refused(sized, corners, tables, default_spec):
    choices = logic.Choices(nonoverlap_min=100e-9)
    with pytest.raises(logic.LogicError, match="delay chain"):
        logic.size(default_spec, sized["packet"], sized["integrator"], corners, tables, choices)


def test_a_clock_too_fast_for_the_logic_is_refused(sized, corners, tables):
    with pytest.raises(logic.LogicError, match="clock.frequency"):
        logic.size(Clock(40e6), sized["packet"], sized["integrator"], corners, tables)


def test_analog_current_left_at_every_corner(sized):
    for name, budget in sized["analog_current"].items():
        parts = budget["ota"] + budget["comparator"] + budget["bias"] + budget["references"]
        assert budget["total"] == pytest.approx(parts, rel=1e-12)
        assert budget["left"] >= sizing_channel.ANALOG_RESERVE, name


def test_logic_deck_drives_the_windows(sized):
    context = logic_bench.logic_context(sized)
    period = 1 / sized["clock_frequency"]
    points = [(float(point["time"][:-1]) * 1e-9, point["level"]) for point in context["comp_points"]]

    def comp_at(time):
        level = context["comp_start"]
        for when, value in points:
            if when <= time:
                level = value
        return level != "0"

    steady = next(window for window in logic_bench.LOGIC_WINDOWS if window[0] == "steady")
    assert all(comp_at(cycle * period) for cycle in range(steady[1], steady[2]))
    samples = [cycle for cycle in range(12, 22) if comp_at(cycle * period)]
    assert samples == [17]


def test_comparator_deck_searches_twice_the_limit(sized):
    context = comparator_bench.comparator_context(sized)
    assert float(context["search_range"]) == pytest.approx(comparator_bench.SEARCH_SPAN * sized["comparator"]["threshold"]["limit"], rel=1e-5)
    assert re.fullmatch(r"[0-9.]+n", context["stop"])


def test_analog_row_just_past_its_limit(root, sized, corners):
    from aruslope.sizing import channel as sizing_module

    # The comparator's charge per cycle hardly moves with the clock, so its current scales with it, and the other
    # parts stay. The row is met with the reserve in hand.
    worst = max(corners, key=lambda corner: (sized["analog_current"][corner.name]["total"], corner.name))
    budget = sized["analog_current"][worst.name]
    limit = budget["total"] + budget["left"] - sizing_module.ANALOG_RESERVE
    frequency = sized["clock_frequency"] * (limit - budget["total"] + budget["comparator"]) / budget["comparator"]
    served = sizing_module.clocked_cells(Clock(0.98 * frequency), sized["packet"], sized["integrator"], corners, root / TABLES)
    assert max(value["total"] for value in served["analog_current"].values()) < limit
    with pytest.raises(sizing_module.SizingError, match="clock.frequency"):
        sizing_module.clocked_cells(Clock(1.02 * frequency), sized["packet"], sized["integrator"], corners, root / TABLES)


def test_comparator_supply_splits_between_its_rails(sized):
    for corner in sized["comparator"]["corners"].values():
        charges = corner["supply_charges"]
        digital = sum(charges[name] for name in comparator.DIGITAL_PARTS)
        assert corner["supply_digital"] == pytest.approx(digital * sized["clock_frequency"], rel=1e-9)
        assert corner["supply"] + corner["supply_digital"] == pytest.approx(sum(charges.values()) * sized["clock_frequency"],
                                                                             rel=1e-9)


def test_reference_currents_by_hand():
    # 18 units and code 5 (bits 0 and 2, 5 units) of 2.5 fF, 1 V and 0.15 V of swing, a 48 fC packet at 200 nA
    packet = {"pump_units": 18, "trim_units": [1, 2, 4, 8, 16], "swing": 1.0, "trim_swing": 0.15,
              "corners": {"tt": {"unit_capacitance": 2.5e-15, "code": 5, "packet_at_code": 48e-15}}}
    found = pump.reference_currents(packet, "tt", 200e-9)
    assert found["VINTREF"] == 200e-9
    assert found["VPUMPHI"] == pytest.approx(200e-9 / 48e-15 * 45e-15, rel=1e-12)
    assert found["VTRIMHI"] == pytest.approx(200e-9 / 48e-15 * 1.875e-15, rel=1e-12)

