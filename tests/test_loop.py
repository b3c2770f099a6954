import math

import numpy as np
import pytest
from scipy.optimize import brentq

from aruslope.sizing import loop


def bilateral():
    """A transconductor loop with loads on both sides of the break, as in the check of Tian's probe."""
    network = loop.Network()
    network.conductance("b", "0", 1 / 20e3)
    network.capacitance("b", "0", 0.5e-12)
    network.transconductance("o", "0", "b", "0", 1e-3)
    network.conductance("o", "0", 1 / 100e3)
    network.capacitance("o", "0", 1e-12)
    network.conductance("o", "a", 1 / 10e3)
    network.conductance("a", "0", 1 / 50e3)
    network.capacitance("a", "0", 0.2e-12)
    return network


def broken(frequencies):
    """The same loop opened by hand: the forward side driven, the return side loaded by the forward input."""
    network = loop.Network()
    network.conductance("o", "0", 1 / 100e3)
    network.capacitance("o", "0", 1e-12)
    network.conductance("o", "a", 1 / 10e3)
    network.conductance("a", "0", 1 / 50e3 + 1 / 20e3)
    network.capacitance("a", "0", 0.2e-12 + 0.5e-12)
    gain = []
    for frequency in frequencies:
        matrix = network._matrices(np.array([2j * math.pi * frequency]), 0)[0]
        source = np.zeros(len(network.nodes), dtype=complex)
        source[network.index("o")] = -1e-3
        solution = np.linalg.solve(matrix, source)
        gain.append(-solution[network.index("a")])
    return np.array(gain)


# the probe against a loop opened by hand, and against ngspice's Tian run of the same loop
def test_probe_matches_the_loop_opened_by_hand():
    frequencies = np.logspace(3, 10, 71)
    gain = bilateral().loop_gain(frequencies, "a", "b")
    assert np.max(np.abs(gain / broken(frequencies) - 1)) < 1e-9
    # ngspice 45 with the Tian deck of the pump notes gave 11.494 at 1 kHz and 0.32322 at -149.89 degrees at 100 MHz
    assert abs(gain[0]) == pytest.approx(11.494, rel=1e-4)
    at = int(np.argmin(np.abs(frequencies - 1e8)))
    assert abs(gain[at]) == pytest.approx(0.32322, rel=1e-4)
    assert math.degrees(np.angle(gain[at])) == pytest.approx(-149.89, abs=0.01)


def test_probe_on_ground_is_refused():
    with pytest.raises(loop.LoopError, match="ground"):
        bilateral().loop_gain([1e6], "a", "0")


def two_poles(frequencies, dc, first, second):
    s = 1j * np.asarray(frequencies)
    return dc / ((1 + s / first) * (1 + s / second))


# crossover and margin against a hand calculation: A0 / ((1 + s/p1)(1 + s/p2))
def test_margins_of_two_poles():
    frequencies = np.logspace(2, 10, 801)
    gain = two_poles(frequencies, 1e4, 1e3, 1e7)
    crossover, margin = loop.margins(frequencies, gain)
    # |T| = 1 where (1 + f^2/p1^2)(1 + f^2/p2^2) = A0^2, and the margin is 180 - atan(f/p1) - atan(f/p2)
    exact = brentq(lambda f: (1 + (f / 1e3) ** 2) * (1 + (f / 1e7) ** 2) - 1e8, 1e5, 1e8)
    assert crossover == pytest.approx(exact, rel=2e-3)
    expected = 180 - math.degrees(math.atan(exact / 1e3)) - math.degrees(math.atan(exact / 1e7))
    assert margin == pytest.approx(expected, abs=0.05)


def test_margins_of_a_single_pole():
    frequencies = np.logspace(2, 9, 701)
    crossover, margin = loop.margins(frequencies, 1e3 / (1 + 1j * frequencies / 1e4))
    assert crossover == pytest.approx(1e7, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(1e3)), abs=0.01)


# a loop that never crosses, or crosses twice, and garbled vectors, must be refused
def test_no_crossover_is_refused():
    frequencies = np.logspace(2, 6, 41)
    with pytest.raises(loop.LoopError, match="never falls through 1"):
        loop.margins(frequencies, two_poles(frequencies, 1e6, 1e3, 1e9))


def test_two_crossovers_are_refused():
    frequencies = np.logspace(2, 10, 801)
    gain = two_poles(frequencies, 1e4, 1e3, 1e10) * (1 + 10 * np.exp(-((np.log10(frequencies) - 8) ** 2) / 0.01))
    with pytest.raises(loop.LoopError, match="crosses 1 3 times"):
        loop.margins(frequencies, gain)


@pytest.mark.parametrize("frequencies, gain, words", [
    ([1e3, 1e4], [2.0, np.nan], "not finite"),
    ([1e3], [2.0], "two points"),
    ([1e4, 1e3], [2.0, 0.5], "rising"),
    ([1e3, 1e4, 1e5], [2.0, 0.5], "matching"),
    ([1e3, 1e4], [2.0, 0.0], "zero"),
])
def test_garbled_loop_gain_is_refused(frequencies, gain, words):
    with pytest.raises(loop.LoopError, match=words):
        loop.margins(frequencies, gain)
