import math

import numpy as np
import pytest

from aruslope import waveforms


def test_crossings_interpolate_in_each_direction_and_window():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert waveforms.crossings(times, values, 1.0, True) == pytest.approx([0.5, 2.5])
    assert waveforms.crossings(times, values, 1.0, False) == pytest.approx([1.5, 3.5])
    assert waveforms.crossings(times, values, 1.0, True, 1.0, 4.0) == pytest.approx([2.5])


def test_deviation_and_refused_predictions():
    assert waveforms.deviation(1.2, 1.0) == pytest.approx(20)
    assert waveforms.deviation(0.8, 1.0) == pytest.approx(20)
    for predicted in (0.0, math.nan, math.inf):
        with pytest.raises(waveforms.WaveformError, match="prediction"):
            waveforms.deviation(1.0, predicted)


def test_unequal_time_axes_and_values_that_are_not_finite(tmp_path):
    path = tmp_path / "trace.txt"
    times = np.linspace(0, 1e-6, 20)
    data = np.column_stack([times, times, times, times])
    np.savetxt(path, data)
    assert len(waveforms.read(path, 2)[1]) == 2
    data[3, 3] = math.nan
    np.savetxt(path, data)
    with pytest.raises(waveforms.WaveformError, match="not finite"):
        waveforms.read(path, 2)
