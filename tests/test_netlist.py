import re

from aruslope import kit, netlist, spec
from aruslope.sizing import pump as sizing_pump


def render(root, tmp_path):
    packet = sizing_pump.size_packet(spec.load(root / "specs/cix_channel.toml"), kit.corners(root / "signoff/channel.limits.toml"))
    return netlist.render_pump({"packet": packet}, tmp_path / "aru_pump.spice")


def test_trim_bits_drive_their_own_weights(root, tmp_path):
    text = render(root, tmp_path)
    ports = re.search(r"(?m)^\.subckt aru_pump (.*)$", text)[1].split()
    assert [port for port in ports if port.startswith("TRIM")] == [f"TRIM{bit}" for bit in range(5)]
    for bit in range(5):
        cap = re.search(rf"(?m)^XCT{bit} plate_b (\S+) cap_cmim .* m=(\d+)$", text)
        assert cap[1] == f"trim_a{bit}" and int(cap[2]) == 2**bit
        select = re.search(rf"(?m)^XMTS{bit} trim_a{bit} (\S+) ", text)
        assert select[1] == f"TRIM{bit}"


def test_pump_capacitor_and_sizes(root, tmp_path):
    text = render(root, tmp_path)
    assert re.search(r"(?m)^XCP plate_b plate_a cap_cmim w=1.16u l=1.16u m=18$", text)
    assert re.search(r"(?m)^XMBP plate_b PUMP_EN IN VSS sg13_hv_nmos w=0.3u l=0.45u ", text)


def test_microns():
    assert netlist.microns(1.16e-6) == "1.16u"
    assert netlist.microns(4.5e-7) == "0.45u"
