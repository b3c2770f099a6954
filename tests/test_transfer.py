import math

import numpy as np
import pytest

from aruslope import spec, waveforms
from aruslope.benches import transfer
from aruslope.sizing import transfer as prediction

TARGET = 50e-15
FREQUENCY = 10e6
NANO = 1e-9


def default_spec():
    return spec.load("specs/cix_channel.toml")


def small_sizing(currents=(10 * NANO, 20 * NANO), reference=10 * NANO, packet=TARGET):
    corner = {"code": 15, "packet": packet, "packet_in_loop": packet, "integration_capacitance": 5e-12,
              "analog_current": 9.24e-6}
    return {
        "clock_frequency": FREQUENCY,
        "bias_current": 1e-6,
        "packet": {"target": TARGET, "trim_bits": 5,
                   "references": {"VINTREF": 1.1, "VPUMPHI": 2.1, "VPUMPLO": 1.1, "VTRIMHI": 1.263}},
        "integrator": {"corners": {"tt": {"slew_rate": 2.7e6}}},
        "comparator": {"threshold": {"VINTTH": 1.2, "margin": 0.1}, "clock_edge": 0.5e-9},
        "logic": {"external_loads": {"PUMP": 32e-15}},
        "transfer": {"currents": list(currents), "reference_current": reference, "current_max": max(currents),
                     "frames": [100e-6], "leakage": prediction.LEAKAGE, "corners": {"tt": corner}},
    }


# staircase and segments

def test_staircase_of_the_default_specification():
    assert [round(value / NANO, 6) for value in prediction.staircase(default_spec())] == [4.7, 10, 20, 50, 100, 200]


def test_staircase_of_another_specification():
    other = default_spec()
    other = spec.Spec(**{**other.__dict__, "current_min": 2 * NANO, "reference_current": 3 * NANO, "current_max": 80 * NANO})
    assert [round(value / NANO, 6) for value in prediction.staircase(other)] == [2, 3, 5, 10, 20, 50, 80]


def test_segments_hold_their_pumps_at_the_largest_packet():
    sizing = small_sizing()
    sizing["transfer"]["corners"]["ss_hot"] = {**sizing["transfer"]["corners"]["tt"], "packet_in_loop": 1.1 * TARGET}
    found = transfer.segments(sizing)
    assert [segment["name"] for segment in found] == ["lead", "zero", "leakage", "10nA", "20nA"]
    for before, after in zip(found, found[1:]):
        assert after["start"] == before["stop"]
    for segment in found[3:]:
        least = segment["settle"] + segment["pumps"] * 1.1 * TARGET / segment["current"]
        assert segment["stop"] - segment["start"] >= least
    assert found[-1]["pumps"] == transfer.PUMPS_HIGH and found[-2]["pumps"] == transfer.PUMPS_HIGH


def test_segments_refuse_a_current_beyond_full_scale():
    sizing = small_sizing(currents=(10 * NANO, 260 * NANO))
    with pytest.raises(transfer.TransferError, match="beyond full scale"):
        transfer.segments(sizing)


def test_source_steps_hold_each_segment():
    found = [{"start": 0.0, "stop": 1e-6, "current": 0.0}, {"start": 1e-6, "stop": 2e-6, "current": 5e-9},
             {"start": 2e-6, "stop": 3e-6, "current": 5e-9}]
    assert transfer.steps(found, "current") == ["1000n 0", "1001n 5e-09", "3000n 5e-09", "3001n 0"]


def test_context_refuses_an_unknown_corner():
    with pytest.raises(transfer.TransferError, match="no trim code at corner nokit_corner"):
        transfer.context(small_sizing(), "nokit_corner")


def test_trim_code_of_the_corner_reaches_the_pins():
    values = transfer.context(small_sizing(), "tt")
    assert values["trim"] == [("TRIM0", "{vdd}"), ("TRIM1", "{vdd}"), ("TRIM2", "{vdd}"), ("TRIM3", "{vdd}"), ("TRIM4", "0")]


# charge balance and drift

def test_packet_from_balance_by_hand():
    # 10 nA for 15 us is 150 fC over three packets; 5 fC more on C_int leaves 145 fC to the packets
    times = [0.0, 5e-6, 10e-6, 15e-6]
    assert transfer.packet_from_balance(10 * NANO, times, [0.0, 1e-15, 2e-15, 0.0]) == pytest.approx(50e-15)
    assert transfer.packet_from_balance(10 * NANO, times, [0.0, 0.0, 0.0, 5e-15]) == pytest.approx(145e-15 / 3)


def test_packet_from_balance_needs_two_pumps():
    with pytest.raises(transfer.TransferError, match="at least two pumps"):
        transfer.packet_from_balance(10 * NANO, [1e-6], [0.0])


def test_drift_current_by_hand():
    times = np.arange(40) * 100e-9
    assert transfer.drift_current(times, 0.15 * NANO * times + 3e-15) == pytest.approx(0.15 * NANO)
    with pytest.raises(transfer.TransferError, match="three clock edges"):
        transfer.drift_current(times[:2], times[:2])


def test_decision_edges_take_the_last_rise_before_each_pump():
    rises = [50e-9, 150e-9, 250e-9]
    assert transfer.decision_edges(rises, [101e-9, 201e-9, 301e-9]) == [50e-9, 150e-9, 250e-9]
    with pytest.raises(transfer.TransferError, match="before the first CK rising edge"):
        transfer.decision_edges(rises, [20e-9])


# conversion error and INL

def ideal(inputs, factor=None):
    packets = {current: TARGET for current in inputs}
    for current, scale in (factor or {}).items():
        packets[current] = TARGET * scale
    return packets


INPUTS = [4.7 * NANO, 10 * NANO, 20 * NANO, 50 * NANO, 100 * NANO, 200 * NANO]


def error(packets, offset=0.0, leakage=0.0):
    return transfer.conversion_error(INPUTS, packets, 4.7 * NANO, TARGET, FREQUENCY, [100e-6, 320e-6], offset, leakage)


def test_conversion_error_of_an_ideal_channel_is_the_stamp_quantization():
    # two clock periods over a 4.7 nA frame of about 85 us, at each end of the reference and the reading
    assert error(ideal(INPUTS)) < 0.6


@pytest.mark.parametrize("bent", [10 * NANO, 200 * NANO])
def test_conversion_error_just_past_the_limit_at_either_end(bent):
    assert error(ideal(INPUTS, {bent: 1 / 1.02})) > 1
    assert error(ideal(INPUTS, {bent: 1 / 1.002})) < 1


def test_unmeasured_leakage_converts_low():
    # The worked case of the second review: the zero segment seeing no drift while 0.15 nA leaves IN
    assert error(ideal(INPUTS), offset=0.0, leakage=0.15 * NANO) > 2.5
    assert error(ideal(INPUTS), offset=0.15 * NANO, leakage=0.15 * NANO) < 0.6


def test_negative_offset_reads_as_no_pump():
    assert error(ideal(INPUTS), offset=-0.05 * NANO) == error(ideal(INPUTS), offset=0.0)


def test_nonlinearity_by_hand():
    # readings x + (0, d, 0) at x = 1, 2, 3: the best line is x + d/3, so the INL is 2d/3 of 3
    currents = [1 * NANO, 2 * NANO, 3 * NANO]
    d = 0.03 * NANO
    readings = [1 * NANO, 2 * NANO + d, 3 * NANO]
    packets = {current: TARGET * current / reading for current, reading in zip(currents, readings)}
    assert transfer.nonlinearity(currents, packets, TARGET, 3 * NANO) == pytest.approx(100 * (2 * d / 3) / (3 * NANO))


def test_nonlinearity_finds_the_worst_point_in_either_order():
    # the same reading error at x = 2 and, mirrored, at x = 3 of 1 to 4
    currents = [1 * NANO, 2 * NANO, 3 * NANO, 4 * NANO]
    first = {current: TARGET for current in currents}
    last = dict(first)
    first[currents[1]] = TARGET * currents[1] / (currents[1] + 0.02 * NANO)
    last[currents[2]] = TARGET * currents[2] / (currents[2] + 0.02 * NANO)
    assert transfer.nonlinearity(currents, first, TARGET, 4 * NANO) == pytest.approx(
        transfer.nonlinearity(currents, last, TARGET, 4 * NANO), rel=0.01)


# figures from waveforms

def waveform_of(sizing, packet=TARGET, broken=None):
    """CK, PUMP, OUT, IN and both charge meters of an ideal channel on a 1 ns grid."""
    found = transfer.segments(sizing)
    period = 1 / FREQUENCY
    times = np.arange(0, found[-1]["stop"], 1e-9)
    clock = np.where((times % period) >= period / 2, 3.3, 0.0)
    current = np.zeros_like(times)
    for segment in found:
        inside = (times >= segment["start"]) & (times < segment["stop"])
        current[inside] = segment["current"] + segment["leakage"]
    charge = np.cumsum(current) * 1e-9
    pump = np.zeros_like(times)
    capacitance = sizing["transfer"]["corners"]["tt"]["integration_capacitance"]
    returned = 0.0
    state = np.zeros_like(times)
    last = -10
    for cycle in range(int(found[-1]["stop"] / period)):
        edge = cycle * period + period / 2
        index = int(round(edge * 1e9))
        if index >= len(times):
            break
        if (charge[index] - returned) / capacitance > 0.1 and cycle - last >= 2 and times[index] > found[1]["start"] - 1e-6:
            last = cycle
            start = index + 50
            pump[start + 1:start + 100] = 3.3
            returned += packet
            state[start + 50:] -= packet
    out = 1.1 + (charge + state) / capacitance
    vin = np.full_like(times, 1.1)
    avdd = np.full_like(times, -8e-6)
    dvdd = np.full_like(times, -1e-6)
    # the bias source's own current into the channel, and VINTREF, VINTTH, VPUMPHI, VPUMPLO and VTRIMHI as ngspice
    # counts them, into the source's positive terminal: VPUMPLO sinks what VPUMPHI and VTRIMHI source
    bias = np.full_like(times, 1e-6)
    references = [np.full_like(times, value) for value in (0.0, 0.0, -0.18e-6, 0.24e-6, -0.06e-6)]
    signals = [clock, pump, out, vin, avdd, dvdd, bias, *references]
    if broken is not None:
        broken(found, times, signals)
    return found, times, signals


def test_figures_of_an_ideal_channel():
    sizing = small_sizing()
    found, times, signals = waveform_of(sizing)
    results = transfer.figures(sizing, "tt", found, times, signals, 0.0)
    assert results["qeff_10na_fc"] == pytest.approx(50, rel=1e-3)
    assert results["qeff_20na_fc"] == pytest.approx(50, rel=1e-3)
    assert results["idd_analog_ua"] == pytest.approx(8, rel=1e-6)
    assert results["idd_digital_ua"] == pytest.approx(1, rel=1e-6)
    assert results["idd_bias_ua"] == pytest.approx(1, rel=1e-6)
    assert results["idd_vpumphi_ua"] == pytest.approx(0.18, rel=1e-6)
    assert results["idd_vpumplo_ua"] == pytest.approx(-0.24, rel=1e-6)
    assert results["idd_total_ua"] == pytest.approx(9.24, rel=1e-6)
    assert results["idd_pred_dev_pct"] == pytest.approx(0, abs=1e-6)
    assert abs(results["leakage_na"] - 0.15) < 0.01 and abs(results["offset_na"]) < 0.01
    assert results["inl_pct_fs"] < 0.1
    assert results["conv_err_pct"] < 1 and results["conv_err_leak_pct"] < 1


@pytest.mark.parametrize("pumphi, pumplo", [(-0.2e-6, 0.1e-6), (0.1e-6, -0.2e-6)])
def test_total_counts_only_the_references_that_source_current_in_either_order(pumphi, pumplo):
    times = np.linspace(0, 1e-6, 11)
    references = [np.full_like(times, value) for value in (0.0, 0.0, pumphi, pumplo, 0.0)]
    found = transfer.supply_currents(times, np.full_like(times, -8e-6), np.zeros_like(times), np.full_like(times, 1e-6),
                                     references, 0.0, 1e-6)
    assert found["idd_total_ua"] == pytest.approx(9.2, rel=1e-9)


def test_supply_currents_refuse_a_missing_reference():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(transfer.TransferError, match="4 reference currents, not 5"):
        transfer.supply_currents(times, times, times, times, [times] * 4, 0.0, 1e-6)


def test_figures_of_a_packet_two_percent_large():
    sizing = small_sizing()
    found, times, signals = waveform_of(sizing, packet=1.02 * TARGET)
    results = transfer.figures(sizing, "tt", found, times, signals, 0.0)
    assert results["qeff_pred_dev_pct"] == pytest.approx(2, rel=2e-2)


def test_figures_refuse_a_segment_short_of_pumps():
    def silence(found, times, signals):
        signals[1][times > found[-1]["start"]] = 0.0

    sizing = small_sizing()
    with pytest.raises(transfer.TransferError, match="settled pumps"):
        transfer.figures(sizing, "tt", *waveform_of(sizing, broken=silence), 0.0)


def test_figures_refuse_a_pump_in_a_zero_segment():
    def pulse(found, times, signals):
        start = found[1]["start"] + found[1]["settle"] + 1e-6
        signals[1][(times > start) & (times < start + 50e-9)] = 3.3

    sizing = small_sizing()
    with pytest.raises(transfer.TransferError, match="zero segment holds a pump"):
        transfer.figures(sizing, "tt", *waveform_of(sizing, broken=pulse), 0.0)


def test_figures_refuse_a_dead_clock():
    def stop(found, times, signals):
        signals[0][:] = 0.0

    sizing = small_sizing()
    with pytest.raises(transfer.TransferError, match="CK never rises"):
        transfer.figures(sizing, "tt", *waveform_of(sizing, broken=stop), 0.0)


# the command

def test_command_without_the_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert transfer.main([]) == 2
    assert "lacks" in capsys.readouterr().err


@pytest.mark.parametrize("text, value", [("0.5p", 0.5e-12), ("1e-12", 1e-12), ("100f", 1e-13)])
def test_spice_number(text, value):
    assert transfer.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_garble():
    with pytest.raises(transfer.TransferError, match="not a SPICE number"):
        transfer.spice_number("half a picofarad")


# the deck's waveforms

def write_waveforms(path, rows):
    path.write_text("".join(" ".join(f"{time:.8e} {value:.8e}" for value in values) + "\n" for time, values in rows))


def test_read_keeps_the_last_sample_of_a_repeated_time(tmp_path):
    rows = [(index * 1e-9, [float(index)] * 6) for index in range(12)]
    rows.insert(5, (4e-9, [99.0] * 6))
    write_waveforms(tmp_path / "transfer.txt", rows)
    times, signals = waveforms.read(tmp_path / "transfer.txt", 6, repeats=True)
    assert len(times) == 12 and signals[0][4] == 99.0 and np.all(np.diff(times) > 0)


@pytest.mark.parametrize("broken", ["backwards", "columns", "text", "missing", "nan"])
def test_read_refuses_broken_waveforms(tmp_path, broken):
    path = tmp_path / "transfer.txt"
    rows = [(index * 1e-9, [1.0] * 6) for index in range(12)]
    if broken == "backwards":
        rows[6] = (2e-9, [1.0] * 6)
    if broken == "nan":
        rows[3] = (3e-9, [math.nan] * 6)
    if broken != "missing":
        write_waveforms(path, rows)
    if broken == "columns":
        path.write_text("\n".join("1 2 3 4" for _ in range(12)))
    if broken == "text":
        path.write_text("time value\n" * 12)
    with pytest.raises(waveforms.WaveformError):
        waveforms.read(path, 6, repeats=True)


def test_mean_current_by_hand():
    # a source that takes -2 uA for the first half and -6 uA for the second delivers 4 uA on average
    times = np.array([0.0, 1e-6, 1e-6 + 1e-12, 2e-6])
    current = np.array([-2e-6, -2e-6, -6e-6, -6e-6])
    assert transfer.mean_current(times, current, 0.0, 2e-6) == pytest.approx(4e-6, rel=1e-5)
    assert transfer.mean_current(times, current, 0.5e-6, 1e-6) == pytest.approx(2e-6)
    with pytest.raises(transfer.TransferError, match="later end"):
        transfer.mean_current(times, current, 1e-6, 1e-6)


def test_netlist_kind():
    schematic = ".subckt aru_channel IN PUMP\nXCINT SUM OUT cap_cmim w=60u l=60u\n.ends\n"
    assert transfer.netlist_kind(schematic) == "schematic"
    assert transfer.netlist_kind(schematic.replace(".ends", "C1 IN VSS 1.2f\n.ends")) == "layout"
    with pytest.raises(transfer.TransferError, match="no aru_channel"):
        transfer.netlist_kind(".subckt aru_pump IN\n.ends\n")


def test_marks_sit_around_both_edges_and_rise():
    times = [float(text[:-1]) for text in transfer.marks(2e-7, 1e-7)]
    assert np.all(np.diff(times) > 0)
    assert 49.0 in times and 54.0 in times and 101.0 in times and 108.0 in times and times[-1] < 200


def test_transfer_marks_sit_around_rising_edges_alone():
    times = [float(text[:-1]) for text in transfer.marks(2e-7, 1e-7, transfer.TRANSFER_FALLING_MARKS)]
    rising = [49, 49.5, 50.1, 50.2, 50.35, 50.75, 51, 51.5, 52, 53, 54]
    assert times == pytest.approx(rising + [time + 100 for time in rising])


# the command

def test_command_fails_once_every_solver_collapsed(monkeypatch, tmp_path, capsys):
    netlist_file = tmp_path / "cells.spice"
    netlist_file.write_text(".subckt aru_channel IN\n.ends\n")
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", str(netlist_file)), ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(name, value)
    calls = []

    def collapse(command, cwd, stdout, stderr, env):
        calls.append(env["OMP_NUM_THREADS"])
        stdout.write("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n")
        return type("Done", (), {"returncode": 1})()

    monkeypatch.setattr(transfer.subprocess, "run", collapse)
    assert transfer.main([]) == 1
    assert calls == ["1"] * len(transfer.SOLVERS)
    assert "time step collapsed" in capsys.readouterr().err
