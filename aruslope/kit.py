"""Figures read from the IHP SG13G2 kit files, and the sign-off corners."""

import dataclasses
import os
import re
import tomllib
from pathlib import Path

LIMITS = Path("signoff/channel.limits.toml")


class KitError(RuntimeError):
    pass


def root():
    folder = os.environ.get("PDK_ROOT")
    if not folder:
        raise KitError("PDK_ROOT is not set")
    kit = Path(folder) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"{kit} does not exist")
    return kit


def models():
    return root() / "libs.tech" / "ngspice" / "models"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"
    res: str = "typ"


def corners(path=LIMITS):
    """The sign-off corners, as the locked limits file gives them."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: cannot read the corners ({error})") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("cap", "typ"), entry.get("res", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
    if not found:
        raise KitError(f"{path}: no [[corner]] entries")
    return found


def _section_params(text, section):
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text)
    if not match:
        raise KitError(f"section {section} not found")
    return dict(re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", match[1]))


def _number(expression):
    if not re.fullmatch(r"[0-9.eE+*\-]+", expression):
        raise KitError(f"cannot evaluate {expression!r}")
    value = 1.0
    for factor in expression.split("*"):
        value *= float(factor)
    return value


@dataclasses.dataclass(frozen=True)
class MimModel:
    """cap_cmim as the kit models it: C = area_density * w * l + perimeter_density * 2 (w + l)."""

    area_density: float
    perimeter_density: float

    def capacitance(self, width, length):
        return self.area_density * width * length + self.perimeter_density * 2 * (width + length)


def mim(cap_corner="typ"):
    """The cap_cmim model at one cap corner (typ, bcs or wcs)."""
    folder = models()
    corner_text = (folder / "cornerCAP.lib").read_text()
    params = _section_params(corner_text, f"cap_{cap_corner}")
    if "cap_carea" not in params:
        raise KitError(f"cornerCAP.lib section cap_{cap_corner} sets no cap_carea")
    area = _number(params["cap_carea"])
    model = re.search(r"(?im)^\.model\s+cmim_core\s+C\s*\((.*)\)", (folder / "capacitors_mod.lib").read_text())
    if not model:
        raise KitError("capacitors_mod.lib has no cmim_core model")
    fields = dict(re.findall(r"(\w+)=(\S+)", model[1]))
    if fields.get("CJ") != "cap_carea" or "CJSW" not in fields:
        raise KitError(f"cmim_core is not of the expected form: {model[1]}")
    # CJ is per um2 and CJSW per um, since the subcircuit passes w and l in um with scale=1
    return MimModel(area * 1e12, float(fields["CJSW"]) * 1e6)


@dataclasses.dataclass(frozen=True)
class PlateCoupling:
    """Coupling of TopMetal1 above Metal5, as the kit's extraction files give it.

    area is per m2 of overlap, edge per m of Metal5 edge under TopMetal1, and gap is the oxide from the
    top of Metal5 to the bottom of TopMetal1.
    """

    area: float
    edge: float
    gap: float


def _coefficient(text, pattern, what, path):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise KitError(f"{path} gives no {what}")
    try:
        return float(match[1])
    except ValueError:
        raise KitError(f"{path}: unparsed {what} {match[1]!r}") from None


def _itf_thickness(text, kind, name, path):
    match = re.search(rf"^\s*{kind}\s+{name}\s*\{{([^}}]*)\}}", text, re.MULTILINE)
    if not match:
        raise KitError(f"{path} has no {kind} {name}")
    thickness = re.search(r"THICKNESS\s*=\s*([0-9.eE+-]+)", match[1])
    if not thickness:
        raise KitError(f"{path}: {kind} {name} gives no THICKNESS")
    return float(thickness[1]) * 1e-6


def plate_coupling():
    """TopMetal1 to Metal5 coupling from the Magic extraction rules and the typical layer stack."""
    tech = root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    stack = root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    try:
        rules, layers = tech.read_text(), stack.read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's extraction files ({error})") from None

    # Magic's allm6 is TopMetal1; its figures are aF/um2 and aF/um
    area = _coefficient(rules, r"^\s*defaultoverlap\s+allm6\s+metal6\s+allm5\s+metal5\s+(\S+)\s*$", "TopMetal1 over Metal5 area coefficient", tech)
    edge = _coefficient(rules, r"^\s*defaultsideoverlap\s+allm5\s+metal5\s+allm6\s+metal6\s+(\S+)\s*$", "Metal5 edge to TopMetal1 coefficient", tech)

    # Metal5 sits at the bottom of the oxide listed above it
    gap = _itf_thickness(layers, "DIELECTRIC", "ox5", stack) - _itf_thickness(layers, "CONDUCTOR", "Metal5", stack)
    if gap <= 0:
        raise KitError(f"{stack}: Metal5 is thicker than the oxide around it")
    return PlateCoupling(area * 1e-18 / 1e-12, edge * 1e-18 / 1e-6, gap)


def typical(corners):
    """The typical-process corner, or the first corner where none is."""
    return next((corner for corner in corners if corner.process == "tt"), corners[0])


# Crossing corners of the plan, at which each block's shortest bench runs once outside CI. Only the
# process and the temperature matter to the transistor tables.
CROSSINGS = (
    Corner("slow_cold", "ss", 2.97, -20.0),
    Corner("fast_hot_low", "ff", 2.97, 85.0),
    Corner("slow_fast_passives", "ss", 3.3, 27.0, "bcs", "bcs"),
    Corner("fast_slow_passives", "ff", 3.3, 27.0, "wcs", "wcs"),
    Corner("skew_sf", "sf", 3.3, 27.0),
    Corner("skew_fs", "fs", 3.3, 27.0),
)


def gmid_corners(path=LIMITS):
    """The sign-off corners followed by the crossings."""
    found = corners(path)
    names = {corner.name for corner in found}
    return found + [corner for corner in CROSSINGS if corner.name not in names]


@dataclasses.dataclass(frozen=True)
class RppdModel:
    """The rppd resistor as the kit models it, at one res corner."""

    sheet: float
    kappa: float
    head: float
    contact: float
    width_offset: float
    tc1: float
    tc2: float
    contact_tc1: float

    def resistance(self, width, length, bends=0, temp=27.0):
        """Resistance of one rppd of drawn width and length in m, with bends, at temp in C."""
        effective_width = width + 0.006e-6
        effective_length = (bends + 1) * length + (2 / self.kappa * effective_width + self.head) * bends
        warm = temp - 27.0
        body = self.sheet * effective_length / (effective_width + self.width_offset) * (1 + self.tc1 * warm + self.tc2 * warm**2)
        return body + 2 * self.contact / width * (1 + self.contact_tc1 * warm)


def rppd(res_corner="typ"):
    """The rppd model at one res corner (typ, bcs or wcs)."""
    folder = models()
    corner = re.search(rf"(?ims)^\.lib\s+res_{re.escape(res_corner)}\s*$(.*?)^\.endl", (folder / "cornerRES.lib").read_text())
    sheet = corner and re.search(r"(?im)^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", corner[1])
    if not sheet:
        raise KitError(f"cornerRES.lib section res_{res_corner} sets no rsh_rppd")
    text = (folder / "resistors_mod.lib").read_text()
    body = re.search(r"(?ims)^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd", text)
    if not body:
        raise KitError("resistors_mod.lib has no rppd subcircuit")
    values = {}
    for name, number in re.findall(r"\b(\w+)\s*=\s*(-?[0-9.]+(?:[eE][+-]?\d+)?)(?![\w*/(])", body[1]):
        values.setdefault(name.lower(), float(number))
    missing = [name for name in ("kappa", "ps", "rzspec", "xw", "tc1", "tc2", "tc1rc") if name not in values]
    if missing:
        raise KitError(f"the rppd subcircuit gives no {', '.join(missing)}")
    return RppdModel(_number(sheet[1]), values["kappa"], values["ps"], values["rzspec"], values["xw"] * 1e-6,
                     values["tc1"], values["tc2"], values["tc1rc"])


@dataclasses.dataclass(frozen=True)
class MosMismatch:
    """Local mismatch of one hv device as the kit's Monte Carlo draws it for one instance.

    vth is in V um and factor (the mobility factor) in um, both divided by sqrt(m W L) with W L in um2;
    width and length are absolute spreads of the drawn size in m, drawn once per instance whatever its m.
    """

    vth: float
    factor: float
    width: float
    length: float


def mos_mismatch(device):
    """The mismatch figures of sg13_hv_nmos or sg13_hv_pmos from the kit's mismatch parameters."""
    prefix = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}.get(device)
    if prefix is None:
        raise KitError(f"no mismatch figures for {device!r}")
    path = models() / "sg13g2_moshv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path} ({error})") from None
    values = dict(re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", text))
    names = {"vth": "delvto", "factor": "factuo", "width": "dw", "length": "dl"}
    found = {}
    for field, suffix in names.items():
        key = f"{prefix}_{suffix}_mm"
        if key not in values:
            raise KitError(f"{path} sets no {key}")
        found[field] = _number(values[key])
    return MosMismatch(**found)
