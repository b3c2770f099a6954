import json

import numpy as np
import pytest

from aruslope import gmid, kit, waveforms
from aruslope.benches import startup as bench, transfer
from aruslope.sizing import follower, startup

PERIOD = 100e-9
NANO = 1e-9


# predictions

def test_first_pump_by_hand():
    # 5.5 pF over 0.1 V at 190 nA is 28.95 periods, so the crossing is put at 29.5 periods by 186.44 nA; the
    # decision comes on rising edge 30 and the logic takes it on the falling edge after, 30.5 periods on
    cycles, current, time = startup.first_pump(5.5e-12, 0.1, 10e6, 190 * NANO, 1.1 * NANO)
    assert cycles == 29
    assert current == pytest.approx(5.5e-12 * 0.1 / (29.5 * PERIOD), rel=1e-12)
    assert current == pytest.approx(186.44 * NANO, rel=1e-4)
    assert time == pytest.approx(3051.1 * NANO, rel=1e-9)


def test_first_pump_current_stays_at_or_below_the_largest_current():
    for capacitance in np.linspace(4e-12, 7e-12, 31):
        _, current, _ = startup.first_pump(capacitance, 0.1, 10e6, 200 * NANO, 1e-9)
        assert current <= 200 * NANO * (1 + 1e-12)


def test_first_pump_refuses_a_crossing_within_two_periods():
    with pytest.raises(startup.StartupError, match="fields clock.frequency and signal.current_max .* too soon"):
        startup.first_pump(0.3e-12, 0.1, 10e6, 200 * NANO, 1e-9)


@pytest.fixture(scope="module")
def sized(root):
    path = root / "build/sizing.json"
    if not path.is_file():
        pytest.fail(f"{path} does not exist; run make first")
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def tables(root, corners):
    return gmid.corner_tables(corners, root / "build/gmid", root / "signoff/channel.limits.toml")


def test_predictions_of_the_default_specification(sized):
    section = sized["startup"]
    assert sorted(section["corners"]) == ["ff_cold", "ss_hot", "tt"]
    for name, values in section["corners"].items():
        capacitance = sized["integrator"]["corners"][name]["integration_capacitance"]
        assert values["current"] <= 200 * NANO
        # the crossing sits half a period after a rising edge, from the corner's own C_int
        assert values["current"] * values["crossing"] == pytest.approx(capacitance * values["swing"], rel=1e-9)
        assert values["first_pump"] == pytest.approx(values["crossing"] + PERIOD + sized["logic"]["corners"][name]["latency"])
        assert [entry["detector"] for entry in values["slew"]] == [0.1e-12, 0.5e-12]


def test_follower_with_a_large_detector_slews_as_m7_charges_it(sized, tables, corners):
    # With 5 pF on OUT the dead time of D2 is short against the slew, and the slope is M7's current into the
    # detector, the output load and C_c, worked by hand from the sizing's figures
    corner = kit.typical(corners)
    values = sized["integrator"]["corners"][corner.name]
    parts = values["slew"]
    detector = 5e-12
    times, out = follower.step_response(sized["integrator"], corner.name, corner.vdd, tables[corner.name], detector, 0.3)
    by_hand = parts["second"] / (detector + parts["output_load"] + parts["compensation_capacitance"])
    assert follower.slope(times, out, 0.3, (0.2, 0.8)) == pytest.approx(by_hand, rel=0.05)


def test_follower_slope_by_hand_on_a_ramp():
    times = np.linspace(0, 200e-9, 2001)
    out = 1.1 + np.minimum(times * 2e6, 0.3)
    assert follower.slope(times, out, 0.3, (0.2, 0.8)) == pytest.approx(2e6, rel=1e-6)


def test_follower_slope_refuses_a_step_never_reached():
    times = np.linspace(0, 200e-9, 201)
    with pytest.raises(follower.FollowerError, match="80 %"):
        follower.slope(times, 1.1 + np.minimum(times * 2e6, 0.2), 0.3, (0.2, 0.8))


# regular pumping

def train(intervals, start=0.0):
    return list(start + PERIOD * np.cumsum([0] + list(intervals)))


def widths(pumps, width=0.9 * PERIOD):
    return [width] * len(pumps)


def test_regular_train_of_the_extracted_channel():
    # runs of pumps on every second cycle and a five-cycle gap, as the channel pumps at 193 nA
    pumps = train([2, 2, 2, 2, 2, 2, 5, 2, 2, 2, 2, 2, 2, 5])
    assert bench.regular(pumps, widths(pumps), PERIOD, 2.59)


@pytest.mark.parametrize("ratio, expected", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_regular_mean_interval_just_either_side_of_its_band(ratio, expected):
    # the train's mean interval is ratio times the predicted one
    pumps = train([3] * 10)
    assert bench.regular(pumps, widths(pumps), PERIOD, 3 / ratio, tolerance=0.2) == expected


def test_regular_refuses_a_pump_without_its_recharge():
    pumps = train([3, 3, 1, 4, 3, 3, 3, 3, 3])
    assert not bench.regular(pumps, widths(pumps), PERIOD, 3)


@pytest.mark.parametrize("gap_first", [True, False])
def test_regular_refuses_a_gap_just_past_twice_the_interval_in_either_order(gap_first):
    # with 2.5 periods the longest gap allowed is 6; 7 is refused wherever it comes in the train
    for gap, expected in ((6, True), (7, False)):
        intervals = [gap] + [2] * 8 if gap_first else [2] * 8 + [gap]
        pumps = train(intervals)
        assert bench.regular(pumps, widths(pumps), PERIOD, 2.5) == expected


def test_regular_refuses_a_pump_held_over_a_second_cycle():
    pumps = train([3] * 9)
    held = widths(pumps)
    held[4] = 1.6 * PERIOD
    assert not bench.regular(pumps, held, PERIOD, 3)


def test_regular_needs_its_count_of_pumps():
    pumps = train([3] * 7)
    assert not bench.regular(pumps, widths(pumps), PERIOD, 3, count=8)
    assert bench.regular(pumps, widths(pumps), PERIOD, 3, count=7)


# figures from waveforms

def small_sizing():
    return {
        "clock_frequency": 10e6,
        "startup": {"corners": {"tt": {
            "first_pump": 3051.1 * NANO, "pump_interval": {"layout": 2.5, "schematic": 2.3},
            "slew": [{"detector": 0.1e-12, "slope": 4e6}, {"detector": 0.5e-12, "slope": 2e6}]}}},
    }


def pulse(times, start, stop, high=3.3):
    """High between start and stop, with 1 ns edges that cross half way exactly there."""
    return high * np.clip(np.minimum(times - start, stop - times) / 1e-9 + 0.5, 0.0, 1.0)


def waveform_of(first=3051.1 * NANO, pumps_in_reset=0, slope=2e6, broken=None):
    """CK, PUMP, RSTN, VINTREF, OUT and IN of an ideal channel on a 0.5 ns grid, released at 1050 ns."""
    times = np.arange(0, 12e-6, 0.5e-9)
    clock = np.where((times % PERIOD) >= PERIOD / 2, 3.3, 0.0)
    release, again, step = 1050 * NANO, 9025 * NANO, 9575 * NANO
    rstn = pulse(times, release, again)
    pump = np.zeros_like(times)
    starts = list(release + first + PERIOD * np.cumsum([0] + [2, 3] * 8))
    starts += [300 * NANO + index * 2 * PERIOD for index in range(pumps_in_reset)]
    for start in starts:
        pump += pulse(times, start, start + 0.9 * PERIOD)
    reference = np.where(times >= step, 1.4, 1.1)
    out = np.where(times >= step, 1.1 + np.minimum((times - step) * slope, 0.3), 1.1)
    signals = [clock, pump, rstn, reference, out, out.copy()]
    if broken is not None:
        broken(times, signals)
    return times, signals


def test_figures_of_an_ideal_channel():
    times, signals = waveform_of()
    results = bench.figures(small_sizing(), "tt", times, signals, 0.5e-12)
    assert results["starts"] == 1 and results["pumps_in_reset"] == 0
    assert results["first_pump_ns"] == pytest.approx(3051.1, rel=1e-9)
    assert results["first_pump_pred_dev_pct"] == pytest.approx(0, abs=1e-6)
    assert results["slew_v_per_us"] == pytest.approx(2.0, rel=1e-3)
    assert results["slew_pred_dev_pct"] == pytest.approx(0, abs=0.1)


def test_figures_pick_the_slew_of_the_bench_detector():
    times, signals = waveform_of(slope=4e6)
    results = bench.figures(small_sizing(), "tt", times, signals, 0.1e-12)
    assert results["slew_pred_v_per_us"] == pytest.approx(4.0)
    with pytest.raises(bench.StartupBenchError, match="no follower slew"):
        bench.figures(small_sizing(), "tt", times, signals, 0.3e-12)


def test_figures_of_a_first_pump_one_period_late():
    times, signals = waveform_of(first=3151.1 * NANO)
    results = bench.figures(small_sizing(), "tt", times, signals, 0.5e-12)
    assert results["first_pump_pred_dev_pct"] == pytest.approx(100 * 100 / 3051.1, rel=1e-6)


def test_a_pump_in_reset_is_no_start():
    times, signals = waveform_of(pumps_in_reset=1)
    assert bench.figures(small_sizing(), "tt", times, signals, 0.5e-12)["starts"] == 0


def test_no_pump_is_no_start_and_no_first_pump_figure():
    def silence(times, signals):
        signals[1][:] = 0.0

    times, signals = waveform_of(broken=silence)
    results = bench.figures(small_sizing(), "tt", times, signals, 0.5e-12)
    assert results["starts"] == 0 and "first_pump_pred_dev_pct" not in results


@pytest.mark.parametrize("fault, message", [("release", "never released"), ("again", "not pulled low again"),
                                            ("step", "VINTREF steps by"), ("clock", "CK never rises")])
def test_figures_refuse_a_broken_run(fault, message):
    def breaking(times, signals):
        if fault == "release":
            signals[2][:] = 0.0
        if fault == "again":
            signals[2][times > 2e-6] = 3.3
        if fault == "step":
            signals[3][:] = 1.1
        if fault == "clock":
            signals[0][:] = 0.0

    times, signals = waveform_of(broken=breaking)
    with pytest.raises(bench.StartupBenchError, match=message):
        bench.figures(small_sizing(), "tt", times, signals, 0.5e-12)


def test_figures_refuse_an_unknown_corner():
    times, signals = waveform_of()
    with pytest.raises(bench.StartupBenchError, match="nokit_corner"):
        bench.figures(small_sizing(), "nokit_corner", times, signals, 0.5e-12)


def test_garbled_waveforms_fail(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time value\n" * 20)
    with pytest.raises(waveforms.WaveformError):
        waveforms.read(path, len(bench.VECTORS), repeats=True)


def test_command_without_the_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 2
    assert "startup: the sign-off environment lacks" in capsys.readouterr().err


# the deck

def test_deck_of_the_default_specification(sized):
    values = bench.context(sized, "tt", includes=["header.spice", "cells.spice"])
    times = values["record"]
    period = 1 / sized["clock_frequency"]
    # released with a rising CK edge, half a period after a falling one
    assert (times["release"] / period) % 1 == pytest.approx(0.5)
    assert (times["reset_again"] / period) % 1 == pytest.approx(0.25)
    assert times["release"] < times["running_end"] < times["reset_again"] < times["step"] < times["stop"]
    assert values["reset"][0].endswith(" 0") and values["reset"][1].endswith(" {vdd}")
    assert values["inputs"][0]["points"][0].endswith(f"{sized['startup']['corners']['tt']['current']:.6g}")
    assert values["vectors"] == list(bench.VECTORS)
    text = transfer.netlist.environment().get_template("channel.sp.j2").render(**values, **transfer.SOLVERS[0])
    assert text.startswith("* startup:") and "wrdata startup.txt" in text and "VREF VINTREF 0 PWL(0 0 100n 1.1 " in text
