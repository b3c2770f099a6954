import math

import numpy as np
import pytest

from aruslope.benches import comparator as bench

PERIOD = 100e-9
VDD = 3.3
LIMIT = 0.08
SIGMA = 0.016


def search_lines(trip, span=bench.SEARCH_SPAN * LIMIT, steps=bench.SEARCH_STEPS):
    """The lines the deck prints for a comparator that trips at trip."""
    lines, low, high = [], -span, span
    for _ in range(steps):
        middle = (low + high) / 2
        level = VDD if middle > trip else 1e-6
        lines.append(f"comparator_trial vdiff={middle:.9g} comp={level:g} supply={VDD:g}")
        low, high = (low, middle) if middle > trip else (middle, high)
    lines.append(f"comparator_offset vdiff={(low + high) / 2:.9g}")
    lines.append("comparator_cpu seconds=9.50")
    return "\n".join(lines)


def waveforms(delays=(1e-9, 1.2e-9), kick=2e-15, current=1.2e-6, cycles=bench.COMPARATOR_CYCLES, skip_cycle=None,
              digital=0.9e-6):
    """CK, COMP and the three meters of a comparator whose decision takes delays[0] high and delays[1] low."""
    times = np.arange(0, (cycles + 0.25) * PERIOD, 0.05e-9)
    phase = np.mod(times, PERIOD)
    clock = np.where((phase >= PERIOD / 2) & (phase < PERIOD), VDD, 0.0)
    comp = np.zeros_like(times)
    kick_meter = np.zeros_like(times)
    level = 0.0
    for cycle in range(cycles):
        rise = cycle * PERIOD + PERIOD / 2
        high = cycle % 2 == 0
        if cycle != skip_cycle:
            delay = delays[0] if high else delays[1]
            level = VDD if high else 0.0
            comp[times >= rise + delay] = level
        kick_meter[times >= rise + 1e-9] += kick
    comp[times < PERIOD / 2 + delays[0]] = 0.0
    return times, clock, comp, kick_meter, current * times, digital * times


def table(times, clock, comp, kick, supply, digital):
    return np.column_stack([times, clock, times, comp, times, kick / bench.METER, times, supply / bench.METER, times,
                            digital / bench.METER])


def section():
    return {
        "threshold": {"limit": LIMIT},
        "offset_sigma": SIGMA,
        "corners": {"tt": {"decision_time": 1.1e-9, "kickback": 2e-15, "supply": 1.0e-6, "supply_digital": 1.0e-6}},
    }


def test_search_replay_gives_the_trip_point():
    runs = bench.parse(search_lines(0.0123))
    offset, resolution = bench.replay(runs["trials"], bench.SEARCH_SPAN * LIMIT)
    assert abs(offset - 0.0123) <= resolution
    assert offset == pytest.approx(runs["offset"], rel=1e-6)


def test_a_trial_off_the_search_is_refused():
    text = search_lines(0.0123).replace("comparator_trial vdiff=0 ", "comparator_trial vdiff=0.001 ", 1)
    with pytest.raises(bench.ComparatorBenchError, match="where the search tries"):
        bench.replay(bench.parse(text)["trials"], bench.SEARCH_SPAN * LIMIT)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("comparator_cpu seconds=9.50", ""), "processor time"),
    (lambda text: text.replace("comp=3.3", "comp=high", 1), "unparsed number"),
    (lambda text: text + "\ncomparator_offset vdiff=0", "twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("comparator_offset")), "no offset"),
    (lambda text: "\n".join(text.splitlines()[1:]), "trials, not"),
    (lambda text: text.replace("supply=3.3", "supply=nan", 1), "not finite"),
])
def test_garbled_log_is_refused(change, words):
    with pytest.raises(bench.ComparatorBenchError, match=words):
        bench.parse(change(search_lines(0.01)))


def test_trip_point_at_the_end_of_the_range_is_refused():
    runs = bench.parse(search_lines(1.0))
    measured = bench.measure(waveforms(), PERIOD, VDD, bench.COMPARATOR_CYCLES, bench.COMPARATOR_SKIPPED)
    with pytest.raises(bench.ComparatorBenchError, match="end of the"):
        bench.figures(runs, measured, section(), "tt", PERIOD)


@pytest.mark.parametrize("delays", [(1.0e-9, 1.3e-9), (1.3e-9, 1.0e-9)])
def test_worst_decision_is_the_slower_direction(delays):
    measured = bench.measure(waveforms(delays), PERIOD, VDD, bench.COMPARATOR_CYCLES, bench.COMPARATOR_SKIPPED)
    assert measured["decision"] == pytest.approx(max(delays), abs=0.06e-9)


def test_kickback_and_supply_are_read_from_the_meters():
    measured = bench.measure(waveforms(kick=2.5e-15, current=1.3e-6, digital=0.7e-6), PERIOD, VDD,
                             bench.COMPARATOR_CYCLES, bench.COMPARATOR_SKIPPED)
    assert measured["kickback"] == pytest.approx(2.5e-15, rel=1e-6)
    assert measured["supply"] == pytest.approx(1.3e-6, rel=1e-6)
    assert measured["supply_digital"] == pytest.approx(0.7e-6, rel=1e-6)


def test_a_decision_that_does_not_come_is_refused():
    with pytest.raises(bench.ComparatorBenchError, match="COMP did not go"):
        bench.measure(waveforms(skip_cycle=3), PERIOD, VDD, bench.COMPARATOR_CYCLES, bench.COMPARATOR_SKIPPED)


@pytest.mark.parametrize("fraction, passes", [(0.99, True), (1.01, False)])
def test_offset_just_inside_and_just_past_its_limit(fraction, passes):
    runs = bench.parse(search_lines(fraction * LIMIT))
    measured = bench.measure(waveforms(), PERIOD, VDD, bench.COMPARATOR_CYCLES, bench.COMPARATOR_SKIPPED)
    values = bench.figures(runs, measured, section(), "tt", PERIOD)
    assert (values["offset_limit_pct"] <= 100) == passes
    assert values["offset_sigma_ratio"] == pytest.approx(fraction * LIMIT / SIGMA, rel=1e-3)


def test_deviations_against_the_prediction():
    runs = bench.parse(search_lines(0.0))
    measured = bench.measure(waveforms((1.32e-9, 1.0e-9), kick=2.41e-15, current=0.79e-6, digital=1.13e-6), PERIOD, VDD,
                             bench.COMPARATOR_CYCLES, bench.COMPARATOR_SKIPPED)
    values = bench.figures(runs, measured, section(), "tt", PERIOD)
    assert measured["decision"] == pytest.approx(1.32e-9, abs=0.06e-9)
    assert values["decision_pred_dev_pct"] == pytest.approx(100 * (measured["decision"] - 1.1e-9) / 1.1e-9, rel=1e-9)
    assert values["kickback_pred_dev_pct"] == pytest.approx(20.5, abs=0.01)
    assert values["idd_pred_dev_pct"] == pytest.approx(21, abs=0.01)
    assert values["idd_comp_dvdd_ua"] == pytest.approx(1.13, rel=1e-6)
    assert values["idd_dvdd_pred_dev_pct"] == pytest.approx(13, abs=0.01)
    assert values["decision_half_period_pct"] == pytest.approx(100 * 1.32e-9 / 50e-9, abs=0.15)
    with pytest.raises(bench.ComparatorBenchError, match="no comparator prediction"):
        bench.figures(runs, measured, section(), "nokit_corner", PERIOD)


def test_missing_or_garbled_waveforms_are_refused(tmp_path):
    with pytest.raises(bench.ComparatorBenchError, match="does not exist"):
        bench.read_waveforms(tmp_path / "comparator.txt")
    path = tmp_path / "comparator.txt"
    path.write_text("0 1 0 2\nnot numbers\n")
    with pytest.raises(bench.ComparatorBenchError, match="garbled"):
        bench.read_waveforms(path)
    data = table(*waveforms())
    np.savetxt(path, data[:, :8])
    with pytest.raises(bench.ComparatorBenchError, match="columns"):
        bench.read_waveforms(path)
    data[5, 4] += 1e-12
    np.savetxt(path, data)
    with pytest.raises(bench.ComparatorBenchError, match="one rising time axis"):
        bench.read_waveforms(path)


def test_report_from_a_folder(tmp_path):
    (tmp_path / "run.log").write_text(search_lines(0.004))
    np.savetxt(tmp_path / "comparator.txt", table(*waveforms()))
    sizing = {"clock_frequency": 1 / PERIOD, "comparator": section()}
    values = bench.report(tmp_path, sizing, "tt", VDD)
    assert values["offset_mv"] == pytest.approx(4, abs=0.02)
    assert math.isfinite(values["cpu_seconds"])
    (tmp_path / "run.log").unlink()
    with pytest.raises(bench.ComparatorBenchError, match="does not exist"):
        bench.report(tmp_path, sizing, "tt", VDD)
