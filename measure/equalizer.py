"""Whole-equalizer bench figures."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError, check_time

MAX_LATENCY = 8
CODE_BITS = 6
SAMPLE_AFTER = 0.5       # share of a UI after a clock edge at which a held logic output is read


@dataclass
class Alignment:
    latency: int             # clock edges from the hold's sample of a bit to the slicer's sample of it
    eye: float               # min(node | 1) - max(node | 0) over the judged edges
    decision_errors: int     # captured decisions against the sent bits, one edge after the slicer's sample


def rising_edges(time, clock, threshold):
    """Times at which clock rises through threshold, by linear interpolation."""
    time, clock = check_time(time, clock)
    above = clock >= threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    if index.size == 0:
        raise MeasureError("the clock never rises through its threshold")
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, instants):
    time, signal = check_time(time, signal)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"a sampling instant lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(instants, time, signal)


def align(node, decisions, bits, judged, max_latency=MAX_LATENCY):
    """Latency of the node samples against the sent bits, the eye and the decision errors.

    node[k] is the summing node at clock edge k, decisions[k] the logic's captured decision
    just after edge k (0 or 1), and bits[j] the bit that the first hold section samples at edge
    j. The latency is the one at which the node correlates best with the bits over the judged
    edges. The logic captures the slicer's decision of edge k on edge k + 1, so the decisions
    are judged at exactly one edge more: a slicer too late for the logic's capture moves them
    a further edge and fails.
    """
    node, decisions, bits = (np.asarray(values, dtype=float) for values in (node, decisions, bits))
    judged = np.asarray(judged, dtype=int)
    if judged.size == 0:
        raise MeasureError("no clock edge is judged")
    if judged.min() < max_latency + 1 or judged.max() + 1 >= min(node.size, decisions.size):
        raise MeasureError(f"the judged edges {judged.min()} to {judged.max()} leave no room for a latency of up to "
                           f"{max_latency} edges in a record of {min(node.size, decisions.size)} edges")
    if not np.isin(decisions, (0, 1)).all():
        raise MeasureError("a captured decision is neither 0 nor 1")

    # Take the latency with the best correlation
    scores = [np.dot(node[judged], 2 * bits[judged - latency] - 1) for latency in range(max_latency + 1)]
    latency = int(np.argmax(scores))
    sent = bits[judged - latency]
    ones, zeros = node[judged][sent == 1], node[judged][sent == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the judged bits hold no ones or no zeros")
    errors = int(np.count_nonzero(decisions[judged + 1] != sent))
    return Alignment(latency, float(ones.min() - zeros.max()), errors)


def signed_codes(levels, supply):
    """Two's-complement codes from logic levels, the first column the sign bit."""
    bits = (np.asarray(levels, dtype=float) > supply / 2).astype(int)
    weights = 2 ** np.arange(bits.shape[1] - 1, -1, -1)
    weights[0] = -weights[0]
    return bits @ weights


def unsigned_codes(levels, supply):
    bits = (np.asarray(levels, dtype=float) > supply / 2).astype(int)
    return bits @ (2 ** np.arange(bits.shape[1] - 1, -1, -1))


def window_mean(time, signal, start, stop):
    """Time average of signal from start to stop."""
    time, signal = check_time(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def codes(raw, time, instants, supply):
    """The pre, post and dLev codes that the code pins hold at the given instants."""
    read = lambda prefix: np.column_stack([sample(time, np.real(raw.vector(f"{prefix}{bit}")), instants)
                                           for bit in range(CODE_BITS - 1, -1, -1)])
    return signed_codes(read("spre"), supply), signed_codes(read("spost"), supply), unsigned_codes(read("slev"), supply)


def figures(raw, bits, first_judged, judged_count, supply):
    """The bench's figures from its raw file.

    bits[j] is the bit that the first hold section samples at clock edge j, and the judged edges
    are first_judged to first_judged + judged_count - 1.
    """
    time = np.real(raw.vector("time"))
    edges = rising_edges(time, np.real(raw.vector("ck")), supply / 2)
    period = float(np.median(np.diff(edges)))
    if edges.size < first_judged + judged_count + 2:
        raise MeasureError(f"the record holds {edges.size} clock edges, fewer than the "
                           f"{first_judged + judged_count + 2} that the judged bits need")
    edges = edges[:first_judged + judged_count + 2]
    held = edges + SAMPLE_AFTER * period

    # Node at each edge, decisions as captured after it
    node = sample(time, np.real(raw.vector("node")), edges)
    decisions = (sample(time, np.real(raw.vector("captured_v")), held) > supply / 2).astype(int)
    judged = np.arange(first_judged, first_judged + judged_count)
    bits = np.asarray(bits)[:edges.size]
    result = align(node, decisions, bits, judged)

    # Codes over the judged edges
    pre, post, level = codes(raw, time, held[judged], supply)

    # Common mode and supply power over the judged edges
    start, stop = edges[judged[0]], edges[judged[-1] + 1]
    return {
        "eye_mv": 1e3 * result.eye,
        "decision_errors": result.decision_errors,
        "latency_ui": result.latency,
        "code_pre_min": int(pre.min()), "code_pre_max": int(pre.max()),
        "code_post_min": int(post.min()), "code_post_max": int(post.max()),
        "code_dlev_min": int(level.min()), "code_dlev_max": int(level.max()),
        "node_common_mode_v": window_mean(time, np.real(raw.vector("mode")), start, stop),
        "power_mw": 1e3 * supply * window_mean(time, np.real(raw.vector("supply_current")), start, stop),
    }
