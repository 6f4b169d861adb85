"""Weight linearity."""

import numpy as np

from measure import MeasureError


def inl_figures(weight, gain):
    """Largest deviation of gain from its least-squares line in weight, in percent of full scale.

    Full scale is the larger magnitude of the line at the two weight extremes.
    """
    weight, gain = np.asarray(weight, dtype=float), np.asarray(gain, dtype=float)
    if weight.ndim != 1 or weight.shape != gain.shape or weight.size < 3:
        raise MeasureError("weight and gain must be vectors of equal length, three points or more")
    if np.unique(weight).size != weight.size:
        raise MeasureError("a weight appears twice in the sweep")

    slope, offset = np.polyfit(weight, gain, 1)
    line = slope * weight + offset
    lowest, highest = np.argmin(weight), np.argmax(weight)
    full_scale = max(abs(line[lowest]), abs(line[highest]))
    if full_scale <= 0:
        raise MeasureError("the fitted line is zero at both weight extremes")
    return {
        "inl_pct": 100 * np.max(np.abs(gain - line)) / full_scale,
        "gain_wmin": gain[lowest],
        "gain_wmax": gain[highest],
    }
