"""Small-signal loop gain by nodal analysis, with the same probe as the loop-gain bench."""

import math

import numpy as np

GROUND = "0"


class LoopError(ValueError):
    pass


class Network:
    """A linear small-signal network: conductances, capacitors, transconductors and admittances given as functions."""

    def __init__(self):
        self.nodes = {}
        self.elements = []

    def index(self, name):
        if name == GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def conductance(self, first, second, value):
        self.elements.append(("y", self.index(first), self.index(second), lambda s, value=value: value))

    def capacitance(self, first, second, value):
        self.elements.append(("y", self.index(first), self.index(second), lambda s, value=value: s * value))

    def admittance(self, first, second, function):
        self.elements.append(("y", self.index(first), self.index(second), function))

    def transconductance(self, out_plus, out_minus, control_plus, control_minus, value):
        """A current value * (v(control_plus) - v(control_minus)) from out_plus through the source to out_minus."""
        self.elements.append(("g", self.index(out_plus), self.index(out_minus),
                              (self.index(control_plus), self.index(control_minus), value)))

    def charges(self, names, matrix):
        """Capacitances between several nodes as a matrix, i = s C v, which need not be reciprocal."""
        self.elements.append(("c", [self.index(name) for name in names], None, np.asarray(matrix, dtype=float)))

    def mos(self, drain, gate, source, bulk, point):
        """A transistor at its operating point, in SI units.

        point holds gm, gds and gmb, the intrinsic capacitances as PSP gives them (c_xy = -dQx/dVy for the
        drain, gate and source rows), the overlaps cgsol and cgdol, and the junctions cjd and cjs.
        """
        self.transconductance(drain, source, gate, source, point["gm"])
        self.transconductance(drain, source, bulk, source, point["gmb"])
        self.conductance(drain, source, point["gds"])
        c = point["intrinsic"]
        rows = [
            [c["cdg"] + c["cds"] + c["cdb"], -c["cdg"], -c["cds"], -c["cdb"]],
            [-c["cgd"], c["cgg"], -c["cgs"], -(c["cgg"] - c["cgd"] - c["cgs"])],
            [-c["csd"], -c["csg"], c["csg"] + c["csd"] + c["csb"], -c["csb"]],
        ]
        # the bulk charge makes the total zero
        rows.append([-sum(row[column] for row in rows) for column in range(4)])
        self.charges([drain, gate, source, bulk], rows)
        self.capacitance(gate, source, point["cgsol"])
        self.capacitance(gate, drain, point["cgdol"])
        self.capacitance(drain, bulk, point["cjd"])
        self.capacitance(source, bulk, point["cjs"])

    def _matrices(self, s, extra):
        """The nodal matrix at every complex frequency of s, with extra rows and columns left at zero."""
        size = len(self.nodes) + extra
        matrices = np.zeros((len(s), size, size), dtype=complex)
        for kind, first, second, value in self.elements:
            if kind == "y":
                admittance = np.broadcast_to(value(s), s.shape)
                for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
                    if row is not None and column is not None:
                        matrices[:, row, column] += sign * admittance
            elif kind == "c":
                for row, node in enumerate(first):
                    for column, other in enumerate(first):
                        if node is not None and other is not None:
                            matrices[:, node, other] += s * value[row, column]
            else:
                control_plus, control_minus, gain = value
                for row, row_sign in ((first, 1), (second, -1)):
                    for column, column_sign in ((control_plus, 1), (control_minus, -1)):
                        if row is not None and column is not None:
                            matrices[:, row, column] += row_sign * column_sign * gain
        return matrices

    def loop_gain(self, frequencies, returning, forward):
        """Loop gain at each frequency, broken between returning and forward by Tian's double injection.

        A 0 V source from returning to forward carries the loop; the voltage run sets it to 1 V and the current
        run injects 1 A into forward. T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(returning) / v(forward)
        and Ti = -i / (1 + i), where i flows from returning through the source to forward, as ngspice counts
        the current of a voltage source.
        """
        first, second = self.index(returning), self.index(forward)
        if first is None or second is None:
            raise LoopError("the probe cannot sit on ground")
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        branch = len(self.nodes)
        matrices = self._matrices(2j * math.pi * frequencies, 1)
        matrices[:, first, branch] += 1
        matrices[:, second, branch] -= 1
        matrices[:, branch, first] += 1
        matrices[:, branch, second] -= 1
        sources = np.zeros((len(frequencies), branch + 1, 2), dtype=complex)
        sources[:, branch, 0] = 1
        sources[:, second, 1] = 1
        try:
            solution = np.linalg.solve(matrices, sources)
        except np.linalg.LinAlgError:
            raise LoopError("the network is singular in the swept range") from None
        voltage_ratio = -solution[:, first, 0] / solution[:, second, 0]
        through = solution[:, branch, 1]
        current_ratio = -through / (1 + through)
        return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequencies, gain):
    """Crossover frequency and phase margin of a loop gain sampled on rising frequencies.

    The crossover is where the magnitude falls through 1 for the last time, interpolated in log frequency and
    log magnitude; the phase is unwrapped from the lowest frequency, where a stable negative-feedback loop has
    its DC phase. A loop that never falls through 1, or that crosses 1 more than once, is refused.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequencies.ndim != 1 or len(frequencies) != len(gain) or len(frequencies) < 2:
        raise LoopError("the loop gain needs matching frequency and gain vectors of two points or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise LoopError("the frequencies must be positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("the loop gain is zero at some frequency")
    falls = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    rises = np.where((magnitude[:-1] < 1) & (magnitude[1:] >= 1))[0]
    if len(falls) == 0:
        raise LoopError("the loop gain never falls through 1 in the swept range")
    if len(falls) > 1 or len(rises) > 0:
        raise LoopError(f"the loop gain crosses 1 {len(falls) + len(rises)} times")
    index = falls[0]
    low, high = math.log(magnitude[index]), math.log(magnitude[index + 1])
    weight = low / (low - high)
    crossover = math.exp(math.log(frequencies[index]) + weight * (math.log(frequencies[index + 1]) - math.log(frequencies[index])))
    phase = np.unwrap(np.angle(gain))
    # a negative-feedback loop starts near 0 degrees here, since T carries the inversion
    phase = phase - 2 * math.pi * round(phase[0] / (2 * math.pi))
    at_crossover = phase[index] + weight * (phase[index + 1] - phase[index])
    return crossover, 180 + math.degrees(at_crossover)
