"""Eye opening tests."""

import numpy as np
import pytest

from measure import MeasureError, prbs
from measure.eye import eye_figures, eye_opening

UI = prbs.BIT_TIME
POINTS_PER_BIT = 80


def rc_record(level, tau, delay=0.0, bits=None):
    """Bench bits as NRZ of +/-level with instant edges, through a pole of time constant tau, delayed."""
    bits = prbs.bench_bits() if bits is None else bits
    targets = np.where(bits == 1, level, -level)
    phase = np.arange(POINTS_PER_BIT) / POINTS_PER_BIT * UI
    segments, start = [], 0.0
    for target in targets:
        segments.append(target + (start - target) * np.exp(-phase / tau))
        start = target + (start - target) * np.exp(-UI / tau)
    time = prbs.FIRST_BIT + delay + np.arange(bits.size * POINTS_PER_BIT) * UI / POINTS_PER_BIT
    return np.concatenate(([0.0], time)), np.concatenate(([0.0], *segments))


def rc_opening(level, tau):
    """Opening at the end of a bit for a pole that settles within a few bits."""
    return 2 * level * (1 - 2 * np.exp(-UI / tau))


def test_settled_levels():
    time, signal = rc_record(0.15, 20e-12)
    assert eye_opening(time, signal, +1).opening == pytest.approx(0.300, rel=1e-3)


@pytest.mark.parametrize("delay_ui", [0.0, 3.3, 7.4])
def test_rc_edge_and_latency(delay_ui):
    time, signal = rc_record(0.15, 200e-12, delay=delay_ui * UI)
    eye = eye_opening(time, signal, +1)
    assert eye.opening == pytest.approx(rc_opening(0.15, 200e-12), rel=0.005)
    assert delay_ui * UI < eye.phase <= (delay_ui + 1) * UI


def test_negative_weight():
    time, signal = rc_record(0.15, 200e-12, delay=2.2 * UI)
    assert eye_opening(time, -signal, -1).opening == pytest.approx(rc_opening(0.15, 200e-12), rel=0.005)


def test_swapped_polarity_is_not_open():
    time, signal = rc_record(0.15, 20e-12, delay=1.5 * UI)
    assert eye_opening(time, signal, -1).opening <= 0
    assert eye_opening(time, -signal, +1).opening <= 0


def test_closed_eye_is_not_open():
    time, signal = rc_record(0.15, 3 * UI)
    assert eye_opening(time, signal, +1).opening < 0


def test_random_data_is_not_open():
    bits = np.random.default_rng(4).integers(0, 2, prbs.BIT_COUNT).astype(np.int8)
    time, signal = rc_record(0.15, 20e-12, bits=bits)
    assert eye_opening(time, signal, +1).opening < 0


@pytest.mark.parametrize("worse", ["pos", "neg"])
def test_worst_picks_both_orders(worse):
    time, strong = rc_record(0.15, 20e-12)
    weak = strong * 0.4
    positive, negative = (weak, -strong) if worse == "pos" else (strong, -weak)
    figures = eye_figures(time, positive, negative)
    assert figures["eye_mv"] == pytest.approx(120, rel=1e-3)
    assert figures[f"eye_{worse}_mv"] == pytest.approx(120, rel=1e-3)
    assert figures["eye_pos_mv" if worse == "neg" else "eye_neg_mv"] == pytest.approx(300, rel=1e-3)


def test_short_record_fails():
    time, signal = rc_record(0.15, 20e-12)
    keep = time < 0.3e-6
    with pytest.raises(MeasureError, match="judged bits"):
        eye_opening(time[keep], signal[keep], +1)
