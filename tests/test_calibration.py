import math

import pytest

from aruslope import calibration, readout

PACKET = 50e-15
FREQUENCY = 10e6
UNIT = PACKET * FREQUENCY
REFERENCE = 4.7e-9
LEAKAGE = 0.15e-9


# worked case S1, 0.15 nA of leakage at IN
@pytest.fixture(scope="module")
def leakage_case():
    zero = readout.train(LEAKAGE, PACKET, FREQUENCY, 102400)
    reference = readout.train(REFERENCE + LEAKAGE, PACKET, FREQUENCY, 6400)
    signal = readout.train(200e-9 + LEAKAGE, PACKET, FREQUENCY, 2000)
    return zero, reference, signal


def test_single_frame_cannot_resolve_the_offset(leakage_case):
    zero, _, _ = leakage_case

    # A 320 us frame between the pumps at 3334 and 6667 reads 0 with a bound of UNIT / 3200 = 0.156 nA.
    single = readout.series(zero, 3400, 6600, PACKET, FREQUENCY)
    assert (single.reading, single.pumps) == (0.0, 0)
    assert single.resolution == pytest.approx(0.15625e-9)

    with pytest.raises(calibration.CalibrationError, match=r"resolves only 156 pA, not the offset resolution of 10 pA"):
        calibration.offset(zero, 3400, 1, 3200, PACKET, FREQUENCY)


def test_consecutive_frames_calibrate_200_nanoamperes(leakage_case):
    zero, reference, signal = leakage_case

    # 32 frames of 3200 cycles hold the pumps 0..100000, 31 in all, so R0 = 30 * UNIT / 100000 = 0.15 nA.
    r0 = calibration.offset(zero, 0, 32, 3200, PACKET, FREQUENCY)
    assert r0.pumps == 31
    assert r0.reading == pytest.approx(LEAKAGE, rel=1e-3)
    assert r0.resolution == pytest.approx(UNIT / 102400)

    g = calibration.gain(reference, 3200, 3200, PACKET, FREQUENCY, r0.reading, REFERENCE)
    assert g == pytest.approx(1.0, abs=1e-3)
    rref = calibration.reference(reference, 3200, 3200, PACKET, FREQUENCY, REFERENCE)
    calibrated = calibration.Calibration(r0.reading, r0.resolution, rref, g)

    # Without the offset, g = 4.85 / 4.7 = 1.032 and 200.15 nA converts to 194.0 nA.
    unmeasured = calibration.gain(reference, 3200, 3200, PACKET, FREQUENCY, 0.0, REFERENCE)
    assert unmeasured == pytest.approx(1.032, abs=1e-3)

    for reading in (readout.restart(signal, 1000, PACKET, FREQUENCY, 0, 1)[0],
                    readout.continuous(signal, 1000, PACKET, FREQUENCY, 1000, 1)[0]):
        assert abs(calibrated.convert(reading) / 200e-9 - 1) < 0.003
        assert calibration.convert(reading, 0.0, unmeasured) / 200e-9 - 1 == pytest.approx(-0.030, abs=0.001)


# offset resolution limit
def test_offset_resolution_just_at_and_past_its_limit():
    limit = UNIT / (50 * 1000)
    stamps = list(range(0, 60000, 3333))
    assert calibration.offset(stamps, 0, 50, 1000, PACKET, FREQUENCY, limit).pumps == 16
    with pytest.raises(calibration.CalibrationError, match="needs at least 50 frames of 1000 cycles"):
        calibration.offset(stamps, 0, 49, 1000, PACKET, FREQUENCY, limit)
    with pytest.raises(calibration.CalibrationError, match="needs at least 51 frames of 999 cycles"):
        calibration.offset(stamps, 0, 50, 999, PACKET, FREQUENCY, limit)


def test_offset_without_any_pump_is_zero_with_the_series_bound():
    result = calibration.offset([], 0, 20, 3200, PACKET, FREQUENCY)
    assert (result.reading, result.pumps) == (0.0, 0)
    assert result.resolution == pytest.approx(UNIT / 64000)


def test_offset_with_one_pump_and_none_before_it_fails():
    with pytest.raises(readout.ReadoutError, match="one pump and none before it"):
        calibration.offset([30000], 0, 20, 3200, PACKET, FREQUENCY)


# reference frame and its pump count
def test_reference_frame_just_at_and_short_of_the_needed_count():
    # One pump every 100 cycles, so 2 / (TL - TF) = 0.25 % needs a span of 800 cycles, that is 9 pumps.
    at_count = list(range(150, 1000, 100))
    assert len(at_count) == 9
    assert calibration.reference(at_count, 0, 1000, PACKET, FREQUENCY, REFERENCE) == pytest.approx(8 * UNIT / 800)

    short = list(range(250, 1000, 100))
    with pytest.raises(calibration.CalibrationError, match=r"4.7 nA reference frame holds 8 pumps.*needs at least 9"):
        calibration.reference(short, 0, 1000, PACKET, FREQUENCY, REFERENCE)


def test_reference_frame_of_20_microseconds_fails():
    stamps = readout.train(REFERENCE + LEAKAGE, PACKET, FREQUENCY, 200)
    assert stamps == [0, 104]
    with pytest.raises(calibration.CalibrationError, match=r"4.7 nA reference frame holds 2 pumps.*needs at least 9"):
        calibration.gain(stamps, 0, 200, PACKET, FREQUENCY, 0.0, REFERENCE)


@pytest.mark.parametrize("stamps", [[500], []])
def test_reference_frame_below_two_pumps_fails(stamps):
    # 4.7 nA is one pump every 106.4 cycles, so the 800 cycles need 9 pumps here too.
    with pytest.raises(calibration.CalibrationError, match=r"holds [01] pumps?, .*needs at least 9"):
        calibration.reference([100] + stamps, 200, 1000, PACKET, FREQUENCY, REFERENCE)


def test_reference_uses_mode_1_after_an_earlier_pump():
    # TLp = 900, pumps 1040..1940. phi = 100 / 140, Rref = (10 - 100 / 140) * UNIT / 940, where mode 2 gives UNIT / 100.
    stamps = [900] + list(range(1040, 2000, 100))
    expected = (10 - 100 / 140) * UNIT / 940
    assert calibration.reference(stamps, 1000, 1000, PACKET, FREQUENCY, REFERENCE) == pytest.approx(expected, rel=1e-12)
    assert calibration.gain(stamps, 1000, 1000, PACKET, FREQUENCY, 0.2e-9, REFERENCE) == pytest.approx(
        (expected - 0.2e-9) / REFERENCE, rel=1e-12)
    assert calibration.reference(stamps[1:], 1000, 1000, PACKET, FREQUENCY, REFERENCE) == pytest.approx(UNIT / 100)


def test_gain_refuses_an_offset_above_the_reference():
    stamps = list(range(0, 1000, 100))
    with pytest.raises(calibration.CalibrationError, match="not above the offset"):
        calibration.gain(stamps, 0, 1000, PACKET, FREQUENCY, 6e-9, REFERENCE)


# conversion
def test_convert_by_hand():
    assert calibration.convert(100e-9, 0.5e-9, 0.995) == pytest.approx(99.5e-9 / 0.995)
    assert calibration.Calibration(0.5e-9, 5e-12, 5.2e-9, 0.995).convert(100e-9) == pytest.approx(99.5e-9 / 0.995)


@pytest.mark.parametrize("reading, r0, g", [(None, 0.0, 1.0), (math.nan, 0.0, 1.0), ("1e-7", 0.0, 1.0),
                                            (1e-7, None, 1.0), (1e-7, math.inf, 1.0), (1e-7, 0.0, 0.0),
                                            (1e-7, 0.0, -1.0), (1e-7, 0.0, math.nan)])
def test_convert_refuses_garbled_input(reading, r0, g):
    with pytest.raises(calibration.CalibrationError):
        calibration.convert(reading, r0, g)


# garbled input
@pytest.mark.parametrize("stamps, start, frames, length, packet, resolution", [
    (None, 0, 20, 3200, PACKET, 10e-12),
    ([0, math.nan], 0, 20, 3200, PACKET, 10e-12),
    ([0, 100], None, 20, 3200, PACKET, 10e-12),
    ([0, 100], 0, 0, 3200, PACKET, 10e-12),
    ([0, 100], 0, 20, -3200, PACKET, 10e-12),
    ([0, 100], 0, 20, None, PACKET, 10e-12),
    ([0, 100], 0, 20, 3200, math.nan, 10e-12),
    ([0, 100], 0, 20, 3200, PACKET, 0.0),
    ([0, 100], 0, 20, 3200, PACKET, None),
])
def test_offset_refuses_garbled_input(stamps, start, frames, length, packet, resolution):
    with pytest.raises((calibration.CalibrationError, readout.ReadoutError)):
        calibration.offset(stamps, start, frames, length, packet, FREQUENCY, resolution)


@pytest.mark.parametrize("stamps, length, r0, current, residue", [
    (None, 1000, 0.0, REFERENCE, 0.0025),
    ([0, math.nan], 1000, 0.0, REFERENCE, 0.0025),
    ([0, 900], -1000, 0.0, REFERENCE, 0.0025),
    ([0, 900], 1000, None, REFERENCE, 0.0025),
    ([0, 900], 1000, math.nan, REFERENCE, 0.0025),
    ([0, 900], 1000, 0.0, None, 0.0025),
    ([0, 900], 1000, 0.0, -REFERENCE, 0.0025),
    ([0, 900], 1000, 0.0, "4.7e-9", 0.0025),
    ([0, 900], 1000, 0.0, REFERENCE, 0.0),
    ([0, 900], 1000, 0.0, REFERENCE, math.nan),
])
def test_gain_refuses_garbled_input(stamps, length, r0, current, residue):
    with pytest.raises((calibration.CalibrationError, readout.ReadoutError)):
        calibration.gain(stamps, 0, length, PACKET, FREQUENCY, r0, current, residue)
