import math
import shutil
import subprocess

import pytest

from aruslope import kit, netlist, spec
from aruslope.benches import packet
from aruslope.sizing import pump as sizing_pump

TARGET = 50e-15
BITS = 5


def linear(offset, step):
    """Packet of each code: offset at code 15, rising by step per code, both relative to the target."""
    return [TARGET * (offset + step * (code - 15)) for code in range(2**BITS)]


def log_of(charges, chosen=None, cpu="4.20", drop=None):
    lines = [f"packet_run kind=step code={code} charge={charges[code]:.6e}" for code in [0] + [2**bit for bit in range(BITS)]]
    code, trials = packet.search(lambda trial: charges[trial], TARGET, BITS)
    lines += [f"packet_run kind=search code={trial} charge={charge:.6e}" for trial, charge in trials]
    checked = packet.neighbours(code, BITS)
    lines += [f"packet_run kind=check code={one} charge={charges[one]:.6e}" for one in checked]
    best = packet.nearest([(one, charges[one]) for one in checked], TARGET)[0]
    lines.append(f"packet_run kind=chosen code={best if chosen is None else chosen}")
    if cpu is not None:
        lines.append(f"packet_cpu seconds={cpu}")
    if drop is not None:
        del lines[drop]
    return "\n".join(lines) + "\n"


def prediction(charges, scale=1.0, steps=None):
    predicted = [charge * scale for charge in charges]
    return {
        "packet": predicted,
        "step": steps or [charges[2**bit] - charges[0] for bit in range(BITS)],
        "code": min(range(len(predicted)), key=lambda code: abs(predicted[code] - TARGET)),
    }


def figures(charges, **options):
    runs = packet.parse(log_of(charges, **{key: value for key, value in options.items() if key in ("chosen", "cpu", "drop")}), BITS)
    return packet.figures(runs, options.get("predicted") or prediction(charges), TARGET, BITS)


# error against the target, just past and just inside its limit
def test_packet_error_just_past_one_percent():
    values = figures(linear(1.01001, 0.0202))
    assert values["trim_code"] == 15
    assert values["q_err_pct"] == pytest.approx(1.001, abs=1e-4)


def test_packet_error_just_inside_one_percent():
    assert figures(linear(1.00999, 0.0202))["q_err_pct"] == pytest.approx(0.999, abs=1e-4)


def test_packet_below_target_counts_as_error_too():
    assert figures(linear(0.98999, 0.0202))["q_err_pct"] == pytest.approx(1.001, abs=1e-4)


# prediction of the packet at the chosen code
def test_prediction_just_past_five_percent():
    charges = linear(1.0, 0.008)
    values = figures(charges, predicted=prediction(charges, scale=1 / 1.0501))
    assert values["q_pred_dev_pct"] == pytest.approx(5.01, abs=1e-3)


# worst trim step, with two bits off by unequal amounts in both orders
@pytest.mark.parametrize("first, second, worst", [(1.25, 1.10, 0), (1.10, 1.25, 3)])
def test_worst_step_in_both_orders(first, second, worst):
    charges = linear(1.0, 0.008)
    steps = [charges[2**bit] - charges[0] for bit in range(BITS)]
    predicted = [step for step in steps]
    predicted[0], predicted[3] = steps[0] / first, steps[3] / second
    values = figures(charges, predicted=prediction(charges, steps=predicted))
    assert values["trim_step_dev_pct"] == pytest.approx(25.0, rel=1e-4)
    assert values["trim_step_worst_bit"] == worst


def test_step_just_past_twenty_percent():
    charges = linear(1.0, 0.008)
    steps = [charges[2**bit] - charges[0] for bit in range(BITS)]
    steps[2] = steps[2] / 1.2001
    values = figures(charges, predicted=prediction(charges, steps=steps))
    assert values["trim_step_dev_pct"] == pytest.approx(20.01, abs=1e-3)


# neighbour check picks the nearer side in both orders, and the lower code on a tie
@pytest.mark.parametrize("candidates, expected", [
    ([(13, TARGET * 0.996), (14, TARGET * 0.990), (15, TARGET * 1.005)], 13),
    ([(13, TARGET * 0.994), (14, TARGET * 0.990), (15, TARGET * 1.005)], 15),
])
def test_nearest(candidates, expected):
    assert packet.nearest(candidates, TARGET)[0] == expected
    assert packet.nearest(list(reversed(candidates)), TARGET)[0] == expected


def test_nearest_tie_takes_the_lower_code():
    candidates = [(13, 0.75), (14, 0.5), (15, 1.25)]
    assert packet.nearest(candidates, 1.0)[0] == 13
    assert packet.nearest(list(reversed(candidates)), 1.0)[0] == 13


def test_search_stops_at_the_ends():
    assert packet.search(lambda code: TARGET * 2, TARGET, BITS)[0] == 0
    assert packet.search(lambda code: TARGET / 2, TARGET, BITS)[0] == 31
    assert packet.neighbours(0, BITS) == [0, 0, 1]
    assert packet.neighbours(31, BITS) == [30, 31, 31]


# garbled or missing input must be refused
@pytest.mark.parametrize("text, words", [
    (log_of(linear(1.0, 0.008), drop=2), "step run gave codes"),
    (log_of(linear(1.0, 0.008)).replace("kind=check code=14 charge=", "kind=check code=14 charge=nan#"), "unparsed charge"),
    (log_of(linear(1.0, 0.008), chosen=31), "the deck chose code 31"),
    (log_of(linear(1.0, 0.008), cpu=None), "no processor time"),
    (log_of(linear(1.0, 0.008), cpu="fast"), "unparsed line"),
    (log_of(linear(1.0, 0.008)).replace("kind=search code=16", "kind=search code=8"), "the deck tried code 8"),
    (log_of(linear(1.0, 0.008)).replace("kind=search code=16 charge=", "kind=search code=16 charge=-"), "not a positive"),
    (log_of(linear(1.0, 0.008)).replace("kind=chosen", "kind=picked"), "unparsed line"),
    (log_of(linear(1.0, 0.008)) + "packet_run kind=chosen code=14\n", "printed twice"),
    ("", "step run gave codes"),
])
def test_garbled_log_is_refused(text, words):
    with pytest.raises(packet.PacketError, match=words):
        runs = packet.parse(text, BITS)
        charges = linear(1.0, 0.008)
        packet.figures(runs, prediction(charges), TARGET, BITS)


def test_missing_log_and_unknown_corner(tmp_path):
    with pytest.raises(packet.PacketError, match="does not exist"):
        packet.report(tmp_path / "run.log", {"packet": {"trim_bits": BITS, "target": TARGET, "corners": {}}}, "tt")
    with pytest.raises(packet.PacketError, match="no prediction for corner 'nokit'"):
        packet.prediction_for({"packet": {"corners": {"tt": {}}}}, "nokit")


SCHEMATIC = ".subckt aru_pump IN VSS\nX0 plate_b plate_a cap_cmim l=1.16u w=1.16u\n.ends\n"
EXTRACTED = ".subckt aru_pump IN VSS\nX0 plate_b plate_a cap_cmim l=1.16u w=1.16u\nC0 plate_a plate_b 4.93e-15\n.ends\n"


def test_netlist_kind():
    assert packet.netlist_kind(SCHEMATIC) == "schematic"
    assert packet.netlist_kind(EXTRACTED) == "layout"
    with pytest.raises(packet.PacketError, match="empty"):
        packet.netlist_kind("\n")
    with pytest.raises(packet.PacketError, match="no aru_pump"):
        packet.netlist_kind(EXTRACTED.replace("aru_pump", "other"))


@pytest.mark.parametrize("netlist, expected", [(SCHEMATIC, 13), (EXTRACTED, 17)])
def test_report_takes_the_prediction_of_the_simulated_netlist(tmp_path, netlist, expected):
    charges = linear(1.0, 0.008)
    (tmp_path / "run.log").write_text(log_of(charges))
    (tmp_path / "cells.spice").write_text(netlist)
    layout = prediction(charges, scale=0.984)
    schematic = prediction(charges, scale=1.016)
    sizing_data = {"packet": {"trim_bits": BITS, "target": TARGET, "corners": {"tt": {**layout, "schematic": schematic}}}}
    values = packet.report(tmp_path / "run.log", sizing_data, "tt")
    assert values["trim_code_predicted"] == expected
    assert values["netlist"] == ("layout" if netlist is EXTRACTED else "schematic")
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(packet.PacketError, match="cells.spice does not exist"):
        packet.report(tmp_path / "run.log", sizing_data, "tt")


def test_main_exits_non_zero_on_a_refused_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("packet_run kind=step code=0 charge=oops\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("ARUSLOPE_SIZING", str(tmp_path / "absent.json"))
    assert packet.main([]) == 1


# the deck's own search in ngspice, on an ideal stub in place of the pump
def run_deck(root, cases, tmp_path, charges):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corners = kit.corners(root / "signoff/channel.limits.toml")
    packet_sizing = sizing_pump.size_packet(spec.load(root / "specs/cix_channel.toml"), corners)
    packet_sizing["settle"] = sizing_pump.settling(packet_sizing, corners, root / "build/gmid")
    context = packet.packet_context({"packet": packet_sizing, "clock_frequency": 10e6}, cell_include="stub.spice")
    stub = (cases / "packet" / "stub_pump.spice").read_text()
    table = ", ".join(f"{code}, {charge:.9e}" for code, charge in enumerate(charges))
    on_time = 1e-7 - sizing_pump.GAP
    (tmp_path / "stub.spice").write_text(stub.replace("{table}", table).replace("{on_time}", f"{on_time:.6e}"))
    deck = netlist.environment().get_template("packet.sp.j2").render(**context)
    (tmp_path / "packet.sp").write_text(deck.replace("$ROOT", str(root)))
    done = subprocess.run(["ngspice", "-b", "packet.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)})
    return packet.parse(done.stdout, BITS)


@pytest.mark.parametrize("name, charges", [
    ("linear", linear(1.0031, 0.0082)),
    ("below the range", linear(1.2, 0.001)),
    ("above the range", linear(0.7, 0.001)),
    # code 16 falls below code 15, so the search stops one code short and the check moves it up
    ("step down at the MSB", [TARGET * (0.88 + 0.0082 * code - (0.012 if code >= 16 else 0)) for code in range(32)]),
])
def test_deck_search_in_ngspice(root, cases, tmp_path, name, charges):
    runs = run_deck(root, cases, tmp_path, charges)
    code, charge = packet.replay(runs, TARGET, BITS)
    expected = packet.nearest([(one, charges[one]) for one in packet.neighbours(packet.search(lambda c: charges[c], TARGET, BITS)[0], BITS)], TARGET)
    assert code == expected[0], name
    assert charge == pytest.approx(charges[code], rel=1e-5)
    for step_code, step_charge in runs["step"]:
        assert step_charge == pytest.approx(charges[step_code], rel=1e-5)
    assert runs["cpu"] >= 0 and not math.isnan(runs["cpu"])
