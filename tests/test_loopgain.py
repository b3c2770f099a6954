import numpy as np
import pytest

from aruslope.benches import loopgain

FREQUENCIES = np.logspace(3, 9, 241)


def two_poles(dc, first, second):
    s = 1j * FREQUENCIES
    return dc / ((1 + s / first) * (1 + s / second))


def write_loop(folder, state, gain):
    rows = np.column_stack([FREQUENCIES, gain.real, gain.imag])
    np.savetxt(folder / f"loop_{state}.txt", rows)


def write_run(folder, gains, log=None):
    for state, gain in gains.items():
        write_loop(folder, state, gain)
    if log is None:
        log = "".join(f"loopgain_supply state={state} current=5.7e-06\n" for state in loopgain.STATES) + "loopgain_cpu seconds=2.5\n"
    (folder / "run.log").write_text(log)


def sizing_for(predictions, detector=0.5e-12, supply=5.6e-6):
    loop = [{"detector": detector, "state": state, "crossover": crossover, "phase_margin": margin}
            for state, (crossover, margin) in predictions.items()]
    return {"integrator": {"corners": {"tt": {"supply": supply, "loop": loop}}}}


# second poles that give a margin of about 80, 70 and 60 degrees at a crossover near 10 MHz
GENTLE, MIDDLE, STEEP = two_poles(1e4, 1e3, 6e7), two_poles(1e4, 1e3, 2.8e7), two_poles(1e4, 1e3, 1.7e7)


def measured(gain):
    from aruslope.sizing import loop
    return loop.margins(FREQUENCIES, gain)


@pytest.mark.parametrize("recharge, pump, worst", [(GENTLE, MIDDLE, "pump"), (MIDDLE, GENTLE, "recharge")])
def test_worst_integrating_state_in_both_orders(tmp_path, recharge, pump, worst):
    gains = {"recharge": recharge, "pump": pump, "reset": STEEP}
    write_run(tmp_path, gains)
    predictions = {state: measured(gain) for state, gain in gains.items()}
    values = loopgain.report(tmp_path, sizing_for(predictions), "tt", 0.5e-12)
    assert values["pm_deg"] == pytest.approx(predictions[worst][1], abs=1e-9)
    assert values["ugf_hz"] == pytest.approx(predictions[worst][0], rel=1e-9)
    assert values["pm_reset_deg"] == pytest.approx(predictions["reset"][1], abs=1e-9)
    assert values["pm_reset_deg"] < values["pm_deg"]
    assert values["pm_pred_dev_pct"] == pytest.approx(0, abs=1e-9)
    assert values["idd_ota_ua"] == pytest.approx(5.7)
    assert values["idd_pred_dev_pct"] == pytest.approx(100 * 0.1 / 5.6)


def test_equal_margins_name_the_pump_state(tmp_path):
    write_run(tmp_path, {"recharge": MIDDLE, "pump": MIDDLE, "reset": MIDDLE})
    predictions = {state: measured(MIDDLE) for state in loopgain.STATES}
    values = loopgain.figures({state: measured(MIDDLE) for state in loopgain.STATES}, {
        state: {"crossover": value[0], "phase_margin": value[1]} for state, value in predictions.items()})
    assert values["pm_worst_state"] == "pump"


# the largest deviation over the states, just past 20 % in crossover and in margin
@pytest.mark.parametrize("key, index", [("ugf_pred_dev_pct", 0), ("pm_pred_dev_pct", 1)])
def test_deviation_just_past_twenty_percent(tmp_path, key, index):
    gains = {"recharge": GENTLE, "pump": MIDDLE, "reset": STEEP}
    write_run(tmp_path, gains)
    predictions = {state: list(measured(gain)) for state, gain in gains.items()}
    predictions["reset"][index] /= 1.2001
    predictions["pump"][index] /= 1.1
    values = loopgain.report(tmp_path, sizing_for(predictions), "tt", 0.5e-12)
    assert values[key] == pytest.approx(20.01, abs=1e-3)


# loops that the bench cannot judge, and garbled or missing output, must be refused
def test_no_crossover_is_refused(tmp_path):
    write_run(tmp_path, {"recharge": GENTLE, "pump": two_poles(1e9, 1e3, 1e12), "reset": GENTLE})
    with pytest.raises(loopgain.LoopgainError, match="pump state: the loop gain never falls through 1"):
        loopgain.report(tmp_path, sizing_for({state: (1e7, 80) for state in loopgain.STATES}), "tt", 0.5e-12)


def test_two_crossovers_are_refused(tmp_path):
    bump = MIDDLE * (1 + 40 * np.exp(-((np.log10(FREQUENCIES) - 7.7) ** 2) / 0.01))
    write_run(tmp_path, {"recharge": GENTLE, "pump": MIDDLE, "reset": bump})
    with pytest.raises(loopgain.LoopgainError, match="reset state: the loop gain crosses 1 3 times"):
        loopgain.report(tmp_path, sizing_for({state: (1e7, 80) for state in loopgain.STATES}), "tt", 0.5e-12)


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "loop_pump.txt").unlink(), "loop_pump.txt does not exist"),
    (lambda folder: (folder / "loop_reset.txt").write_text("1e3 0.5 nan-ish\n"), "garbled"),
    (lambda folder: (folder / "loop_reset.txt").write_text("1e3 0.5\n1e4 0.2\n"), "not frequency, real and imaginary"),
    (lambda folder: (folder / "run.log").unlink(), "run.log does not exist"),
    (lambda folder: (folder / "run.log").write_text("loopgain_supply state=pump current=5e-6\nloopgain_cpu seconds=1\n"),
     "no supply current was printed for recharge, reset"),
    (lambda folder: (folder / "run.log").write_text(
        "".join(f"loopgain_supply state={state} current=5e-6\n" for state in loopgain.STATES)), "no processor time"),
    (lambda folder: (folder / "run.log").write_text("loopgain_supply state=pump current=lots\n"), "unparsed line"),
    (lambda folder: (folder / "run.log").write_text("loopgain_cpu seconds=unknown\n"), "unparsed line"),
])
def test_garbled_or_missing_output_is_refused(tmp_path, damage, words):
    write_run(tmp_path, {"recharge": GENTLE, "pump": MIDDLE, "reset": STEEP})
    damage(tmp_path)
    with pytest.raises(loopgain.LoopgainError, match=words):
        loopgain.report(tmp_path, sizing_for({state: (1e7, 80) for state in loopgain.STATES}), "tt", 0.5e-12)


def test_prediction_must_exist():
    sizing = sizing_for({state: (1e7, 80) for state in loopgain.STATES})
    with pytest.raises(loopgain.LoopgainError, match="no integrator prediction for corner 'nokit'"):
        loopgain.prediction_for(sizing, "nokit", 0.5e-12)
    with pytest.raises(loopgain.LoopgainError, match="predicts no recharge, pump, reset state at 1e-13 F"):
        loopgain.prediction_for(sizing, "tt", 0.1e-12)


@pytest.mark.parametrize("text, value", [("0.5p", 0.5e-12), ("1e-13", 1e-13), (" 100f ", 1e-13), ("2.5u", 2.5e-6)])
def test_spice_numbers(text, value):
    assert loopgain.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "half a pico", "0.5pp", "nan"])
def test_garbled_spice_number_is_refused(text):
    with pytest.raises(loopgain.LoopgainError, match="unparsed value"):
        loopgain.spice_number(text)


def test_main_exits_non_zero_on_a_refused_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("ARUSLOPE_SIZING", str(tmp_path / "absent.json"))
    assert loopgain.main([]) == 1
