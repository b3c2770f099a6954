import pytest

from aruslope.sizing import area


def test_tiles_by_hand():
    # (0.5 + 2.0) x (0.45 + 2.6) um for one unit, and twice that for m = 2
    device = {"w": 0.5e-6, "l": 0.45e-6, "m": 2}
    assert area.tiles([device]) == pytest.approx(2 * 2.5 * 3.05)


def test_pump_by_hand():
    packet = {"pump_units": 18, "trim_units": [1, 2, 4, 8, 16], "unit_side": 1.16e-6, "trim_bits": 5,
              "switches": {"nmos": {"w": 0.5e-6, "l": 0.45e-6}, "pmos": {"w": 0.5e-6, "l": 0.4e-6},
                           "plate_b": {"w": 0.3e-6, "l": 0.45e-6}}}
    # 49 units fit a 7 x 7 array, 9 x 9 with the dummy ring, at a 1.76 um pitch; 27 NMOS, 7 PMOS and 2 plate switches
    switches = 27 * 2.5 * 3.05 + 7 * 2.5 * 3.0 + 2 * 2.3 * 3.05
    assert area.pump(packet) == pytest.approx((81 * 1.76 ** 2 + switches) * area.ROUTING_FACTOR)


def test_channel_adds_its_share_to_the_cells():
    sizing = {"integrator": {"area": {"integrator_um2": 1000.0}},
              "packet": {"pump_units": 2, "trim_units": [1, 1], "unit_side": 1e-6, "trim_bits": 2,
                         "switches": {kind: {"w": 1e-6, "l": 1e-6} for kind in ("nmos", "pmos", "plate_b")}},
              "comparator": {"devices": {"M0": {"w": 1e-6, "l": 1e-6, "m": 1}}},
              "logic": {"devices": [{"w": 1e-6, "l": 1e-6, "m": 1}]}}
    result = area.estimate(sizing)
    assert set(result["cells_um2"]) == {"aru_integrator", "aru_pump", "aru_comp", "aru_logic"}
    assert result["channel_um2"] == pytest.approx(sum(result["cells_um2"].values()) * (1 + area.CHANNEL_SHARE))
