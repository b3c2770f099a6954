import json

import numpy as np
import pytest

from aruslope import waveforms
from aruslope.benches import overload as bench, transfer
from aruslope.sizing import overload

PERIOD = 100e-9
NANO = 1e-9
FEMTO = 1e-15


# the cycle model

def test_pump_cycles_by_hand():
    # 1 uA for ten periods is 100 fC a period against 50 fC packets and a 100 fC threshold. Edge 1 holds exactly
    # the threshold and stays low, edges 2 to 10 pump on every second edge (five pumps). From there 100 nA adds
    # 10 fC a period, so at edge 2m the charge is 950 - 30 m fC and edge 56 still pumps with 110 fC. Edge 58
    # finds 80 fC after the recharge cycle and leaves its cycle free.
    pumps, edge, peak = overload.pump_cycles(0.0, 100 * FEMTO, (50 * FEMTO, 50 * FEMTO), 1e-6, 10 * PERIOD, 100 * NANO,
                                             PERIOD, 1000)
    assert pumps == list(range(2, 57, 2))
    assert edge == 58
    assert peak == pytest.approx(800 * FEMTO)
    assert overload.recovery_time(edge, 1 * NANO, PERIOD, 10 * PERIOD) == pytest.approx(4851 * NANO)


def test_pump_cycles_take_the_packet_of_the_burst_only_inside_it():
    # a larger packet during the burst leaves less charge at its end, so the recovery comes sooner
    same = overload.pump_cycles(0.0, 100 * FEMTO, (50 * FEMTO, 50 * FEMTO), 1e-6, 10 * PERIOD, 100 * NANO, PERIOD, 1000)
    larger = overload.pump_cycles(0.0, 100 * FEMTO, (60 * FEMTO, 50 * FEMTO), 1e-6, 10 * PERIOD, 100 * NANO, PERIOD, 1000)
    assert larger[1] < same[1]


def test_pump_cycles_against_the_charge_balance():
    # far past the first pumps the recovery is the charge above the threshold over full scale less the current
    packet, burst, current, length = 50 * FEMTO, 500 * NANO, 100 * NANO, 200 * PERIOD
    pumps, edge, _ = overload.pump_cycles(0.0, 550 * FEMTO, (packet, packet), burst, length, current, PERIOD, 10000)
    excess = burst * length - packet * sum(1 for pump in pumps if (pump + 0.5) * PERIOD < length) - 550 * FEMTO
    by_hand = excess / (packet / (2 * PERIOD) - current)
    assert overload.recovery_time(edge, 0.0, PERIOD, length) == pytest.approx(by_hand, abs=3 * PERIOD)


def test_pump_cycles_refuse_a_run_too_short():
    with pytest.raises(overload.OverloadError, match="does not recover"):
        overload.pump_cycles(0.0, 100 * FEMTO, (50 * FEMTO, 50 * FEMTO), 1e-6, 10 * PERIOD, 100 * NANO, PERIOD, 30)


def small_sizing(packet=50 * FEMTO):
    corner = {"code": 15, "packet": packet, "packet_in_loop": packet}
    return {
        "clock_frequency": 10e6,
        "packet": {"target": 50 * FEMTO, "references": {"VINTREF": 1.1},
                   "corners": {"tt": {"code": 15, "packet_at_code": packet,
                                      "schematic": {"packet": [0.9 * packet] * 32}}}},
        "comparator": {"threshold": {"VINTTH": 1.2}, "clock_edge": 0.5e-9},
        "integrator": {"corners": {"tt": {"integration_capacitance": 5e-12, "eps": 0.002}}},
        "logic": {"corners": {"tt": {"latency": 1 * NANO}}},
        "startup": {"corners": {"tt": {"reset_pedestal": 1.3e-3}}},
        "transfer": {"corners": {"tt": corner}},
    }


class Spec:
    clock_frequency = 10e6
    current_max = 200 * NANO


def test_predict_of_a_small_sizing():
    section = bench.burst_form({"overload": overload.predict(Spec(), small_sizing())}, 200)
    assert section["burst_current"] == pytest.approx(500 * NANO)
    assert section["burst_length"] == pytest.approx(20e-6)
    assert section["current"] == pytest.approx(100 * NANO)
    layout, schematic = section["corners"]["tt"]["layout"], section["corners"]["tt"]["schematic"]
    # the ramp error raises the packet by eps times the current over the largest current
    assert layout["packets"][0] == pytest.approx(50 * FEMTO * (1 + 0.002 * 2.5))
    assert layout["packets"][1] == pytest.approx(50 * FEMTO * (1 + 0.002 * 0.5))
    # 6.5 fC of reset pedestal leaves 493.5 fC to the 500 fC threshold, 9.87 periods at 500 nA, so edge 10
    # decides high and the first pump comes on the falling edge after it
    assert layout["first_pump"] == pytest.approx(10.5 * PERIOD + NANO)
    # the schematic's smaller packet leaves more charge to return, at a lower full scale
    assert schematic["recovery"] > layout["recovery"]


def test_both_burst_forms_are_predicted_and_no_other():
    sizing = {"overload": overload.predict(Spec(), small_sizing())}
    assert [form["burst_cycles"] for form in sizing["overload"]["bursts"]] == [overload.BURST_CYCLES, overload.FULL_BURST_CYCLES]
    with pytest.raises(bench.OverloadBenchError, match="no burst of 70 periods"):
        bench.burst_form(sizing, 70)


def test_predict_refuses_a_burst_below_full_scale():
    class Small(Spec):
        current_max = 80 * NANO

    with pytest.raises(overload.OverloadError, match="field signal.current_max .* does not pass full scale"):
        overload.predict(Small(), small_sizing(packet=50 * FEMTO))


# figures from pump trains

def falls(count=2000):
    return [index * PERIOD for index in range(count)]


def test_burst_rate_of_a_pump_on_every_second_cycle():
    pumps = [12 * PERIOD + 1e-9 + 2 * index * PERIOD for index in range(100)]
    assert bench.burst_rate(pumps, falls(), 200 * PERIOD) == (1.0, 188)


def test_burst_rate_of_three_pumps_in_four_cycles():
    pumps = sorted(12 * PERIOD + 1e-9 + PERIOD * cycle for block in range(50) for cycle in (4 * block, 4 * block + 1, 4 * block + 3))
    rate, _ = bench.burst_rate(pumps, falls(), 200 * PERIOD)
    assert rate == pytest.approx(1.5)


def test_burst_rate_of_one_pump_missed():
    pumps = [12 * PERIOD + 1e-9 + 2 * index * PERIOD for index in range(100) if index != 40]
    rate, cycles = bench.burst_rate(pumps, falls(), 200 * PERIOD)
    assert rate == pytest.approx((cycles / 2 - 1) / (cycles / 2))


def test_burst_rate_refuses_no_pump_and_too_short_a_burst():
    with pytest.raises(bench.OverloadBenchError, match="no pump"):
        bench.burst_rate([], falls(), 200 * PERIOD)
    with pytest.raises(bench.OverloadBenchError, match="no two whole cycles"):
        bench.burst_rate([199 * PERIOD + 1e-9], falls(), 200 * PERIOD)


def spaced(start, count):
    return [start + 2 * index for index in range(count)]


@pytest.mark.parametrize("gaps", [(3, 5), (5, 3)])
def test_recovery_end_takes_the_first_free_cycle_after_the_burst(gaps):
    # a gap before the burst's end at 100 periods does not count, and of two gaps after it the first does,
    # whichever of the two is longer
    cycles = spaced(0, 21) + spaced(43, 40)
    cycles += spaced(cycles[-1] + gaps[0], 10)
    cycles += spaced(cycles[-1] + gaps[1], 3)
    assert bench.recovery_end([cycle * PERIOD for cycle in cycles], PERIOD, 100 * PERIOD) == pytest.approx(123 * PERIOD)


def test_recovery_end_refuses_a_train_that_never_slows():
    with pytest.raises(bench.OverloadBenchError, match="does not slow down"):
        bench.recovery_end(list(np.arange(0, 100) * 2 * PERIOD), PERIOD, 50 * PERIOD)


# figures from waveforms of an ideal channel

def pulse(times, start, stop, high=3.3):
    return high * np.clip(np.minimum(times - start, stop - times) / 1e-9 + 0.5, 0.0, 1.0)


def waveform_of(sizing, kind="layout", broken=None):
    """CK, PUMP, RSTN, the pump and recharge drives, OUT and IN of an ideal channel that follows the cycle model."""
    section = bench.burst_form(sizing)
    predicted = section["corners"]["tt"][kind]
    release = 1050 * NANO
    times = np.arange(0, release + section["burst_length"] + 1.4 * predicted["recovery"] + 2e-6, 1e-9)
    clock = np.where((times % PERIOD) >= PERIOD / 2, 3.3, 0.0)
    rstn = pulse(times, release, 1.0)
    capacitance = sizing["integrator"]["corners"]["tt"]["integration_capacitance"]
    threshold = capacitance * 0.1
    start_charge = section["corners"]["tt"]["start_charge"]
    pumps, _, _ = overload.pump_cycles(start_charge, threshold, predicted["packets"], section["burst_current"],
                                       section["burst_length"], section["current"], PERIOD, 100000)
    # regular pumps after the recovery too: the model's edges keep going at 100 nA
    charge = start_charge + np.array([overload.input_charge(max(time - release, 0.0), section["burst_current"],
                                                            section["burst_length"], section["current"]) for time in times])
    pump = np.zeros_like(times)
    returned = np.zeros_like(times)
    edges, held, previous = [], 0.0, False
    for edge in range(int((times[-1] - release) / PERIOD) - 2):
        time = release + edge * PERIOD
        level = start_charge + overload.input_charge(edge * PERIOD, section["burst_current"], section["burst_length"],
                                                     section["current"]) - held
        if level > threshold and not previous:
            start = time + PERIOD / 2 + 1 * NANO
            pump += pulse(times, start, start + 0.9 * PERIOD)
            packet = predicted["packets"][0 if edge * PERIOD + PERIOD / 2 < section["burst_length"] else 1]
            returned[times >= start + 10 * NANO] += packet
            held += packet
            edges.append(edge)
            previous = True
        else:
            previous = False
    assert edges[:len(pumps)] == pumps
    out = 1.1 + (charge - returned) / capacitance
    vin = np.full_like(times, 1.1)
    low = 1.0 - pump / 3.3
    signals = [clock, pump, rstn, pump.copy(), 3.3 * low, 3.3 - 3.3 * low, out, vin]
    if broken is not None:
        broken(times, signals, pumps)
    return times, signals


@pytest.fixture(scope="module")
def sized():
    sizing = small_sizing()
    sizing["overload"] = overload.predict(Spec(), sizing)
    return sizing


def test_figures_of_an_ideal_channel(sized):
    times, signals = waveform_of(sized)
    results = bench.figures(sized, "tt", times, signals, 0.5e-12)
    assert results["pumps_per_two_cycles"] == 1 and results["missed_recharges"] == 0
    assert results["recovery_pred_dev_pct"] < 0.1
    assert results["overload_packet_fc"] == pytest.approx(bench.burst_form(sized)["corners"]["tt"]["layout"]["packets"][0] * 1e15,
                                                          rel=5e-3)
    # the counters read full scale, one target packet every second cycle, in the frame of the burst
    assert results["burst_frame_restart_na"] == pytest.approx(250, rel=1e-9)
    # the frames are as long as the burst, not the even count of cycles that the pump rate is read over
    assert results["frame_cycles"] == overload.BURST_CYCLES != results["burst_cycles_counted"]
    assert results["full_scale_na"] == pytest.approx(250)


def test_figures_count_a_pump_held_over_its_recharge_cycle(sized):
    def hold(times, signals, pumps):
        start = 1050 * NANO + (pumps[20] + 0.5) * PERIOD + 1 * NANO
        inside = (times >= start) & (times < start + 1.9 * PERIOD)
        for index in (1, 3):
            signals[index][inside] = 3.3
        signals[4][inside] = 0.0
        signals[5][inside] = 3.3

    times, signals = waveform_of(sized, broken=hold)
    assert bench.figures(sized, "tt", times, signals, 0.5e-12)["missed_recharges"] == 1


def test_figures_refuse_a_pump_before_the_release(sized):
    def early(times, signals, pumps):
        signals[1] += pulse(times, 300 * NANO, 390 * NANO)

    times, signals = waveform_of(sized, broken=early)
    with pytest.raises(bench.OverloadBenchError, match="before the release"):
        bench.figures(sized, "tt", times, signals, 0.5e-12)


@pytest.mark.parametrize("fault, message", [("release", "never released"), ("clock", "CK never rises"),
                                            ("pumps", "no pump follows")])
def test_figures_refuse_a_broken_run(sized, fault, message):
    def breaking(times, signals, pumps):
        if fault == "release":
            signals[2][:] = 0.0
        if fault == "clock":
            signals[0][:] = 0.0
        if fault == "pumps":
            signals[1][:] = 0.0

    times, signals = waveform_of(sized, broken=breaking)
    with pytest.raises(bench.OverloadBenchError, match=message):
        bench.figures(sized, "tt", times, signals, 0.5e-12)


def test_figures_refuse_an_unknown_corner(sized):
    times, signals = waveform_of(sized)
    with pytest.raises(bench.OverloadBenchError, match="nokit_corner"):
        bench.figures(sized, "nokit_corner", times, signals, 0.5e-12)


def test_garbled_waveforms_fail(tmp_path):
    path = tmp_path / "overload.txt"
    path.write_text("1 2 3\n" * 20)
    with pytest.raises(waveforms.WaveformError):
        waveforms.read(path, len(bench.VECTORS), repeats=True)


def test_command_without_the_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 2
    assert "overload: the sign-off environment lacks" in capsys.readouterr().err


# the deck

@pytest.fixture(scope="module")
def built(root):
    path = root / "build/sizing.json"
    if not path.is_file():
        pytest.fail(f"{path} does not exist; run make first")
    return json.loads(path.read_text())


def test_deck_of_the_default_specification(built):
    values = bench.context(built, "tt", includes=["header.spice", "cells.spice"])
    times = values["record"]
    period = 1 / built["clock_frequency"]
    assert (times["release"] / period) % 1 == pytest.approx(0.5)
    assert times["burst_end"] - times["release"] == pytest.approx(overload.BURST_CYCLES * period)
    predicted = bench.burst_form(built)["corners"]["tt"]["layout"]["recovery"]
    assert times["stop"] - times["burst_end"] > (1 + bench.RECOVERY_MARGIN) * predicted
    assert values["inputs"][0]["points"][1].endswith(" 5e-07") and values["inputs"][0]["points"][3].endswith(" 1e-07")
    text = transfer.netlist.environment().get_template("channel.sp.j2").render(**values, **transfer.SOLVERS[0])
    assert text.startswith("* overload:") and "v(xdut.rech_enb)" in text and "wrdata overload.txt" in text


@pytest.mark.parametrize("late", [False, True])
def test_decided_peak_reads_out_before_the_edges_in_either_order(late):
    # OUT ramps to its highest level at edge 5 (or edge 15) and carries larger kicks between the edges
    times = np.arange(0, 2.2e-6, 0.1e-9)
    rises = [PERIOD / 2 + index * PERIOD for index in range(22)]
    top = rises[15 if late else 5]
    out = 1.2 + 0.01 * np.clip(1 - np.abs(times - top) / (5 * PERIOD), 0, 1)
    for edge in rises:
        out += 0.05 * ((times > edge + 10e-9) & (times < edge + 20e-9))
    assert bench.decided_peak(times, out, rises, 0.0, 2.2e-6) == pytest.approx(1.21, abs=1e-5)
    with pytest.raises(bench.OverloadBenchError, match="no rising CK edge"):
        bench.decided_peak(times, out, rises, 0.0, 40e-9)


@pytest.mark.parametrize("text, cycles", [("50", 50), ("200.0", 200)])
def test_burst_parameter(text, cycles):
    assert bench.burst_cycles(text) == cycles


@pytest.mark.parametrize("text", ["200.5", "0", "twenty", ""])
def test_burst_parameter_refuses_garble(text):
    with pytest.raises(bench.OverloadBenchError, match="burst parameter"):
        bench.burst_cycles(text)
