"""Large-signal step response of the OTA as the follower of the reset state, from the gm/ID tables."""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


class FollowerError(ValueError):
    pass


class Curves:
    """Drain current of one device over VDS and VGS at VSB = 0, per metre of width, with a linear triode below
    the table's least VDS."""

    def __init__(self, table, length):
        index = int(np.argmin(np.abs(table.lengths - length)))
        if abs(table.lengths[index] - length) > 1e-9 * length:
            raise FollowerError(f"length {length:g} is not one of the {table.device} table's lengths")
        if abs(table.vsb[0]) > 1e-12:
            raise FollowerError(f"the {table.device} table does not start at VSB = 0")
        self.least = float(table.vds[0])
        self.interpolate = RegularGridInterpolator((table.vds, table.vgs), table.arrays["ids"][index, 0] / table.width,
                                                   bounds_error=False, fill_value=None)

    def __call__(self, vgs, vds):
        vgs = min(max(vgs, 0.0), float(self.interpolate.grid[1][-1]))
        if vds >= self.least:
            return float(self.interpolate((min(vds, float(self.interpolate.grid[0][-1])), vgs)))
        return float(self.interpolate((self.least, vgs))) * vds / self.least


def step_response(integrator, corner_name, vdd, tables, detector, step, span=None):
    """OUT after a rising step of VINTREF with the reset switch closed, as (times, OUT) from the step on.

    The OTA is reduced to OUT (with IN, the detector and the wiring, which the switch joins to it), the voltage
    across C_c and the first stage's output D2. The pair steers its tail current as tanh of the input
    difference, the mirror passes M1's current to D2, and M6 and M7 take their currents from the tables. D2
    must fall before M6 lets go of OUT, and on its way back it lets OUT run ahead, which the slew formula of
    the sizing leaves out.
    """
    devices = integrator["devices"]
    values = integrator["corners"][corner_name]
    nodes = values["nodes"]
    slew = values["slew"]
    nmos, pmos = tables[NMOS], tables[PMOS]

    def width(name):
        return devices[name]["w"] * devices[name]["m"]

    mirror = Curves(nmos, devices["M4"]["l"])
    second = Curves(nmos, devices["M6"]["l"])
    source = Curves(pmos, devices["M7"]["l"])
    reference = nodes["OUT"]
    source_gate = vdd - nodes["VBP"]
    tail = Curves(pmos, devices["M5"]["l"])(source_gate, vdd - nodes["TAIL"]) * width("M5")
    gm_id = values["gm1"] / (tail / 2)

    def pushed(out):
        return source(source_gate, vdd - out) * width("M7")

    def pulled(gate, out):
        return second(gate, out) * width("M6")

    # the rest point: D2 where M6 takes what M7 gives, and the mirror's output normalised to it there
    balance = pushed(reference)
    try:
        rest = brentq(lambda gate: pulled(gate, reference) - balance, 0.0, vdd)
    except ValueError:
        raise FollowerError(f"M6 cannot take M7's {balance * 1e6:.2f} uA at {corner_name}") from None
    diode = nodes["D1"]
    at_rest = mirror(diode, rest)

    def operating(table, name, vgs, vds):
        return table.at_bias(devices[name]["l"], vgs, max(vds, table.vds[0]), 0.0)

    drain_m6 = operating(nmos, "M6", rest, reference)
    drain_m7 = operating(pmos, "M7", source_gate, vdd - reference)
    load = detector + slew["output_load"] + drain_m6["cjd"] * width("M6") + drain_m7["cjd"] * width("M7")
    node = (drain_m6["cgg"] * width("M6") + operating(nmos, "M4", diode, rest)["cjd"] * width("M4")
            + operating(pmos, "M2", nodes["TAIL"] - nodes["D1"], nodes["TAIL"] - rest)["cjd"] * width("M2"))
    compensation = values["compensation_capacitance"]
    resistance = values["nulling_resistance"]
    top = reference + step

    def derivative(_, state):
        out, across, gate = state
        first = tail / 2 * (1 + math.tanh((top - out) * gm_id / 2))
        into_gate = (out - across - gate) / resistance
        drawn = first * mirror(diode, gate) / at_rest
        return [(pushed(out) - pulled(gate, out) - into_gate) / load, into_gate / compensation,
                (tail - first + into_gate - drawn) / node]

    if span is None:
        span = 6 * step / min(tail / compensation, balance / (load + compensation))
    solution = solve_ivp(derivative, (0.0, span), [reference, reference - rest, rest], method="LSODA",
                         max_step=span / 2000, rtol=1e-6, atol=[1e-7, 1e-7, 1e-7])
    if not solution.success:
        raise FollowerError(f"the follower step at {corner_name} did not integrate: {solution.message}")
    return solution.t, solution.y[0]


def slope(times, out, step, shares):
    """Mean slope of OUT between two shares of the step, from its starting value."""
    base = float(out[0])
    found = []
    for share in shares:
        level = base + share * step
        above = np.nonzero(out >= level)[0]
        if not len(above) or above[0] == 0:
            raise FollowerError(f"the modelled OUT never reaches {100 * share:g} % of the step")
        index = above[0]
        found.append(times[index - 1] + (level - out[index - 1]) * (times[index] - times[index - 1]) / (out[index] - out[index - 1]))
    return (shares[1] - shares[0]) * step / (found[1] - found[0])
