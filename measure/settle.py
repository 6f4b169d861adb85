"""Start-up settling."""

import re

import numpy as np

from measure import MeasureError, check_time
from measure.rawfile import normal_name

RAMP_END = 1e-6
TOLERANCE = 0.01
FINAL_SHARE = 0.02


def settle_time(time, signal, ramp_end=RAMP_END, tolerance=TOLERANCE, final_share=FINAL_SHARE, band=None):
    """Time after ramp_end from which signal stays within tolerance of its final value.

    The final value is the time average over the last final_share of the record. A band given
    in the signal's own unit takes the place of the relative tolerance.
    """
    time, signal = check_time(time, signal)
    if time[-1] <= ramp_end:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the supply ramp ends at {ramp_end:g} s")
    tail_start = time[-1] - final_share * (time[-1] - time[0])
    tail = time >= tail_start
    if tail.sum() < 2:
        raise MeasureError("the last part of the record holds fewer than two points")
    final = np.trapezoid(signal[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    if band is None:
        band = tolerance * abs(final)
        if band == 0:
            raise MeasureError("the final value is exactly zero, so a relative band has no width")
    elif not band > 0:
        raise MeasureError(f"the band {band!r} has no width")

    # Judge from the end of the ramp on, starting with the value there
    after = time > ramp_end
    judged_time = np.concatenate(([ramp_end], time[after]))
    judged = np.concatenate(([np.interp(ramp_end, time, signal)], signal[after]))

    outside = np.nonzero(np.abs(judged - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    unsettled = MeasureError(f"the signal is outside {band:g} of its final value {final:g} within the last "
                             f"{100 * final_share:g}% of the record, so it has not settled")
    if last == judged.size - 1:
        raise unsettled

    # Interpolate where it enters the band for good
    edge = final + np.sign(judged[last] - final) * band
    share = (edge - judged[last]) / (judged[last + 1] - judged[last])
    entry = judged_time[last] + share * (judged_time[last + 1] - judged_time[last])
    if entry > tail_start:
        raise unsettled
    return float(entry - ramp_end)


def figure_name(name):
    return "settle_" + re.sub(r"\W+", "_", normal_name(name)).strip("_") + "_us"


def startup_figures(time, nodes):
    """settle_us over every node, and one settle figure per node, in microseconds."""
    if not nodes:
        raise MeasureError("the record holds no node vectors")
    figures = {}
    for name, signal in nodes.items():
        key = figure_name(name)
        if key in figures:
            raise MeasureError(f"two node vectors give the figure name {key}")
        try:
            figures[key] = 1e6 * settle_time(time, signal)
        except MeasureError as error:
            raise MeasureError(f"node {name}: {error}") from None
    return {"settle_us": max(figures.values()), **figures}


# The summing node's common mode settles within 5 mV, judged from the start of the supply ramp
NODE_BAND = 5e-3


def node_startup_figures(time, mode, ramp_end=RAMP_END):
    """settle_us: from the start of the supply ramp until the node's common mode stays within 5 mV
    of its final value; a node already inside the band at the ramp's end counts the ramp itself."""
    return {"settle_us": 1e6 * (ramp_end + settle_time(time, mode, ramp_end, band=NODE_BAND)),
            "final_mode_v": float(np.interp(time[-1], time, mode))}
