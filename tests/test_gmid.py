import math
import re
import shutil
import subprocess

import jinja2
import numpy as np
import pytest

from aruslope import gmid, kit

TABLES = "build/gmid"
BOLTZMANN_OVER_CHARGE = 8.617333e-5
CORNERS = ["tt", "ss_hot", "ff_cold", "slow_cold", "fast_hot_low", "slow_fast_passives", "fast_slow_passives", "skew_sf", "skew_fs"]


@pytest.fixture(scope="module")
def limits(root):
    return root / "signoff/channel.limits.toml"


@pytest.fixture(scope="module")
def folder(root):
    return root / TABLES


def test_the_tests_cover_every_corner(limits):
    assert CORNERS == [corner.name for corner in kit.gmid_corners(limits)]


def operating_point(cases, tmp_path, corner, length, vds, vsb, vgs_n, vgs_p):
    """ids, gm, gds and cgg of each device at one bias, from its own ngspice run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    template = jinja2.Environment(loader=jinja2.FileSystemLoader(cases / "gmid"), undefined=jinja2.StrictUndefined)
    deck = template.get_template("operating_point.sp.j2").render(
        models=kit.models(), process=corner.process, temp=corner.temp, vgs_n=round(vgs_n, 6), vgs_p=round(vgs_p, 6),
        vds=vds, vsb=vsb, width="10u", length=f"{length * 1e6:g}u")
    (tmp_path / "op.sp").write_text(deck)
    shutil.copy(kit.root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path),
                               "PDK_ROOT": str(kit.root().parent), "PDK": "ihp-sg13g2"})
    values = {name.lower(): float(value) for name, value in re.findall(r"(@n\.\S+)\s*=\s*(\S+)", done.stdout)}
    result = {}
    for key, name in (("sg13_hv_nmos", "xn.nsg13_hv_nmos"), ("sg13_hv_pmos", "xp.nsg13_hv_pmos")):
        try:
            result[key] = {quantity: abs(values[f"@n.{name}[{quantity}]"]) / 10e-6 for quantity in ("ids", "gm", "gds", "cgg")}
        except KeyError:
            pytest.fail(f"the operating point run printed no {name} values:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return result


# the lookup against ngspice, at every corner, on grid points of length, VDS and VSB
@pytest.mark.parametrize("corner_name", CORNERS)
def test_lookup_at_the_direct_operating_point(root, cases, tmp_path, folder, limits, corner_name):
    corner = next(one for one in kit.gmid_corners(limits) if one.name == corner_name)
    looked = {name: gmid.lookup(corner_name, name, 1e-6, 1.05, 0.5, gm_id=12, folder=folder, limits=limits)
              for name in gmid.DEVICES}
    direct = operating_point(cases, tmp_path, corner, 1e-6, 1.05, 0.5, looked["sg13_hv_nmos"]["vgs"], looked["sg13_hv_pmos"]["vgs"])
    for name in gmid.DEVICES:
        for quantity in ("ids", "gm", "cgg"):
            ratio = looked[name][quantity] / direct[name][quantity]
            assert ratio == pytest.approx(1, abs=0.01), f"{name} {quantity} off the direct operating point at {corner_name}"


def test_lookup_between_grid_points(root, cases, tmp_path, folder, limits):
    # Off the grid the looked-up VGS carries a few millivolts of error, which weak inversion turns into a
    # few percent of current at that VGS; a factor of 2 still stands out.
    corner = kit.gmid_corners(limits)[0]
    looked = {name: gmid.lookup("tt", name, 1.2e-6, 1.0, 0.375, gm_id=20, folder=folder, limits=limits) for name in gmid.DEVICES}
    direct = operating_point(cases, tmp_path, corner, 1.2e-6, 1.0, 0.375, looked["sg13_hv_nmos"]["vgs"], looked["sg13_hv_pmos"]["vgs"])
    for name in gmid.DEVICES:
        for quantity, tolerance in (("ids", 0.08), ("gm", 0.08), ("cgg", 0.08), ("gds", 0.15)):
            assert looked[name][quantity] / direct[name][quantity] == pytest.approx(1, abs=tolerance), f"{name} {quantity}"
        assert direct[name]["gm"] / direct[name]["ids"] == pytest.approx(20, rel=0.03), name


def test_lookup_by_density_returns_the_same_point(folder, limits):
    by_ratio = gmid.lookup("ss_hot", "sg13_hv_pmos", 2e-6, 0.75, gm_id=15, folder=folder, limits=limits)
    by_density = gmid.lookup("ss_hot", "sg13_hv_pmos", 2e-6, 0.75, density=by_ratio["ids"], folder=folder, limits=limits)
    assert by_density["gm_id"] == pytest.approx(15, rel=2e-3)
    assert by_density["vgs"] == pytest.approx(by_ratio["vgs"], abs=1e-3)


# the weak-inversion limit: gm/ID = 1 / (n kT/q), with n between 1 and 2
@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("name", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_peak_gm_id_against_the_subthreshold_limit(folder, limits, corner_name, name):
    table = gmid.load(corner_name, name, folder, limits)
    corner = next(one for one in kit.gmid_corners(limits) if one.name == corner_name)
    thermal = BOLTZMANN_OVER_CHARGE * (corner.temp + 273.15)
    long_channel = int(np.argmin(np.abs(table.lengths - 10e-6)))
    peak, _ = table.peak_gm_id(long_channel, 1.05)
    assert 0.5 / thermal < peak < 1 / thermal, f"peak gm/ID {peak:.2f} at {corner_name}, 1/UT is {1 / thermal:.2f}"


# requests just past each edge of the grid, and just inside it
@pytest.mark.parametrize("request_, words", [
    (dict(length=0.449e-6), "length"),
    (dict(length=10.01e-6), "length"),
    (dict(vds=0.049), "VDS"),
    (dict(vds=3.651), "VDS"),
    (dict(vsb=-0.001), "VSB"),
    (dict(vsb=3.001), "VSB"),
    (dict(gm_id=40.0), "gm/ID"),
    (dict(gm_id=0.01), "gm/ID"),
])
def test_request_past_an_edge_is_refused(folder, limits, request_, words):
    arguments = dict(length=1e-6, vds=1.05, vsb=0.0, gm_id=12.0) | request_
    with pytest.raises(gmid.TableError, match=words):
        gmid.lookup("tt", "sg13_hv_nmos", folder=folder, limits=limits, **arguments)


@pytest.mark.parametrize("request_", [dict(length=0.45e-6), dict(length=10e-6), dict(vds=0.05), dict(vds=3.65),
                                      dict(vsb=0.0), dict(vsb=3.0)])
def test_request_on_an_edge_is_served(folder, limits, request_):
    arguments = dict(length=1e-6, vds=1.05, vsb=0.0, gm_id=8.0) | request_
    assert gmid.lookup("tt", "sg13_hv_nmos", folder=folder, limits=limits, **arguments)["gm_id"] == pytest.approx(8, rel=1e-3)


def test_density_past_the_table_is_refused(folder, limits):
    with pytest.raises(gmid.TableError, match="current density"):
        gmid.lookup("tt", "sg13_hv_pmos", 1e-6, 1.05, density=1e6, folder=folder, limits=limits)
    with pytest.raises(gmid.TableError, match="exactly one"):
        gmid.lookup("tt", "sg13_hv_pmos", 1e-6, 1.05, gm_id=10, density=1.0, folder=folder, limits=limits)


def test_unknown_corner_and_device(folder, limits):
    with pytest.raises(gmid.TableError, match="unknown corner 'nokit'"):
        gmid.lookup("nokit", "sg13_hv_nmos", 1e-6, 1.05, gm_id=10, folder=folder, limits=limits)
    with pytest.raises(gmid.TableError, match="unknown device"):
        gmid.lookup("tt", "sg13_lv_nmos", 1e-6, 1.05, gm_id=10, folder=folder, limits=limits)


# broken tables
def test_missing_table(tmp_path, limits):
    with pytest.raises(gmid.TableError, match="does not exist"):
        gmid.load("tt", "sg13_hv_nmos", tmp_path, limits)


def test_truncated_table(folder, tmp_path, limits):
    source = gmid.table_path(folder, "tt", "sg13_hv_nmos").read_bytes()
    gmid.table_path(tmp_path, "tt", "sg13_hv_nmos").write_bytes(source[:len(source) // 2])
    with pytest.raises(gmid.TableError, match="cannot be read"):
        gmid.load("tt", "sg13_hv_nmos", tmp_path, limits)


def test_table_without_a_quantity_or_with_the_wrong_label(folder, tmp_path, limits):
    with np.load(gmid.table_path(folder, "tt", "sg13_hv_nmos")) as data:
        fields = {key: data[key] for key in data.files}
    np.savez_compressed(gmid.table_path(tmp_path, "tt", "sg13_hv_nmos"), **{k: v for k, v in fields.items() if k != "gm"})
    with pytest.raises(gmid.TableError, match="lacks gm"):
        gmid.load("tt", "sg13_hv_nmos", tmp_path, limits)
    np.savez_compressed(gmid.table_path(tmp_path, "tt", "sg13_hv_nmos"), **(fields | {"corner": "ff_cold"}))
    with pytest.raises(gmid.TableError, match="not sg13_hv_nmos at tt"):
        gmid.load("tt", "sg13_hv_nmos", tmp_path, limits)
    np.savez_compressed(gmid.table_path(tmp_path, "tt", "sg13_hv_nmos"), **(fields | {"gds": fields["gds"][:, :1]}))
    with pytest.raises(gmid.TableError, match="gds is"):
        gmid.load("tt", "sg13_hv_nmos", tmp_path, limits)


# the raw file reader
def raw_file(path, names, values, flags="real", cut=0):
    header = ["Title: test", "Date: today", "Command: ngspice-45, Build x", "Plotname: DC transfer characteristic",
              f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes()
    path.write_bytes(blob[:len(blob) - cut])
    return path


def test_raw_reader(tmp_path):
    names, values, version = gmid.read_raw(raw_file(tmp_path / "a.raw", ["v(v-sweep)", "x"], [[0.0, 1.0], [0.5, 2.0]]))
    assert names == ["v(v-sweep)", "x"] and values[1, 1] == 2.0 and version == "ngspice-45"
    with pytest.raises(gmid.TableError, match="cut short"):
        gmid.read_raw(raw_file(tmp_path / "b.raw", ["v(v-sweep)", "x"], [[0.0, 1.0], [0.5, 2.0]], cut=4))
    with pytest.raises(gmid.TableError, match="not real"):
        gmid.read_raw(raw_file(tmp_path / "c.raw", ["v(v-sweep)", "x"], [[0.0, 1.0]], flags="complex"))
    (tmp_path / "d.raw").write_text("Title: test\nNo. Points: 1\n")
    with pytest.raises(gmid.TableError, match="not an ngspice binary raw file"):
        gmid.read_raw(tmp_path / "d.raw")
    with pytest.raises(gmid.TableError, match="cannot read"):
        gmid.read_raw(tmp_path / "absent.raw")


# the peak, in both orders of two unequal lengths
def test_best_gm_id_picks_the_larger_in_either_order():
    class Stub:
        def __init__(self, peaks):
            self.lengths = np.array([1e-6, 2e-6])
            self.peaks = peaks

        def peak_gm_id(self, index, vds, vsb=0.0):
            return self.peaks[index], 1.0

    for peaks in ((20.0, 25.0), (25.0, 20.0)):
        rows = gmid.best_gm_id(Stub(peaks), 1e-6, 1.0)
        assert max(rows, key=lambda row: row[1])[1] == 25.0
        assert all(row[2] == pytest.approx(1e-6) for row in rows)


def test_plot_is_written(folder, limits, tmp_path):
    output = tmp_path / "pmos.png"
    gmid.plot(folder, "sg13_hv_pmos", ["tt", "ss_hot"], output, limits=limits)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
