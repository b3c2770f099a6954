import numpy as np
import pytest

from aruslope.benches import logic as bench

PERIOD = 100e-9
VDD = 3.3
STEP = 0.02e-9
STEADY = (4, 6, 8, 10)
SINGLE = (17,)


def windows():
    return {name: (start * PERIOD, stop * PERIOD) for name, start, stop in bench.LOGIC_WINDOWS}


def log_text(cpu="11.20"):
    lines = [f"logic_window name={name} start={start * 100:g}n stop={stop * 100:g}n" for name, start, stop in bench.LOGIC_WINDOWS]
    return "\n".join(lines + [f"logic_cpu seconds={cpu}"])


def signals(pumps=STEADY + SINGLE, latency=0.7e-9, to_recharge=3.0e-9, to_pump=3.2e-9, inverter=0.2e-9, latencies=None,
            overlap_at=None):
    """Waveforms of a logic whose pump cycles start at the falling CK edges that end the cycles in pumps.

    to_recharge runs from PUMP_EN falling to RECH_ENB falling, to_pump from RECH_EN falling to PUMP_EN
    rising; RECH_EN follows RECH_ENB by one inverter. A pump listed right after another is a separate pulse.
    """
    times = np.arange(0, bench.LOGIC_CYCLES * PERIOD, STEP)
    phase = np.mod(times, PERIOD)
    clock = np.where(phase >= PERIOD / 2, VDD, 0.0)
    pump = np.zeros_like(times)
    pump_enable = np.zeros_like(times)
    recharge_bar = np.zeros_like(times)
    recharge = np.full_like(times, VDD)
    for index, cycle in enumerate(pumps):
        delay = latencies[index] if latencies else latency
        start, stop = cycle * PERIOD + delay, (cycle + 1) * PERIOD + delay - (1e-9 if cycle + 1 in pumps else 0)
        pump[(times >= start) & (times < stop)] = VDD
        open_bar, open_recharge = start + inverter, start + 2 * inverter
        close_pump = stop + 2 * inverter
        enable = open_recharge + (to_pump if cycle != overlap_at else -1e-9)
        pump_enable[(times >= enable) & (times < close_pump)] = VDD
        close_bar = close_pump + to_recharge
        recharge_bar[(times >= open_bar) & (times < close_bar)] = VDD
        recharge[(times >= open_recharge) & (times < close_bar + inverter)] = 0.0
    reset = np.zeros_like(times)
    for name in ("reset", "reset_again"):
        start, stop = windows()[name]
        reset[(times >= start - 0.25 * PERIOD) & (times < stop)] = VDD
    return times, {"CK": clock, "PUMP": pump, "PUMP_EN": pump_enable, "RECH_EN": recharge, "RECH_ENB": recharge_bar,
                   "RST": reset}


def section():
    return {"period": PERIOD, "corners": {"tt": {"latency": 0.7e-9, "nonoverlap_least": 3.0e-9}}}


def figures(**options):
    times, waves = signals(**options)
    runs = bench.parse(log_text())
    return bench.figures(runs, bench.measure(times, waves, runs["windows"], VDD), section(), "tt")


def test_regular_pattern():
    values = figures()
    assert values["pumps_per_two_cycles"] == 1
    assert values["missed_recharges"] == 0
    assert values["single_pumps"] == 1
    assert values["reset_pumps"] == 0
    assert values["reset_faults"] == 0
    assert values["nonoverlap_ns"] == pytest.approx(3.0, abs=0.05)
    assert values["latency_ns"] == pytest.approx(0.7, abs=0.03)


def test_one_pump_more_and_one_less_in_the_steady_window():
    assert figures(pumps=(4, 6, 8, 10, 11) + SINGLE)["pumps_per_two_cycles"] == pytest.approx(1.25)
    assert figures(pumps=(4, 6, 8) + SINGLE)["pumps_per_two_cycles"] == pytest.approx(0.75)


def test_one_missed_recharge():
    values = figures(pumps=(4, 6, 7, 9) + SINGLE)
    assert values["missed_recharges"] == 1
    assert values["pumps_per_two_cycles"] == 1


def test_two_single_pumps_and_a_pump_in_reset():
    assert figures(pumps=STEADY + (17, 19))["single_pumps"] == 2
    values = figures(pumps=(2,) + STEADY + SINGLE)
    assert values["reset_pumps"] == 1
    assert values["reset_faults"] >= 1


@pytest.mark.parametrize("to_recharge, to_pump", [(1.9e-9, 2.1e-9), (2.1e-9, 1.9e-9)])
def test_least_nonoverlap_in_both_orders(to_recharge, to_pump):
    values = figures(to_recharge=to_recharge, to_pump=to_pump)
    assert values["nonoverlap_ns"] == pytest.approx(1.9, abs=0.05)


def test_overlap_is_negative():
    assert figures(overlap_at=8)["nonoverlap_ns"] < 0


@pytest.mark.parametrize("latencies", [(0.7e-9, 0.9e-9, 0.7e-9, 0.7e-9, 0.7e-9), (0.9e-9, 0.7e-9, 0.7e-9, 0.7e-9, 0.7e-9)])
def test_worst_latency_in_both_orders(latencies):
    values = figures(latencies=latencies)
    assert values["latency_ns"] == pytest.approx(0.9, abs=0.03)
    assert values["latency_pred_dev_pct"] == pytest.approx(100 * (values["latency_ns"] - 0.7) / 0.7, rel=1e-9)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("logic_cpu seconds=11.20", ""), "processor time"),
    (lambda text: text.replace("name=single ", "name=singel "), "unparsed line"),
    (lambda text: text.replace("start=1400n", "start=14x00n"), "unparsed time"),
    (lambda text: "\n".join(line for line in text.splitlines() if "name=steady" not in line), "no window steady"),
    (lambda text: text + "\n" + text.splitlines()[0], "twice"),
    (lambda text: text.replace("start=400n stop=1200n", "start=1200n stop=400n"), "forward"),
])
def test_garbled_log_is_refused(change, words):
    with pytest.raises(bench.LogicBenchError, match=words):
        bench.parse(change(log_text()))


def test_missing_or_garbled_waveforms_are_refused(tmp_path):
    path = tmp_path / "logic.txt"
    with pytest.raises(bench.LogicBenchError, match="does not exist"):
        bench.read_waveforms(path)
    path.write_text("0 0 0\nx y z\n")
    with pytest.raises(bench.LogicBenchError, match="garbled"):
        bench.read_waveforms(path)
    times, waves = signals()
    data = np.column_stack([column for name in bench.SIGNALS for column in (times, waves[name])])
    np.savetxt(path, data[::50, :10])
    with pytest.raises(bench.LogicBenchError, match="columns"):
        bench.read_waveforms(path)


def test_report_from_a_folder(tmp_path):
    times, waves = signals()
    data = np.column_stack([column for name in bench.SIGNALS for column in (times, waves[name])])
    np.savetxt(tmp_path / "logic.txt", data)
    (tmp_path / "run.log").write_text(log_text())
    sizing = {"clock_frequency": 1 / PERIOD, "logic": {"corners": section()["corners"]}}
    values, edge = bench.report(tmp_path, sizing, "tt", VDD)
    assert values["pumps_per_two_cycles"] == 1 and "RECH_EN" in edge
    with pytest.raises(bench.LogicBenchError, match="no logic prediction"):
        bench.report(tmp_path, sizing, "nokit_corner", VDD)
