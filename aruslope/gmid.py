"""gm/ID tables of the hv devices, one ngspice sweep per corner, and a lookup by corner."""

import dataclasses
import functools
import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, netlist

FORMAT = 3
# The intrinsic capacitances are PSP's -dQx/dVy, which are not reciprocal (cdg is not cgd in saturation); the
# overlaps (cgsol, cgdol) and the junctions (cjd, cjs) come apart from them.
INTRINSIC = ("cgg", "cgd", "cgs", "cdg", "cds", "cdb", "csg", "csd", "csb")
QUANTITIES = ("ids", "gm", "gds", "gmb", *INTRINSIC, "cgsol", "cgdol", "cjd", "cjs", "vth", "vdss")
PER_WIDTH = ("ids", "gm", "gds", "gmb", *INTRINSIC, "cgsol", "cgdol", "cjd", "cjs")
WIDTH = 10e-6
LENGTHS = (0.5e-6, 0.6e-6, 0.8e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 5e-6, 10e-6)


class TableError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    instance: str
    min_length: float

    @property
    def lengths(self):
        return (self.min_length,) + LENGTHS

    def vector(self, index, quantity):
        return f"@n.{self.instance}{index}.n{self.name}[{quantity}]"


# the kit's shortest drawn gate of each hv device
DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", "xn", 0.45e-6),
    "sg13_hv_pmos": Device("sg13_hv_pmos", "xp", 0.4e-6),
}


@dataclasses.dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    def values(self):
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 9)


VGS = Sweep(0.0, 3.7, 0.02)
VDS = Sweep(0.05, 3.65, 0.1)
# The switches of the pump see a source-bulk voltage of up to about 2.5 V.
VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0)


def device(name):
    if name not in DEVICES:
        raise TableError(f"unknown device {name!r} (the tables hold {', '.join(DEVICES)})")
    return DEVICES[name]


# the sweep

def deck(corner):
    saves = [one.vector(index, quantity) for one in DEVICES.values() for index in range(len(one.lengths))
             for quantity in QUANTITIES]
    return netlist.environment().get_template("gmid.sp.j2").render(
        corner=corner,
        models=kit.models(),
        width=netlist.microns(WIDTH),
        nmos_lengths=[netlist.microns(length) for length in DEVICES["sg13_hv_nmos"].lengths],
        pmos_lengths=[netlist.microns(length) for length in DEVICES["sg13_hv_pmos"].lengths],
        saves=saves,
        vsb_values=VSB,
        vgs=VGS,
        vds=VDS,
    )


def read_raw(path):
    """Names and values of an ngspice binary raw file with real data."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise TableError(f"cannot read {path} ({error})") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path} is not an ngspice binary raw file")
    header = blob[:marker].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    if fields.get("Flags", "").strip() != "real":
        raise TableError(f"{path} holds {fields.get('Flags', 'no flags')!r} data, not real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path} gives no variable or point count") from None
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[-1])
    if len(names) != count:
        raise TableError(f"{path} names {len(names)} variables, not {count}")
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise TableError(f"{path} is cut short: {len(data)} bytes of data, {8 * count * points} expected")
    version = re.search(r"(?m)^Command:\s*(ngspice-\S+?),?\s", header)
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    return names, values, version[1] if version else None


def _column(names, vector):
    """Index of a saved device quantity, as ngspice names it in a raw file."""
    for candidate in (vector, f"i({vector})", f"v({vector})"):
        if candidate in names:
            return names.index(candidate)
    raise TableError(f"the sweep did not save {vector}")


def collect(folder, corner):
    """Arrays of every device from the raw files of one corner's run, indexed [length, vsb, vds, vgs]."""
    vgs, vds = VGS.values(), VDS.values()
    tables = {name: {quantity: np.empty((len(one.lengths), len(VSB), len(vds), len(vgs))) for quantity in QUANTITIES}
              for name, one in DEVICES.items()}
    version = None
    for position in range(len(VSB)):
        names, values, version = read_raw(Path(folder) / f"sweep{position}.raw")
        if values.shape[0] != len(vgs) * len(vds):
            raise TableError(f"sweep {position} of {corner.name} has {values.shape[0]} points, not {len(vgs) * len(vds)}")
        swept = values[:len(vgs), _column(names, "v(v-sweep)")]
        if not np.allclose(np.abs(swept), vgs, atol=1e-6):
            raise TableError(f"sweep {position} of {corner.name} does not step VGS as the table expects")
        for name, one in DEVICES.items():
            for index in range(len(one.lengths)):
                for quantity in QUANTITIES:
                    column = values[:, _column(names, one.vector(index, quantity))]
                    tables[name][quantity][index, position] = column.reshape(len(vds), len(vgs))
    return tables, version


def write_table(path, corner, name, arrays, version, seconds):
    one = device(name)
    for quantity, array in arrays.items():
        if not np.all(np.isfinite(array)):
            raise TableError(f"{name} at {corner.name}: {quantity} holds values that are not finite")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(
        path,
        format=FORMAT,
        corner=corner.name,
        process=corner.process,
        temp=corner.temp,
        device=name,
        width=WIDTH,
        lengths=np.array(one.lengths),
        vgs=VGS.values(),
        vds=VDS.values(),
        vsb=np.array(VSB),
        ngspice=version or "unknown",
        sweep_seconds=seconds,
        # the PMOS is swept with negative voltages; its table holds magnitudes of currents and voltages
        **{quantity: (np.abs(array) if quantity in ("ids", "vth", "vdss") else array).astype(np.float32)
           for quantity, array in arrays.items()},
    )


def sweep(corner, folder):
    """Run one corner's sweep in its own folder and return the processor seconds it took."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "gmid.sp").write_text(deck(corner))
    shutil.copy(kit.root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(kit.root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TableError("ngspice is not on PATH")
    with open(folder / "gmid.log", "w") as log:
        process = subprocess.Popen([ngspice, "-b", "gmid.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "gmid.log").read_text(errors="replace")
    if process.returncode != 0 or "gmid_sweep done" not in text or re.search(r"(?im)^\s*error", text):
        raise TableError(f"the sweep at {corner.name} failed; see {folder / 'gmid.log'}")
    return usage.ru_utime + usage.ru_stime


def table_path(folder, corner_name, name):
    return Path(folder) / f"{corner_name}_{name}.npz"


def build(corner, folder):
    run = Path(folder) / "runs" / corner.name
    seconds = sweep(corner, run)
    arrays, version = collect(run, corner)
    for name in DEVICES:
        write_table(table_path(folder, corner.name, name), corner, name, arrays[name], version, seconds)
    for raw in run.glob("sweep*.raw"):
        raw.unlink()
    return seconds


def build_all(limits, folder, jobs=2):
    """Every corner's tables, the runs side by side; returns the processor seconds of each run."""
    corners = kit.gmid_corners(limits)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        seconds = dict(zip((corner.name for corner in corners), pool.map(lambda corner: build(corner, folder), corners)))
    (Path(folder) / "sweep_seconds.json").write_text(json.dumps(seconds, indent=1) + "\n")
    return seconds


# the lookup

def _blend(first, second, weight):
    """Interpolate between two values or arrays, geometrically where both are positive."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    linear = (1 - weight) * first + weight * second
    positive = (first > 0) & (second > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        geometric = np.exp((1 - weight) * np.log(np.where(positive, first, 1)) + weight * np.log(np.where(positive, second, 1)))
    return np.where(positive, geometric, linear)


def _bracket(grid, value, what):
    grid = np.asarray(grid, dtype=float)
    tolerance = 1e-9 * max(1.0, abs(grid[-1]))
    if not grid[0] - tolerance <= value <= grid[-1] + tolerance:
        raise TableError(f"{what} {value:g} is outside the table ({grid[0]:g} to {grid[-1]:g})")
    upper = int(np.clip(np.searchsorted(grid, value), 1, len(grid) - 1))
    lower = upper - 1
    weight = (value - grid[lower]) / (grid[upper] - grid[lower])
    return lower, upper, float(np.clip(weight, 0.0, 1.0))


def _gm_id(curves):
    return curves["gm"] / np.maximum(curves["ids"], 1e-30)


class Table:
    """The sweep of one device at one corner."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path} does not exist; build the tables with 'make' first")
        try:
            with np.load(path, allow_pickle=False) as data:
                fields = {key: data[key] for key in data.files}
        except Exception as error:  # a truncated zip raises one of several errors
            raise TableError(f"{path} cannot be read as a table ({type(error).__name__}: {error})") from None
        needed = {"format", "corner", "device", "width", "lengths", "vgs", "vds", "vsb", *QUANTITIES}
        missing = sorted(needed - set(fields))
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}")
        if int(fields["format"]) != FORMAT:
            raise TableError(f"{path} is of format {int(fields['format'])}, not {FORMAT}; rebuild the tables")
        self.path = path
        self.corner = str(fields["corner"])
        self.device = str(fields["device"])
        self.width = float(fields["width"])
        self.lengths, self.vgs, self.vds, self.vsb = (np.asarray(fields[key], dtype=float) for key in ("lengths", "vgs", "vds", "vsb"))
        shape = (len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))
        self.arrays = {}
        for quantity in QUANTITIES:
            array = np.asarray(fields[quantity], dtype=float)
            if array.shape != shape:
                raise TableError(f"{path}: {quantity} is {array.shape}, the grid is {shape}")
            self.arrays[quantity] = array
        self.ngspice = str(fields.get("ngspice", "unknown"))
        self.sweep_seconds = float(fields.get("sweep_seconds", math.nan))

    def curves(self, index, vds, vsb):
        """Every quantity over VGS at one length index, interpolated in VDS and VSB."""
        low_d, high_d, weight_d = _bracket(self.vds, vds, "VDS")
        low_b, high_b, weight_b = _bracket(self.vsb, vsb, "VSB")
        result = {}
        for quantity, array in self.arrays.items():
            near = _blend(array[index, low_b, low_d], array[index, low_b, high_d], weight_d)
            far = _blend(array[index, high_b, low_d], array[index, high_b, high_d], weight_d)
            result[quantity] = _blend(near, far, weight_b)
        return result

    def _solve(self, curves, gm_id, density):
        """VGS of the operating point on one set of curves, from gm/ID on the falling branch or from ID/W."""
        if (gm_id is None) == (density is None):
            raise TableError("give exactly one of gm_id and current density")
        ids = curves["ids"]
        if gm_id is not None:
            ratio = _gm_id(curves)
            peak = int(np.argmax(ratio))
            branch = np.minimum.accumulate(ratio[peak:])
            if not branch[-1] <= gm_id <= branch[0]:
                raise TableError(f"gm/ID {gm_id:g} is outside the table's {branch[-1]:.3g} to {branch[0]:.3g} at this point")
            return float(np.interp(gm_id, branch[::-1], self.vgs[peak:][::-1]))
        per_width = np.maximum.accumulate(ids / self.width)
        if not per_width[0] <= density <= per_width[-1]:
            raise TableError(f"current density {density:g} A/m is outside the table's {per_width[0]:.3g} to {per_width[-1]:.3g} at this point")
        log_density = np.log(np.maximum(per_width, 1e-30))
        return float(np.interp(math.log(density), log_density, self.vgs))

    def _grid_point(self, length_index, vsb_index, vds_index, gm_id, density):
        curves = {quantity: array[length_index, vsb_index, vds_index] for quantity, array in self.arrays.items()}
        vgs = self._solve(curves, gm_id, density)
        lower, upper, weight = _bracket(self.vgs, vgs, "VGS")
        values = {quantity: float(_blend(curve[lower], curve[upper], weight)) for quantity, curve in curves.items()}
        values["vgs"] = vgs
        return values

    def lookup(self, length, vds, vsb=0.0, gm_id=None, density=None):
        """The operating point at a gate length, VDS and VSB, fixed by gm/ID or by current density ID/W (A/m).

        The point is solved on each of the eight neighbouring grid sweeps and then interpolated, because at a
        fixed gm/ID the device changes far more slowly with VSB and VDS than at a fixed VGS. Currents,
        conductances and capacitances come per metre of width; voltages are magnitudes.
        """
        if not self.lengths[0] * (1 - 1e-9) <= length <= self.lengths[-1] * (1 + 1e-9):
            raise TableError(f"length {length:g} is outside the table ({self.lengths[0]:g} to {self.lengths[-1]:g})")
        # currents and conductances go roughly as a power of the length, so the weight is taken in log L
        grid = [_bracket(np.log(self.lengths), math.log(length), "log length"),
                _bracket(self.vsb, vsb, "VSB"), _bracket(self.vds, vds, "VDS")]

        def corner(depth, indices):
            if depth == 3:
                return self._grid_point(*indices, gm_id, density)
            low, high, weight = grid[depth]
            first, second = corner(depth + 1, indices + (low,)), corner(depth + 1, indices + (high,))
            if weight == 0:
                return first
            return {key: float(_blend(first[key], second[key], weight)) for key in first}

        result = corner(0, ())
        if gm_id is not None:
            result["gm"] = gm_id * result["ids"]
        for quantity in PER_WIDTH:
            result[quantity] /= self.width
        result["gm_id"] = result["gm"] / result["ids"]
        return result

    def at_bias(self, length, vgs, vds, vsb):
        """Every quantity at one bias, for a length on the table's grid, per metre of width where it scales."""
        index = int(np.argmin(np.abs(self.lengths - length)))
        if abs(self.lengths[index] - length) > 1e-9 * length:
            raise TableError(f"length {length:g} is not one of the table's lengths")
        curves = self.curves(index, vds, vsb)
        lower, upper, weight = _bracket(self.vgs, vgs, "VGS")
        values = {quantity: float(_blend(curve[lower], curve[upper], weight)) for quantity, curve in curves.items()}
        for quantity in PER_WIDTH:
            values[quantity] /= self.width
        return values

    def conductance(self, length, width, vgs, vsb):
        """Channel conductance of a switch that is on, ids / vds at the table's smallest VDS, in S."""
        return self.at_bias(length, vgs, self.vds[0], vsb)["ids"] / self.vds[0] * width

    def peak_gm_id(self, length_index, vds, vsb=0.0):
        """Largest gm/ID over VGS at one of the table's lengths, and the current density where it lies."""
        curves = self.curves(length_index, vds, vsb)
        ratio = _gm_id(curves)
        peak = int(np.argmax(ratio))
        return float(ratio[peak]), float(curves["ids"][peak] / self.width)


def load(corner, name, folder="build/gmid", limits=kit.LIMITS):
    """The table of one device at one corner; an unknown corner or device is refused."""
    device(name)
    known = [corner.name for corner in kit.gmid_corners(limits)]
    if corner not in known:
        raise TableError(f"unknown corner {corner!r} (the tables cover {', '.join(known)})")
    table = _read(table_path(folder, corner, name))
    if table.corner != corner or table.device != name:
        raise TableError(f"{table.path} holds {table.device} at {table.corner}, not {name} at {corner}")
    return table


def _read(path):
    """The table at path, read once for as long as the file keeps its time and size."""
    path = Path(path).resolve()
    try:
        status = path.stat()
    except OSError:
        return Table(path)
    return _cached(path, status.st_mtime_ns, status.st_size)


# A sizing run and the tests ask for the same few tables many times, and each read takes about half a second.
@functools.lru_cache(maxsize=6)
def _cached(path, stamp, size):
    return Table(path)


def corner_tables(corners, folder="build/gmid", limits=kit.LIMITS):
    """Both devices' tables at each corner, as {corner name: {device name: table}}."""
    return {corner.name: {name: load(corner.name, name, folder, limits) for name in DEVICES} for corner in corners}


def lookup(corner, name, length, vds, vsb=0.0, gm_id=None, density=None, folder="build/gmid", limits=kit.LIMITS):
    return load(corner, name, folder, limits).lookup(length, vds, vsb, gm_id=gm_id, density=density)


def best_gm_id(table, current, vds, vsb=0.0, width_max=100e-6):
    """Per length, the largest gm/ID that a device of at most width_max reaches at the given current.

    Returns rows of (length, gm/ID, width): the width that puts the current at the peak's density, or
    width_max where the peak would need a wider device.
    """
    rows = []
    for index, length in enumerate(table.lengths):
        peak, density = table.peak_gm_id(index, vds, vsb)
        width = current / density
        if width > width_max:
            point = table.lookup(length, vds, vsb, density=current / width_max)
            rows.append((float(length), point["gm_id"], width_max))
        else:
            rows.append((float(length), peak, width))
    return rows


def best_report(folder, name, current, vds, corners, width_max=100e-6, vsb=0.0, limits=kit.LIMITS):
    """Lines giving, per corner, the peak gm/ID over every length and the best one within width_max."""
    lines = [f"{name} at {current * 1e6:g} uA per device, VDS {vds:g} V, VSB {vsb:g} V, width at most {width_max * 1e6:g} um",
             f"{'corner':<20} {'peak gm/ID':>10} {'at L':>8} {'needs W':>10}   {'within W':>8} {'at L':>8} {'W':>8}"]
    for corner in corners:
        table = load(corner, name, folder, limits)
        peaks = [table.peak_gm_id(index, vds, vsb) for index in range(len(table.lengths))]
        top = max(range(len(peaks)), key=lambda index: (peaks[index][0], -index))
        best = max(best_gm_id(table, current, vds, vsb, width_max), key=lambda row: (row[1], -row[0]))
        lines.append(f"{corner:<20} {peaks[top][0]:>10.2f} {table.lengths[top] * 1e6:>6.2f}um {current / peaks[top][1] * 1e6:>8.1f}um"
                     f"   {best[1]:>8.2f} {best[0] * 1e6:>6.2f}um {best[2] * 1e6:>6.1f}um")
    return lines


def plot(folder, name, corners, output, vds=1.0, limits=kit.LIMITS):
    """gm/ID against current density at the shortest, a 1 um and the longest length, one line per corner."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.4))
    styles = ("-", "--", ":")
    for corner, style in zip(corners, styles):
        table = load(corner, name, folder, limits)
        picks = sorted({0, int(np.argmin(np.abs(table.lengths - 1e-6))), len(table.lengths) - 1})
        for index in picks:
            curves = table.curves(index, vds, 0.0)
            density = curves["ids"] / table.width
            ratio = _gm_id(curves)
            keep = density > 1e-4
            axes.semilogx(density[keep], ratio[keep], style, label=f"{corner}, L = {table.lengths[index] * 1e6:g} um")
    axes.set_xlabel("ID / W (A/m)")
    axes.set_ylabel("gm / ID (1/V)")
    axes.set_title(f"{name}, VDS = {vds:g} V, VSB = 0")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    pyplot.close(figure)
