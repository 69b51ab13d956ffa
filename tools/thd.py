# -----------------------------------------------------------------------------
# thd.py  Total harmonic distortion of a sampled sine
# -----------------------------------------------------------------------------

import math

import numpy as np

from tools.whamult_measure import MeasureError

HARMONICS       = 10      # highest harmonic counted
SPACING_SLACK   = 1e-4    # sample spacing, fraction of the mean spacing
PERIOD_SLACK    = 1e-3    # record length, fraction of a sample


def thd_dbc(time, values, frequency, harmonics=HARMONICS):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("time and values differ in shape")
    if len(time) < 4:
        raise MeasureError(f"{len(time)} samples are too few")
    if frequency <= 0:
        raise MeasureError(f"frequency {frequency:g} Hz is not positive")

    # even spacing
    spacing = np.diff(time)
    mean = float(np.mean(spacing))
    if mean <= 0 or np.any(np.abs(spacing - mean) > SPACING_SLACK * mean):
        raise MeasureError("samples are not evenly spaced in rising time")

    # The record must hold a whole number of periods, because no window is used.
    exact = len(time) * mean * frequency
    periods = round(exact)
    if periods < 1 or abs(exact - periods) * len(time) > PERIOD_SLACK * periods:
        raise MeasureError(f"the record holds {exact:.6g} periods, not a whole number")
    if harmonics * periods >= len(time) // 2:
        raise MeasureError(f"harmonic {harmonics} lies above half the sample rate")

    power = np.abs(np.fft.rfft(values)) ** 2
    fundamental = power[periods]
    distortion = sum(power[order * periods] for order in range(2, harmonics + 1))
    if fundamental == 0:
        raise MeasureError("no fundamental in the record")
    if distortion == 0:
        raise MeasureError("no harmonic power at all, the record is not a computed sine")
    return 10 * math.log10(distortion / fundamental)
