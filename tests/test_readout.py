import math

import numpy as np
import pytest

from aruslope import readout

PACKET = 50e-15
FREQUENCY = 10e6
UNIT = PACKET * FREQUENCY
PERIOD = 1 / FREQUENCY


# regular train, one pump every 104 cycles
def test_regular_train_in_both_modes():
    stamps = list(range(0, 5000, 104))

    # Frames of 1000 cycles hold the stamps 0..936, 1040..1976, 2080..2912 and 3016..3952.
    assert readout.frames(stamps, 1000, count=4) == [(10, 0, 936), (10, 1040, 1976), (9, 2080, 2912), (10, 3016, 3952)]

    # Mode 2 gives 9 * UNIT / 936 and 8 * UNIT / 832, both UNIT / 104.
    assert readout.restart(stamps, 1000, PACKET, FREQUENCY, count=4) == pytest.approx([UNIT / 104] * 4, rel=1e-12)

    # Mode 1, frame 1: phi = (1000 - 936) / 104, reading (10 - 64 / 104) * UNIT / 976 = UNIT / 104.
    # Frame 2: phi = 24 / 104, (9 - 24 / 104) * UNIT / 912. Frame 3: phi = 88 / 104, (10 - 88 / 104) * UNIT / 952.
    # Frame 0 has no earlier pump and falls back to 9 * UNIT / 936.
    readings = readout.continuous(stamps, 1000, PACKET, FREQUENCY, count=4)
    assert readings == pytest.approx([UNIT / 104] * 4, rel=1e-12)
    assert UNIT / 104 == pytest.approx(4.8077e-9, rel=1e-4)


def test_start_and_count_select_the_frames():
    stamps = list(range(0, 5000, 104))
    assert readout.frames(stamps, 1000, start=1000, count=2) == [(10, 1040, 1976), (9, 2080, 2912)]
    assert readout.frames(stamps, 1000) == readout.frames(stamps, 1000, count=5)
    assert readout.continuous(stamps, 1000, PACKET, FREQUENCY, start=2000, count=1) == pytest.approx([UNIT / 104])


# frames with one pump or none
def test_single_pump_frame():
    stamps = [100, 1500, 2900]
    assert readout.frames(stamps, 1000, count=3) == [(1, 100, 100), (1, 1500, 1500), (1, 2900, 2900)]
    assert readout.restart(stamps, 1000, PACKET, FREQUENCY, count=3) == [None, None, None]

    # Frame 1: phi = 900 / 1400, reading (1 - 900 / 1400) * UNIT / 500 = UNIT / 1400.
    readings = readout.continuous(stamps, 1000, PACKET, FREQUENCY, count=3)
    assert readings[0] is None
    assert readings[1:] == pytest.approx([UNIT / 1400, UNIT / 1400], rel=1e-12)


def test_empty_frame_is_read_from_its_neighbours():
    # Unequal gaps on each side of the empty frame: 100 before its start, 500 after its end.
    stamps = [900, 2500]
    assert readout.frames(stamps, 1000, count=3) == [(1, 900, 900), (0, None, None), (1, 2500, 2500)]
    assert readout.restart(stamps, 1000, PACKET, FREQUENCY, count=3) == [None, None, None]
    readings = readout.continuous(stamps, 1000, PACKET, FREQUENCY, count=3)
    assert readings[0] is None
    assert readings[1] == pytest.approx(UNIT / 1600, rel=1e-12)
    assert readings[2] == pytest.approx(UNIT / 1600, rel=1e-12)

    mirrored = [500, 2100]
    assert readout.continuous(mirrored, 1000, PACKET, FREQUENCY, count=3)[1] == pytest.approx(UNIT / 1600, rel=1e-12)


def test_empty_frame_without_a_later_or_earlier_pump_gives_none():
    assert readout.continuous([100], 1000, PACKET, FREQUENCY, count=2) == [None, None]
    assert readout.continuous([1500], 1000, PACKET, FREQUENCY, count=2) == [None, None]


def test_edge_on_a_frame_boundary_belongs_to_the_later_frame():
    stamps = [0, 1000, 1500]
    assert readout.frames(stamps, 1000) == [(1, 0, 0), (2, 1000, 1500)]
    assert readout.restart(stamps, 1000, PACKET, FREQUENCY) == [None, pytest.approx(UNIT / 500)]

    # phi = 1 at the boundary, so mode 1 reads (2 - 1) * UNIT / 500 as well.
    assert readout.continuous(stamps, 1000, PACKET, FREQUENCY)[1] == pytest.approx(UNIT / 500)

    # A single pump on the boundary reads one packet over the gap to the pump before it.
    assert readout.continuous([0, 1000, 2500], 1000, PACKET, FREQUENCY, count=2)[1] == pytest.approx(UNIT / 1000)
    assert readout.frames([999, 1000], 1000) == [(1, 999, 999), (1, 1000, 1000)]


def test_frame_count_must_be_given_without_pumps():
    with pytest.raises(readout.ReadoutError, match="frame count must be given"):
        readout.frames([], 1000)
    with pytest.raises(readout.ReadoutError, match="frame count must be given"):
        readout.frames([100], 1000, start=1000)
    assert readout.frames([], 1000, count=2) == [(0, None, None), (0, None, None)]


# stamps from edge times
def test_stamps_count_clock_rising_edges():
    clock = [k * PERIOD for k in range(100)]
    pumps = [k * PERIOD + PERIOD / 2 + 1e-9 for k in (3, 5, 10)]
    assert readout.stamps(pumps, clock) == [3, 5, 10]
    assert readout.stamps(np.array(pumps), np.array(clock)) == [3, 5, 10]

    # at or before the pump edge, and the last cycle runs one period past the last edge
    assert readout.stamps([7 * PERIOD], clock) == [7]
    assert readout.stamps([clock[0]], clock) == [0]
    assert readout.stamps([clock[-1] + 0.99 * PERIOD], clock) == [99]
    assert readout.stamps([], clock) == []

    with pytest.raises(readout.ReadoutError, match="after the last clock cycle"):
        readout.stamps([clock[-1] + (clock[-1] - clock[-2])], clock)


@pytest.mark.parametrize("pumps, message", [
    ([5.51e-7, 3.51e-7], "not sorted"),
    ([3.51e-7, 3.51e-7], "repeats"),
    ([3.51e-7, math.nan], "finite"),
    ([3.51e-7, "5.51e-7"], "number"),
    ([None], "number"),
    (None, "sequence"),
    ("3.51e-7", "sequence"),
    ([-1e-9], "before the first clock edge"),
    ([100 * PERIOD + 1e-12], "after the last clock cycle"),
    ([3.51e-7, 3.9e-7], "same clock cycle"),
])
def test_garbled_pump_edges_fail(pumps, message):
    clock = [k * PERIOD for k in range(100)]
    with pytest.raises(readout.ReadoutError, match=message):
        readout.stamps(pumps, clock)


@pytest.mark.parametrize("clock, message", [
    ([], "at least two"),
    ([0.0], "at least two"),
    ([0.0, 2e-7, 1e-7], "not sorted"),
    ([0.0, 1e-7, 1e-7], "repeats"),
    ([0.0, math.inf], "finite"),
    ([0.0, True], "number"),
])
def test_garbled_clock_edges_fail(clock, message):
    with pytest.raises(readout.ReadoutError, match=message):
        readout.stamps([], clock)


@pytest.mark.parametrize("stamps, length, start, count, message", [
    ([5, 3], 1000, 0, 1, "not sorted"),
    ([3, 3], 1000, 0, 1, "repeats"),
    ([3, 4.5], 1000, 0, 1, "whole number"),
    ([-1, 3], 1000, 0, 1, "at least 0"),
    ([3, math.nan], 1000, 0, 1, "whole number"),
    (None, 1000, 0, 1, "sequence"),
    ([3], 0, 0, 1, "frame length"),
    ([3], -1000, 0, 1, "frame length"),
    ([3], None, 0, 1, "frame length"),
    ([3], 1000, -1, 1, "frame start"),
    ([3], 1000, 0, 0, "frame count"),
])
def test_garbled_stamps_and_frames_fail(stamps, length, start, count, message):
    for read in (readout.frames, lambda *arguments: readout.continuous(arguments[0], arguments[1], PACKET, FREQUENCY,
                                                                        arguments[2], arguments[3])):
        with pytest.raises(readout.ReadoutError, match=message):
            read(stamps, length, start, count)


@pytest.mark.parametrize("packet, frequency", [(0.0, FREQUENCY), (-PACKET, FREQUENCY), (math.nan, FREQUENCY),
                                               (PACKET, None), (PACKET, "10e6")])
def test_garbled_packet_or_clock_frequency_fails(packet, frequency):
    with pytest.raises(readout.ReadoutError):
        readout.restart([0, 104], 1000, packet, frequency)
    with pytest.raises(readout.ReadoutError):
        readout.continuous([0, 104], 1000, packet, frequency)
    with pytest.raises(readout.ReadoutError):
        readout.series([0, 104], 0, 1000, packet, frequency)


# one interval over consecutive frames
def test_series_interpolates_at_its_start():
    stamps = list(range(0, 5000, 104))

    # Pumps 1040..4992, phi = (1000 - 936) / 104, (39 - 64 / 104) * UNIT / 3992 = UNIT / 104.
    result = readout.series(stamps, 1000, 5000, PACKET, FREQUENCY)
    assert result.pumps == 39
    assert result.reading == pytest.approx(UNIT / 104, rel=1e-12)
    assert result.resolution == pytest.approx(UNIT / 4000)

    # no earlier pump: 48 * UNIT / 4992
    assert readout.series(stamps, 0, 5000, PACKET, FREQUENCY).reading == pytest.approx(UNIT / 104, rel=1e-12)


def test_series_without_pumps_reads_zero_with_its_bound():
    result = readout.series([100, 9000], 1000, 5000, PACKET, FREQUENCY)
    assert (result.reading, result.pumps) == (0.0, 0)
    assert result.resolution == pytest.approx(UNIT / 4000)


def test_series_with_one_pump_and_none_before_it_fails():
    with pytest.raises(readout.ReadoutError, match="one pump and none before it"):
        readout.series([2000], 1000, 5000, PACKET, FREQUENCY)
    assert readout.series([500, 2000], 1000, 5000, PACKET, FREQUENCY).reading == pytest.approx(UNIT / 1500)


@pytest.mark.parametrize("start, stop", [(1000, 1000), (1000, 999), (-1, 1000), (0, 1e3 + 0.5), (None, 1000)])
def test_series_with_a_garbled_interval_fails(start, stop):
    with pytest.raises(readout.ReadoutError):
        readout.series([0, 104], start, stop, PACKET, FREQUENCY)


# ideal pump train
def test_train_matches_the_hand_train():
    assert readout.train(UNIT / 104, PACKET, FREQUENCY, 5000) == list(range(0, 5000, 104))


def test_train_mean_rate_and_recharge_cycle():
    current = 4.7e-9
    pumps = readout.train(current, PACKET, FREQUENCY, 100000)

    # The charge at edge k is k * 0.0094 packets less the pumps so far, so the count is 1 + floor(99999 * 0.0094).
    assert len(pumps) == 1 + math.floor(99999 * current / FREQUENCY / PACKET)
    assert (len(pumps) - 1) * PACKET * FREQUENCY / (pumps[-1] - pumps[0]) == pytest.approx(current, rel=2e-3)
    assert min(np.diff(pumps)) >= 2


def test_train_starting_charge():
    # 2.5 packets at zero current give three pumps, one every second cycle.
    assert readout.train(0.0, PACKET, FREQUENCY, 20, charge=2.5 * PACKET) == [0, 2, 4]

    # Half a packet short at 0.01 packet per cycle: the first pump comes at edge 50.
    assert readout.train(0.01 * UNIT, PACKET, FREQUENCY, 60, charge=-PACKET / 2) == [50]


def test_train_near_full_scale_pumps_every_second_cycle():
    full_scale = UNIT / 2
    assert readout.train(0.999 * full_scale, PACKET, FREQUENCY, 400, charge=PACKET / 2) == list(range(0, 400, 2))
    assert readout.train(full_scale * (1 - 1e-9), PACKET, FREQUENCY, 400, charge=PACKET / 2) == list(range(0, 400, 2))

    # From zero charge the packet at edge 0 leaves 0.001 packet missing at edge 2, so the train starts late.
    assert readout.train(0.999 * full_scale, PACKET, FREQUENCY, 400) == [0] + list(range(3, 400, 2))
    with pytest.raises(readout.ReadoutError, match="full scale"):
        readout.train(full_scale, PACKET, FREQUENCY, 400)
    with pytest.raises(readout.ReadoutError, match="full scale"):
        readout.train(full_scale * (1 + 1e-9), PACKET, FREQUENCY, 400)


@pytest.mark.parametrize("current, packet, frequency, cycles, charge", [
    (1e-9, 0.0, FREQUENCY, 100, 0.0),
    (1e-9, -PACKET, FREQUENCY, 100, 0.0),
    (math.nan, PACKET, FREQUENCY, 100, 0.0),
    (math.inf, PACKET, FREQUENCY, 100, 0.0),
    (-1e-9, PACKET, FREQUENCY, 100, 0.0),
    (1e-9, PACKET, math.inf, 100, 0.0),
    (1e-9, PACKET, FREQUENCY, 0, 0.0),
    (1e-9, PACKET, FREQUENCY, 100.5, 0.0),
    (1e-9, PACKET, FREQUENCY, 100, math.nan),
    ("1e-9", PACKET, FREQUENCY, 100, 0.0),
])
def test_train_refuses_garbled_input(current, packet, frequency, cycles, charge):
    with pytest.raises(readout.ReadoutError):
        readout.train(current, packet, frequency, cycles, charge)
