import dataclasses
import math
import re
import shutil

import jinja2
import numpy as np
import pytest

from aruslope import gmid, kit, netlist
from aruslope.benches import loopgain as loopgain_bench
from aruslope.sizing import integrator, loop, pump


@pytest.fixture(scope="module")
def packet(root, corners, default_spec):
    sized = pump.size_packet(default_spec, corners)
    sized["settle"] = pump.settling(sized, corners, root / "build/gmid")
    return sized


@pytest.fixture(scope="module")
def design(root, corners, default_spec, packet):
    candidate, tables = integrator.size(default_spec, packet, corners, root / "build/gmid")
    results = candidate.analyse()
    return candidate, tables, integrator.report(candidate, results)


# the hand-worked corner of the integrator notes, at ss_hot
def test_ramp_error_and_bandwidth_against_hand_calculation(design, default_spec, packet):
    candidate, _, report = design
    values = report["corners"]["ss_hot"]
    plate = (packet["pump_units"] + 31) * packet["corners"]["ss_hot"]["unit_capacitance"]
    gbw = values["gm1"] / (2 * math.pi * values["compensation_capacitance"])
    assert values["gbw"] == pytest.approx(gbw, rel=1e-9)
    # the input sits C_c slope / gm1 off VINTREF during a 200 nA ramp, with slope = I / C_int
    offset = values["compensation_capacitance"] * (200e-9 / values["integration_capacitance"]) / values["gm1"]
    assert values["eps"] == pytest.approx(plate * offset / packet["target"], rel=1e-9)
    assert values["eps"] <= 0.003
    # C_int comes from the ramp error target at the slowest corner's bandwidth
    expected = plate * 200e-9 / (packet["target"] * 2 * math.pi * candidate.gbw * 0.0025)
    side = math.sqrt(values["integration_capacitance"] / kit.mim("wcs").area_density)
    assert values["integration_capacitance"] == pytest.approx(expected * kit.mim("wcs").area_density / kit.mim("typ").area_density, rel=0.02)
    assert side > 20e-6


def test_crossover_against_hand_calculation(design):
    """The recharge state at ss_hot from three terms: beta GBW / f, the nulling zero and the output pole.

    beta = C_int / (C_int + C_in); the zero sits at 1 / (2 pi C_c (R_z - 1/gm2)); the output pole at
    gm2 / (2 pi C_out), with C_out the allowance and C_int in series with the input.
    """
    candidate, _, report = design
    values = report["corners"]["ss_hot"]
    operating = candidate.stage.operating["ss_hot"]
    cint, cc = values["integration_capacitance"], values["compensation_capacitance"]
    zero = 1 / (2 * math.pi * cc * (values["nulling_resistance"] - 1 / values["gm2"]))
    for detector in (0.1e-12, 0.5e-12):
        inputs = detector + operating.points["M1"]["cgs"]
        beta = cint / (cint + inputs)
        pole = values["gm2"] / (2 * math.pi * (0.15e-12 + cint * inputs / (cint + inputs)))

        def gain(frequency):
            return beta * values["gbw"] / frequency * math.hypot(1, frequency / zero) / math.hypot(1, frequency / pole)

        low, high = 1e5, 1e9
        for _ in range(60):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if gain(middle) > 1 else (low, middle)
        found = next(item for item in values["loop"] if item["state"] == "recharge" and item["detector"] == detector)
        assert found["crossover"] == pytest.approx(low, rel=0.15)


def test_slew_and_residue_against_hand_calculation(design, default_spec, packet):
    candidate, _, report = design
    values = report["corners"]["tt"]
    tail, second = report["currents"]["tail"], report["currents"]["second"]
    operating = candidate.stage.operating["tt"]
    load = 0.15e-12 + default_spec.detector_max + operating.switch_cap + operating.points["M1"]["cgs"]
    assert values["slew_rate"] == pytest.approx(min(tail / values["compensation_capacitance"],
                                                    second / (load + values["compensation_capacitance"])), rel=1e-9)
    plate = (packet["pump_units"] + 31) * packet["corners"]["tt"]["unit_capacitance"]
    pump = [item for item in values["loop"] if item["state"] == "pump"]
    worst = max(plate * packet["target"] / (values["integration_capacitance"] + item["detector"] + plate)
                * math.exp(-2e-7 * 2 * math.pi * item["crossover"]) / packet["target"] for item in pump)
    assert values["residue"] == pytest.approx(worst, rel=1e-9)
    assert values["residue"] < 0.0005


def test_every_state_holds_the_design_margin(design):
    _, _, report = design
    for name, values in report["corners"].items():
        assert len(values["loop"]) == 6, name
        assert min(item["phase_margin"] for item in values["loop"]) >= report["phase_margin_design"], name


def test_supply_leaves_room_for_the_comparator(design):
    _, _, report = design
    for name, values in report["corners"].items():
        assert values["supply"] + integrator.Choices().comparator_allowance <= 10e-6, name


# a transconductance past the table's gm/ID at its current is refused, one just inside is served
@pytest.mark.parametrize("corner_name", ["tt", "ss_hot", "ff_cold"])
def test_transconductance_just_past_the_table(root, corner_name):
    table = gmid.load(corner_name, "sg13_hv_pmos", root / "build/gmid")
    limit = integrator.transconductance_limit(table, 0.5e-6, 1e-6, 1.0, 0.0)
    integrator.check_transconductance(table, 0.5e-6, 1e-6, limit * 0.999, 1.0, 0.0, "the input pair")
    with pytest.raises(integrator.IntegratorError, match=f"the gm/ID table of {corner_name} allows at most"):
        integrator.check_transconductance(table, 0.5e-6, 1e-6, limit * 1.001, 1.0, 0.0, "the input pair")


def test_slowest_corner_in_both_orders(root, corners, default_spec, packet):
    forward, _ = integrator.size(default_spec, packet, corners, root / "build/gmid")
    backward, _ = integrator.size(default_spec, packet, list(reversed(corners)), root / "build/gmid")
    assert forward.stage.slowest_gm1 == backward.stage.slowest_gm1
    assert forward.drawn == backward.drawn and forward.gbw == backward.gbw


def test_a_detector_too_large_is_refused(root, corners, default_spec, packet):
    large = dataclasses.replace(default_spec, detector_max=20e-12)
    with pytest.raises(integrator.IntegratorError, match=r"detector\.capacitance_max = 2e-11 F"):
        integrator.size(large, packet, corners, root / "build/gmid")


def test_missing_tables_are_refused(tmp_path, corners, default_spec, packet):
    with pytest.raises(integrator.IntegratorError, match="does not exist"):
        integrator.size(default_spec, packet, corners, tmp_path)


def test_bias_current_off_the_unit_is_refused(design, default_spec, root):
    candidate, tables, _ = design
    odd = dataclasses.replace(default_spec, bias_current=1.3e-6)
    with pytest.raises(integrator.IntegratorError, match=r"references\.bias_current"):
        integrator.devices(odd, integrator.Choices(), tables["tt"], 3e-6)


# the resistor of the bench's operating point leaves the loop at crossover alone
def test_dc_path_does_not_move_the_crossover(design):
    candidate, _, _ = design
    stage = candidate.stage
    found = {}
    for path in (1e9, 1e11):
        saved, integrator.DC_PATH = integrator.DC_PATH, path
        try:
            found[path] = integrator.analyse(candidate.designs["tt"], stage.operating["tt"], "pump", 0.5e-12, stage.plates["tt"])
        finally:
            integrator.DC_PATH = saved
    assert found[1e9]["crossover"] == pytest.approx(found[1e11]["crossover"], rel=1e-4)
    assert found[1e9]["phase_margin"] == pytest.approx(found[1e11]["phase_margin"], abs=0.01)


# the nulling resistor against the kit's own rppd in ngspice
def test_rppd_resistance_against_ngspice(tmp_path, ngspice):
    deck = "\n".join(["* rppd", ".lib cornerRES.lib res_wcs", ".temp 85", "VA a 0 DC 0.1",
                      "XR a 0 0 rppd w=0.5u l=34.33u b=3 m=1", ".control", "op", "let r = -0.1/i(VA)", "print r", ".endc", ".end"])
    found = float(re.search(r"r = (\S+)", ngspice(tmp_path, deck))[1])
    assert kit.rppd("wcs").resistance(0.5e-6, 34.33e-6, 3, 85.0) == pytest.approx(found, rel=1e-4)


@pytest.fixture(scope="module")
def built(root, tmp_path_factory, default_spec, design, packet):
    """The sizing, netlists and loop-gain deck of the default design in a folder of their own."""
    _, _, report = design
    folder = tmp_path_factory.mktemp("integrator")
    sized = {"packet": packet, "integrator": report, "clock_frequency": default_spec.clock_frequency,
             "bias_current": default_spec.bias_current}
    netlist.render_pump(sized, folder / "aru_pump.spice")
    netlist.render_integrator(sized, folder / "aru_integrator.spice")
    return sized, folder


# the probe's phase margin against a loop opened by a large inductor and capacitor at the OTA input
def test_probe_against_a_second_method(root, cases, built, corners, ngspice):
    sized, folder = built
    corner = next(one for one in corners if one.name == "tt")
    context = loopgain_bench.loopgain_context(sized, integrator_include="aru_integrator.spice", pump_include="aru_pump.spice",
                                       vdd=corner.vdd, cdet="0.5p")
    deck = netlist.environment().get_template("loopgain.sp.j2").render(**context)
    title, body = deck.split("\n", 1)
    models = (f".lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.lib cornerRES.lib res_typ\n.temp 27\n"
              ".options num_threads=1\n")
    probe = folder / "probe"
    probe.mkdir()
    for name in ("aru_pump.spice", "aru_integrator.spice"):
        shutil.copy(folder / name, probe / name)
    ngspice(probe, f"{title}\n{models}{body}".replace("$ROOT", str(root)))
    data = np.loadtxt(probe / "loop_pump.txt")
    by_probe = loop.margins(data[:, 0], data[:, 1] + 1j * data[:, 2])

    template = jinja2.Environment(loader=jinja2.FileSystemLoader(cases / "loopgain"), undefined=jinja2.StrictUndefined)
    second = template.get_template("lc_break.sp.j2").render(
        corner=corner, references=sized["packet"]["references"], bias_current=context["bias_current"],
        trim_pins=context["trim_pins"], trim_levels=[level.replace("{vdd}", str(corner.vdd)) for level in context["trim_levels"]],
        detector="0.5p", output_allowance=context["output_allowance"], dc_path=context["dc_path"])
    opened = folder / "opened"
    opened.mkdir()
    for name in ("aru_pump.spice", "aru_integrator.spice"):
        shutil.copy(folder / name, opened / name)
    ngspice(opened, second)
    data = np.loadtxt(opened / "lc_break.txt")
    by_break = loop.margins(data[:, 0], data[:, 1] + 1j * data[:, 2])

    assert by_break[0] == pytest.approx(by_probe[0], rel=0.03)
    assert by_break[1] == pytest.approx(by_probe[1], abs=2.0)
    assert 55 < by_probe[1] < 90 and 3e6 < by_probe[0] < 20e6
