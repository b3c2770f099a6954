"""Layout symmetry check of a built cell against its generator's placement record."""

import argparse
import collections
import dataclasses
import itertools
import json
import math
import sys
from pathlib import Path

import klayout.db as db

# the generators store each device's role under GDS property 1
ROLE = 1
DUMMY = "dummy"
CAPACITORS = {"cmim"}
TRANSISTORS = {"nmos", "pmos", "nmosHV", "pmosHV"}
TOLERANCE = 5.0          # nm, one step of the drawing grid


@dataclasses.dataclass(frozen=True)
class Finding:
    cell: str
    rule: str
    message: str

    def __str__(self):
        return f"{self.cell}: {self.message}"


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    role: str
    origin: tuple
    centre: tuple


@dataclasses.dataclass
class Result:
    cell: str
    findings: list
    sites: int = 0
    groups: int = 0
    matched: int = 0
    worst: tuple = None
    dummies: dict = dataclasses.field(default_factory=dict)

    def summary(self):
        if self.findings:
            count = len(self.findings)
            return f"{self.cell}: failed with {count} finding{'s' if count > 1 else ''}"
        if self.worst is None:
            centring = "no centred groups"
        else:
            centring = f"worst centroid offset {self.worst[0]:.1f} nm ({self.worst[1]})"
        return (f"{self.cell}: clean, {self.sites} array sites, {self.groups} capacitor groups and {self.matched} matched "
                f"groups, {centring}, {self.dummies.get('capacitor', 0)} capacitor and "
                f"{self.dummies.get('transistor', 0)} transistor dummies as placed")


def record_path(gds_path):
    gds_path = Path(gds_path)
    return gds_path.with_name(f"{gds_path.stem}.placement.json")


def write_record(gds_path, cell, capacitor_dummies, transistor_dummies, units=None):
    """Write the placement record beside a GDS: the cell, its dummy counts and optionally the units of each role."""
    record = {"cell": cell, "dummies": {"capacitor": capacitor_dummies, "transistor": transistor_dummies}}
    if units is not None:
        record["units"] = dict(sorted(units.items()))
    path = record_path(gds_path)
    path.write_text(json.dumps(record, indent=2) + "\n")
    return path


def read_record(path):
    """The record as a dict, or a message saying why it cannot be used."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        return None, f"no placement record {path}; rebuild the layout"
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        return None, f"placement record {path} is unreadable ({error})"

    def count(value):
        return isinstance(value, int) and not isinstance(value, bool) and value >= 0

    if not isinstance(record, dict) or not isinstance(record.get("cell"), str) or not record["cell"]:
        return None, f"placement record {path} names no cell"
    dummies = record.get("dummies")
    if not isinstance(dummies, dict) or set(dummies) != {"capacitor", "transistor"} or not all(map(count, dummies.values())):
        return None, f"placement record {path} does not give the capacitor and transistor dummy counts as whole numbers"
    units = record.get("units", {})
    if not isinstance(units, dict) or not all(isinstance(role, str) and count(value) for role, value in units.items()):
        return None, f"placement record {path} lists units that are not counts by role"
    return record, None


def kind_of(cell):
    name = cell.name.split("$")[0]
    if name in CAPACITORS:
        return "capacitor"
    if name in TRANSISTORS:
        return "transistor"
    return name


def devices_of(cell, note):
    """Every device instance of the cell, one per element of an instance array; a device is a leaf cell."""
    found = []
    for instance in cell.each_inst():
        child = instance.cell
        if child.child_cells() > 0:
            continue
        role = instance.property(ROLE)
        if not isinstance(role, str) or not role:
            for trans in instance.cell_inst.each_cplx_trans():
                note("role", f"{child.name} at ({trans.disp.x}, {trans.disp.y}) nm has no role as property {ROLE}")
            continue
        box = child.bbox()
        for trans in instance.cell_inst.each_cplx_trans():
            placed = box.transformed(trans)
            centre = ((placed.left + placed.right) / 2, (placed.bottom + placed.top) / 2)
            found.append(Device(kind_of(child), role, (trans.disp.x, trans.disp.y), centre))
    return found


def distance(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1])


def mean(points):
    points = list(points)
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def axis(values):
    """Grid positions from the smallest to the largest value at the smallest step, or None when a value is off it."""
    values = sorted(set(values))
    if len(values) == 1:
        return values
    step = min(b - a for a, b in zip(values, values[1:]))
    if any((value - values[0]) % step for value in values):
        return None
    return list(range(values[0], values[-1] + 1, step))


def check_array(units, note, tolerance):
    """Ring and centroids of the capacitor array; returns its site count and each group's offset from the centre."""
    sites = collections.defaultdict(list)
    for unit in units:
        sites[unit.origin].append(unit.role)
    for (x, y), roles in sorted(sites.items()):
        if len(roles) > 1:
            note("array", f"capacitor units {', '.join(roles)} share the site ({x}, {y}) nm")
    columns, rows = axis(x for x, _ in sites), axis(y for _, y in sites)
    if columns is None or rows is None:
        note("array", "the capacitor units are not on one grid, so the array has no ring to check")
        return len(sites), []

    # ring
    for y in rows:
        for x in columns:
            if y not in (rows[0], rows[-1]) and x not in (columns[0], columns[-1]):
                continue
            held = sites.get((x, y), [])
            if held != [DUMMY]:
                what = ", ".join(held) if held else "no unit"
                note("ring", f"ring site ({x}, {y}) nm holds {what}, where the ring needs a dummy")

    # centroids
    centre = ((columns[0] + columns[-1]) / 2, (rows[0] + rows[-1]) / 2)
    groups = collections.defaultdict(list)
    for unit in units:
        if unit.role != DUMMY:
            groups[unit.role].append(unit.origin)
    offsets = sorted(((distance(mean(origins), centre), role) for role, origins in groups.items()), reverse=True)
    for offset, role in offsets:
        if offset > tolerance:
            note("centroid", f"{role} has its centroid {offset:.1f} nm from the array centre, over the {tolerance:g} nm "
                             "tolerance", offset)
    return len(columns) * len(rows), offsets


def check_matched(transistors, note, tolerance):
    """Centroids of the members of every matched group, and dummies at the row ends; returns each group's spread."""
    groups = collections.defaultdict(lambda: collections.defaultdict(list))
    for device in transistors:
        if device.role.startswith("match."):
            parts = device.role.split(".")
            if len(parts) != 3 or not all(parts[1:]):
                note("role", f"role {device.role} at {device.origin} nm is not match.GROUP.MEMBER")
                continue
            groups[parts[1]][parts[2]].append(device.centre)

    spreads = []
    for group, members in sorted(groups.items()):
        if len(members) < 2:
            note("centroid", f"matched group {group} has the one member {next(iter(members))}")
            continue
        centroids = {member: mean(centres) for member, centres in members.items()}
        spread, pair = max((distance(centroids[a], centroids[b]), (a, b)) for a, b in itertools.combinations(sorted(centroids), 2))
        spreads.append((spread, f"match.{group}"))
        if spread > tolerance:
            note("centroid", f"matched group {group} has members {pair[0]} and {pair[1]} with centroids {spread:.1f} nm "
                             f"apart, over the {tolerance:g} nm tolerance", spread)

    rows = collections.defaultdict(list)
    for device in transistors:
        rows[device.origin[1]].append(device)
    for y, row in sorted(rows.items()):
        if not any(device.role.startswith("match.") for device in row):
            continue
        row.sort(key=lambda device: device.origin[0])
        for end, device in (("left", row[0]), ("right", row[-1])):
            if device.role != DUMMY:
                note("row", f"device row at y = {y} nm ends on the {end} in {device.role}, not in a dummy")
    return sorted(spreads, reverse=True)


def inspect(gds_path, record=None, tolerance=TOLERANCE):
    """Check one built GDS against its placement record and return the result with its findings."""
    gds_path = Path(gds_path)
    record_file = Path(record) if record is not None else record_path(gds_path)
    findings = []
    loaded, problem = read_record(record_file)
    cell_name = loaded["cell"] if loaded else gds_path.stem
    result = Result(cell_name, findings)
    ranked = []

    def note(rule, message, size=None):
        finding = Finding(cell_name, rule, message)
        if size is None:
            findings.append(finding)
        else:
            ranked.append((size, finding))

    if problem:
        note("input", problem)
    layout = db.Layout()
    try:
        if not gds_path.is_file():
            raise OSError("no such file")
        layout.read(str(gds_path))
    except (OSError, RuntimeError) as error:
        note("input", f"cannot read {gds_path} ({str(error).strip()})")
        return result
    if not layout.has_cell(cell_name):
        note("input", f"{gds_path} has no cell {cell_name}")
        return result

    devices = devices_of(layout.cell(cell_name), note)
    by_kind = collections.defaultdict(list)
    for device in devices:
        by_kind[device.kind].append(device)
        if device.role == "cap.":
            note("role", f"role cap. at {device.origin} nm names no group")
        if device.role.startswith("cap.") and device.kind != "capacitor":
            note("role", f"{device.role} at {device.origin} nm is a {device.kind}, not a capacitor unit")
        if device.role.startswith("match.") and device.kind != "transistor":
            note("role", f"{device.role} at {device.origin} nm is a {device.kind}, not a transistor")
        if device.role == DUMMY and device.kind not in ("capacitor", "transistor"):
            note("role", f"the dummy at {device.origin} nm is a {device.kind}, which the record cannot count")

    units = [device for device in by_kind["capacitor"] if device.role == DUMMY or device.role.startswith("cap.")]
    offsets = []
    if units:
        result.sites, offsets = check_array(units, note, tolerance)
    result.groups = len(offsets)
    spreads = check_matched(by_kind["transistor"], note, tolerance)
    result.matched = len(spreads)
    ranked.sort(key=lambda pair: -pair[0])
    findings.extend(finding for _, finding in ranked)
    worst = sorted(offsets + spreads, reverse=True)
    result.worst = worst[0] if worst else None

    # counts against the placement
    if loaded:
        for kind in ("capacitor", "transistor"):
            drawn = sum(1 for device in by_kind[kind] if device.role == DUMMY)
            placed = loaded["dummies"][kind]
            result.dummies[kind] = drawn
            if drawn != placed:
                note("count", f"{drawn} {kind} {'dummy' if drawn == 1 else 'dummies'} in the GDS against {placed} in the "
                              "placement record")
        listed = loaded.get("units")
        if listed is not None:
            drawn = collections.Counter(device.role for device in devices
                                        if device.role.startswith("cap.") or device.role.startswith("match."))
            for role in sorted(set(listed) | set(drawn)):
                if drawn.get(role, 0) != listed.get(role, 0):
                    count = drawn.get(role, 0)
                    note("count", f"{count} {role} {'unit' if count == 1 else 'units'} in the GDS against "
                                  f"{listed.get(role, 0)} in the placement record")
    return result


def check(gds_path, record=None, tolerance=TOLERANCE):
    """Findings of one built GDS; an empty list is clean."""
    return inspect(gds_path, record, tolerance).findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aruslope.layout.symmetry")
    parser.add_argument("gds", nargs="+", help="built GDS, each with CELL.placement.json beside it")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="centroid tolerance in nm")
    args = parser.parse_args(argv)
    if not args.tolerance >= 0:
        parser.error(f"the tolerance is {args.tolerance:g} nm, and it cannot be negative")

    failed = False
    for path in args.gds:
        result = inspect(path, tolerance=args.tolerance)
        for finding in result.findings:
            print(finding)
        print(result.summary())
        failed = failed or bool(result.findings)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
