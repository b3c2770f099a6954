"""Device currents, capacitances and gate delays from the gm/ID tables, for the clocked cells."""

import dataclasses
import functools

import numpy as np

from .. import gmid

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
# points over a swing where a capacitance is averaged
SWING_POINTS = 13


class TimingError(ValueError):
    pass


def _length_bracket(table, length):
    """The two table lengths around a gate length and the weight of the upper one, linear in 1/L."""
    lengths = table.lengths
    if not lengths[0] * (1 - 1e-9) <= length <= lengths[-1] * (1 + 1e-9):
        raise TimingError(f"gate length {length * 1e6:g} um is outside the {table.device} table "
                          f"({lengths[0] * 1e6:g} to {lengths[-1] * 1e6:g} um)")
    upper = int(np.clip(np.searchsorted(lengths, length * (1 - 1e-9)), 1, len(lengths) - 1))
    lower = upper - 1
    weight = (1 / length - 1 / lengths[lower]) / (1 / lengths[upper] - 1 / lengths[lower])
    return lengths[lower], lengths[upper], float(np.clip(weight, 0.0, 1.0))


@functools.lru_cache(maxsize=65536)
def bias(table, length, vgs, vds, vsb=0.0):
    """Every quantity of the table at one bias, per metre of width, for any length inside the table.

    Between two table lengths the values are interpolated in 1/L, which is exact for a current of a long
    device and close for the capacitances per width.
    """
    vds = max(vds, table.vds[0])
    vgs = min(max(vgs, table.vgs[0]), table.vgs[-1])
    lower, upper, weight = _length_bracket(table, length)
    try:
        first = table.at_bias(lower, vgs, vds, vsb)
        second = first if weight == 0 else table.at_bias(upper, vgs, vds, vsb)
    except gmid.TableError as error:
        raise TimingError(f"{table.device} at {table.corner}: {error}") from None
    return {key: (1 - weight) * first[key] + weight * second[key] for key in first}


def current(table, length, width, vgs, vds, vsb=0.0):
    return bias(table, length, vgs, vds, vsb)["ids"] * width


def effective_current(table, length, width, vdd, vsb=0.0):
    """Drive current of a device that switches a node through half the supply, from the mean of the
    current at full gate drive and half drain voltage and at half gate drive and full drain voltage."""
    return 0.5 * (current(table, length, width, vdd, vdd / 2, vsb) + current(table, length, width, vdd / 2, vdd, vsb))


def gate_capacitance(table, length, width, vdd):
    """Gate charge over a full swing of the gate divided by the swing, with the drain at half supply.

    The drain overlap counts twice, because in a gate that switches the drain moves against the gate."""
    return _gate_per_width(table, length, vdd) * width


def junction_capacitance(table, length, width, vdd, terminal="cjd"):
    """Junction capacitance of a drain or source that swings over the supply, averaged over the swing."""
    return _junction_per_width(table, length, vdd, terminal) * width


# the tables are kept alive by the gm/ID cache, so a table object is a safe key
@functools.lru_cache(maxsize=4096)
def _gate_per_width(table, length, vdd):
    values = [bias(table, length, vgs, vdd / 2) for vgs in np.linspace(0.0, vdd, SWING_POINTS)]
    return float(np.mean([value["cgg"] + value["cgsol"] + 2 * value["cgdol"] for value in values]))


@functools.lru_cache(maxsize=4096)
def _junction_per_width(table, length, vdd, terminal):
    return float(np.mean([bias(table, length, vdd / 2, vds)[terminal] for vds in np.linspace(table.vds[0], vdd, SWING_POINTS)]))


@dataclasses.dataclass(frozen=True)
class Stage:
    """One switching stage: the network that pulls its output and the load on it."""

    name: str
    model: str
    length: float
    width: float
    load: float
    stack: int = 1

    def delay(self, tables, vdd):
        """50 % to 50 % delay of the stage, C V / (2 I_eff) with a stack taken as one device of the summed length."""
        drive = effective_current(tables[self.model], self.length * self.stack, self.width, vdd)
        if not drive > 0:
            raise TimingError(f"stage {self.name} has no drive current at {tables[self.model].corner}")
        return self.load * vdd / (2 * drive)


def path_delay(stages, tables, vdd):
    return sum(stage.delay(tables, vdd) for stage in stages)

