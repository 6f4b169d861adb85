"""Harmonic distortion of a sine record."""

import numpy as np
from scipy.interpolate import Akima1DInterpolator

from measure import MeasureError, check_time

FUNDAMENTAL_HZ = 100e6
WINDOW_START = 40e-9
WINDOW_CYCLES = 16
HARMONICS = range(2, 10)
POINTS_PER_CYCLE = 128


def harmonics(time, signal, fundamental_hz=FUNDAMENTAL_HZ, start=WINDOW_START, cycles=WINDOW_CYCLES,
              points_per_cycle=POINTS_PER_CYCLE, orders=range(1, 10)):
    """Amplitudes of the given harmonic orders over whole cycles from start."""
    time, signal = check_time(time, signal)
    count = cycles * points_per_cycle
    uniform = start + np.arange(count) / (points_per_cycle * fundamental_hz)
    if time[0] > uniform[0] or time[-1] < uniform[-1]:
        raise MeasureError(f"the record ({time[0]:g} to {time[-1]:g} s) does not cover {cycles} cycles from {start:g} s")

    # Resample with Akima's local cubic. A global cubic spline rings on the closely spaced
    # points that ngspice places around breakpoints, and that error reaches the harmonics.
    first = max(np.searchsorted(time, uniform[0]) - 3, 0)
    last = min(np.searchsorted(time, uniform[-1]) + 3, time.size)
    resampled = Akima1DInterpolator(time[first:last], signal[first:last])(uniform)

    spectrum = np.fft.rfft(resampled) / count
    return {order: 2 * abs(spectrum[order * cycles]) for order in orders}


def thd_figures(time, signal, fundamental_hz=FUNDAMENTAL_HZ):
    amplitudes = harmonics(time, signal, fundamental_hz, orders=[1, *HARMONICS])
    fundamental = amplitudes.pop(1)
    if fundamental <= 0:
        raise MeasureError("the record holds no fundamental")
    distortion = np.sqrt(sum(value ** 2 for value in amplitudes.values()))
    return {"thd_pct": 100 * distortion / fundamental, "fund_mv": 1e3 * fundamental}
