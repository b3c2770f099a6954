import dataclasses
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from aruslope import benches, gmid, kit, netlist
from aruslope.benches import packet
from aruslope.sizing import pump as sizing_pump

MEGAHERTZ = 1e6


def sized(root, corners, specification):
    packet_sizing = sizing_pump.size_packet(specification, corners)
    packet_sizing["settle"] = sizing_pump.settling(packet_sizing, corners, root / "build/gmid")
    return {"packet": packet_sizing, "clock_frequency": specification.clock_frequency}


def seconds(text):
    match = re.fullmatch(r"(-?[0-9.]+)n", text)
    assert match, text
    return float(match[1]) * 1e-9


# the default clock keeps the times that the packet figures were signed off with
def test_default_clock_keeps_the_deck_times(root, corners, default_spec):
    context = packet.packet_context(sized(root, corners, default_spec))
    assert context["lead"] == "20n" and context["slot_length"] == "200n"
    assert context["pump_delay"] == "22.5n" and context["pump_on"] == "97n" and context["recharge_off"] == "102n"
    assert context["windows"][:3] == [("215n", "360n"), ("615n", "760n"), ("1015n", "1160n")]
    assert context["switch_times"][1:3] == ["370n", "770n"] and context["switch_ends"][1:3] == ["371n", "771n"]
    assert context["stops"][1] == "361n" and context["step"] == "0.1n" and context["max_step"] == "1n"


# every slot's times, at clocks from 2 to 25 MHz with the sizing of each clock
@pytest.mark.parametrize("frequency", [2, 3, 5, 8, 10, 12.5, 16, 20, 25])
def test_slot_times_follow_the_clock(root, corners, default_spec, frequency):
    design = sized(root, corners, dataclasses.replace(default_spec, clock_frequency=frequency * MEGAHERTZ))
    settle = design["packet"]["settle"]["time"]
    context = packet.packet_context(design)
    period = 1 / (frequency * MEGAHERTZ)
    slot, lead, edge = seconds(context["slot_length"]), seconds(context["lead"]), seconds(context["edge"])
    pump_delay, pump_on = seconds(context["pump_delay"]), seconds(context["pump_on"])
    recharge_off = seconds(context["recharge_off"])
    assert slot == pytest.approx(2 * period, rel=1e-6)

    # Each phase is closed for at least the settle time, and from the end of one edge to the start of
    # the next the phases are apart by at least the 2 ns that the channel's drivers give.
    assert pump_on >= settle
    assert slot - recharge_off - 2 * edge >= settle
    assert pump_delay - (lead + edge) >= 2e-9 - 1e-12
    assert lead + edge + recharge_off - (pump_delay + edge + pump_on + edge) >= 2e-9 - 1e-12

    for index, (start, end) in enumerate(context["windows"]):
        start, end = seconds(start), seconds(end)
        measured = 1 + 2 * index
        slot_start = lead + measured * slot
        pump_opens = pump_delay + edge + pump_on + measured * slot
        previous_recharge_closes = lead + (measured - 1) * slot + edge + recharge_off + edge
        assert previous_recharge_closes + settle <= start < slot_start
        assert end - pump_opens >= settle, f"window {index} closes too soon after the pump opens"
        if index + 1 < len(context["windows"]):
            change, change_end = seconds(context["switch_times"][index + 1]), seconds(context["switch_ends"][index + 1])
            assert end < change, f"window {index} takes in the next trim change"
            assert change_end <= lead + (measured + 1) * slot, "the trim change runs into the next slot"
        assert seconds(context["stops"][index + 1]) > end


def test_every_run_sets_every_slot_code(root, corners, default_spec):
    text = netlist.environment().get_template("packet.sp.j2").render(
        **packet.packet_context(sized(root, corners, default_spec)))
    search = text[text.index("while more > 0"):text.index("\nend\n")]
    assert sorted(re.findall(r"alterparam (c\d) = \$trial", search)) == [f"c{slot}" for slot in range(6)]
    check = text[text.index("* neighbour check"):]
    assert sorted(re.findall(r"alterparam (c\d) = ", check)) == [f"c{slot}" for slot in range(6)]
    steps = text[text.index("* bit steps"):text.index("reset")]
    assert sorted(re.findall(r"alterparam (c\d) = ", steps)) == [f"c{slot}" for slot in range(6)]


# the limit of the slot times, just inside and just past it
def test_clock_just_past_the_limit_is_refused():
    settle = 20e-9
    highest = (1 - sizing_pump.TRIM_MARGIN - sizing_pump.TRIM_EDGE) / (sizing_pump.GAP + sizing_pump.EDGE + settle)
    assert sizing_pump.packet_timing(highest * 0.999, settle).highest_clock == pytest.approx(highest)
    with pytest.raises(sizing_pump.SizingError, match=r"field clock\.frequency = 3\d\.\d+ MHz is too fast"):
        sizing_pump.packet_timing(highest * 1.001, settle)


@pytest.mark.parametrize("frequency, settle", [(math.nan, 20e-9), (-1e7, 20e-9), (1e7, math.nan), (1e7, -1e-9), (1e7, 0.0)])
def test_garbled_timing_input_is_refused(frequency, settle):
    with pytest.raises(sizing_pump.SizingError):
        sizing_pump.packet_timing(frequency, settle)


def test_sizing_without_a_settle_time_is_refused(root, corners, default_spec):
    design = sized(root, corners, default_spec)
    del design["packet"]["settle"]
    with pytest.raises(benches.BenchError, match="no settle time"):
        packet.packet_context(design)


def test_settling_needs_the_tables(root, corners, default_spec, tmp_path):
    with pytest.raises(sizing_pump.SizingError, match="does not exist"):
        sizing_pump.settling(sizing_pump.size_packet(default_spec, corners), corners, tmp_path)


# the slowest corner and the least overdrive, with the corners in both orders
def test_slowest_corner_in_both_orders(root, corners, default_spec):
    packet_sizing = sizing_pump.size_packet(default_spec, corners)
    forward = sizing_pump.settling(packet_sizing, corners, root / "build/gmid")
    backward = sizing_pump.settling(packet_sizing, list(reversed(corners)), root / "build/gmid")
    assert forward["time"] == backward["time"]
    slowest = max(forward["corners"], key=lambda name: forward["corners"][name]["pump_tau"])
    assert slowest == "ss_hot"
    assert forward["time"] == pytest.approx(math.log(1e4) * forward["corners"]["ss_hot"]["pump_tau"])


def test_least_trim_overdrive_in_both_orders(root, corners, default_spec):
    slow = dataclasses.replace(default_spec, clock_frequency=1 * MEGAHERTZ)
    packet_sizing = sizing_pump.size_packet(slow, corners)
    for order in (corners, list(reversed(corners))):
        with pytest.raises(sizing_pump.SizingError, match=r"signal\.current_max and clock\.frequency .* at ss_hot"):
            sizing_pump.settling(packet_sizing, order, root / "build/gmid")


# the trim overdrive limit, with VTRIMHI set just inside and just past it at ss_hot
def test_trim_overdrive_just_past_its_limit(root, corners, default_spec):
    packet_sizing = sizing_pump.size_packet(default_spec, corners)
    slow = next(one for one in corners if one.name == "ss_hot")
    table = gmid.load("ss_hot", "sg13_hv_nmos", root / "build/gmid")

    def with_level(level):
        return {**packet_sizing, "references": {**packet_sizing["references"], "VTRIMHI": level}}

    low, high = 1.2, 2.5
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if sizing_pump.trim_overdrive(with_level(middle), slow, table) > sizing_pump.TRIM_OVERDRIVE_MIN else (low, middle)
    assert sizing_pump.trim_overdrive(with_level(low - 0.002), slow, table) == pytest.approx(sizing_pump.TRIM_OVERDRIVE_MIN, abs=0.003)
    sizing_pump.settling(with_level(low - 0.002), corners, root / "build/gmid")
    with pytest.raises(sizing_pump.SizingError, match="at ss_hot"):
        sizing_pump.settling(with_level(high + 0.002), corners, root / "build/gmid")


# specifications that the pump cannot serve, refused by the command with the field named
@pytest.mark.parametrize("case, words", [
    ("fast_clock_full_scale_1ua.toml", r"field clock\.frequency = 16 MHz is too fast for the pump"),
    ("slow_clock_1mhz.toml", r"fields signal\.current_max and clock\.frequency ask for a 500 fC packet"),
])
def test_specification_past_the_pump_is_refused(root, cases, tmp_path, case, words):
    (tmp_path / "gmid").symlink_to(root / "build/gmid")
    done = subprocess.run([sys.executable, "-m", "aruslope", "--spec", str(cases / "spec" / case),
                           "--limits", str(root / "signoff/channel.limits.toml"), "--build", str(tmp_path), "sizing"],
                          capture_output=True, text=True, cwd=root, env={"PDK_ROOT": str(kit.root().parent), "PATH": "/usr/bin:/bin"})
    if "does not exist" in done.stderr:
        pytest.fail(f"the gm/ID tables are missing: {done.stderr}")
    assert done.returncode == 2, done.stderr
    assert re.search(words, done.stderr), done.stderr
    assert not (tmp_path / "sizing.json").exists()


def corner_deck(root, design, corner, control):
    """The packet deck of a design at one corner on its schematic, with the kit's models and its own control block."""
    deck = netlist.environment().get_template("packet.sp.j2").render(
        **packet.packet_context(design, cell_include="aru_pump.spice", vdd=corner.vdd))
    models = (f".lib cornerMOShv.lib mos_{corner.process}\n.lib cornerCAP.lib cap_{corner.cap}\n"
              f".temp {corner.temp}\n.options num_threads=1\n")
    title, body = deck.split("\n", 1)
    if control is not None:
        body = body[:body.index(".control")] + control + "\n.end\n"
    return f"{title}\n{models}{body}".replace("$ROOT", str(root))


# the predicted pump time constant against the decay of the current into IN at ss_hot
def test_pump_time_constant_against_simulation(root, corners, default_spec, tmp_path, ngspice):
    design = sized(root, corners, default_spec)
    corner = next(one for one in corners if one.name == "ss_hot")
    netlist.render_pump(design, tmp_path / "aru_pump.spice")
    control = "\n".join([".control", *[f"alterparam c{slot} = 31" for slot in range(3)], "reset",
                         "tran 0.01n 460n 0 0.02n", "wrdata current.txt i(VIN)", ".endc"])
    ngspice(tmp_path, corner_deck(root, design, corner, control))

    data = np.loadtxt(tmp_path / "current.txt")
    time, current = data[:, 0], np.abs(data[:, 1])
    start = seconds(packet.packet_context(design)["windows"][0][0])
    inside = (time > start) & (time < start + 60e-9)
    time, current = time[inside], current[inside]
    peak = int(np.argmax(current))
    tail = (current[peak:] < 0.1 * current[peak]) & (current[peak:] > 0.003 * current[peak])
    slope = np.polyfit(time[peak:][tail], np.log(current[peak:][tail]), 1)[0]
    measured = -1 / slope

    tables = {name: gmid.load("ss_hot", name, root / "build/gmid") for name in gmid.DEVICES}
    predicted, _ = sizing_pump.time_constants(design["packet"], corner, tables, [31])
    assert 2e-9 < measured < 2.5e-9
    # the estimate must not be short of the simulation, and a factor of 2 must stand out
    assert 1.0 <= predicted / measured <= 1.3


# a packet run on the schematic at a faster clock, whose rows hold
def test_packet_rows_hold_on_the_schematic_at_16_mhz(root, corners, default_spec, tmp_path, ngspice):
    design = sized(root, corners, dataclasses.replace(default_spec, clock_frequency=16 * MEGAHERTZ))
    corner = next(one for one in corners if one.name == "tt")
    netlist.render_pump(design, tmp_path / "aru_pump.spice")
    output = ngspice(tmp_path, corner_deck(root, design, corner, None))

    packet_sizing = design["packet"]
    runs = packet.parse(output, packet_sizing["trim_bits"])
    values = packet.figures(runs, packet.prediction_for(design, "tt", "schematic"), packet_sizing["target"],
                            packet_sizing["trim_bits"])
    assert values["q_err_pct"] <= 1
    assert values["q_pred_dev_pct"] <= 5
    assert values["trim_step_dev_pct"] <= 20
