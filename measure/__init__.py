"""Bench measurements."""

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be taken from its input."""


def check_time(time, signal):
    """Time and signal as float arrays, with repeated time points dropped."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise MeasureError("the time and signal vectors must be one-dimensional, of equal length and four points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time vector goes backwards")

    # Keep the last of any repeated time points
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], signal[keep]
