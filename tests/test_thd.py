# -----------------------------------------------------------------------------
# test_thd.py  Tests of the harmonic distortion measurement
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tools.thd import thd_dbc
from tools.whamult_measure import MeasureError


def record(harmonics, periods=1, points=1000, frequency=1e3, start=1.001e-3, offset=0.02):
    time = start + np.arange(points * periods) / (points * frequency)
    phase = 2 * math.pi * frequency * time
    values = offset + np.sin(phase)
    for order, (amplitude, shift) in harmonics.items():
        values = values + amplitude * np.sin(order * phase + shift)
    return time, values


@pytest.mark.parametrize("amplitude, expected", [(0.01, -40.0), (0.02, 20 * math.log10(0.02))])
def test_third_harmonic_known(amplitude, expected):
    assert thd_dbc(*record({3: (amplitude, 0.3)}), 1e3) == pytest.approx(expected, abs=1e-6)


def test_harmonics_add_in_power():
    expected = 10 * math.log10(0.01**2 + 0.003**2)
    assert thd_dbc(*record({2: (0.003, 1.0), 3: (0.01, -0.4)}), 1e3) == pytest.approx(expected, abs=1e-6)


def test_several_periods():
    assert thd_dbc(*record({3: (0.01, 0.0)}, periods=3), 1e3) == pytest.approx(-40.0, abs=1e-6)


def test_harmonic_above_count_ignored():
    assert thd_dbc(*record({3: (0.01, 0.0), 12: (0.1, 0.0)}), 1e3) == pytest.approx(-40.0, abs=1e-6)


def test_not_whole_periods():
    time, values = record({3: (0.01, 0.0)})
    with pytest.raises(MeasureError, match="whole number"):
        thd_dbc(time[:-7], values[:-7], 1e3)


def test_uneven_spacing():
    time, values = record({3: (0.01, 0.0)})
    time[500] += 3e-7
    with pytest.raises(MeasureError, match="evenly"):
        thd_dbc(time, values, 1e3)


def test_too_few_samples_per_period():
    time, values = record({3: (0.01, 0.0)}, points=16)
    with pytest.raises(MeasureError, match="half the sample rate"):
        thd_dbc(time, values, 1e3)


def test_no_fundamental():
    time, _ = record({})
    with pytest.raises(MeasureError, match="fundamental"):
        thd_dbc(time, np.zeros_like(time), 1e3)


def test_shape_mismatch():
    time, values = record({})
    with pytest.raises(MeasureError):
        thd_dbc(time, values[:-1], 1e3)
