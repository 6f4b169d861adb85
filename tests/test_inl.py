"""Weight linearity tests."""

import numpy as np
import pytest

from measure import MeasureError
from measure.inl import inl_figures

WEIGHT = np.linspace(-0.3, 0.3, 13)


def cubic_inl(slope, cubic, offset):
    """INL of slope w + cubic w^3 + offset on WEIGHT, from the normal equations."""
    bend = np.sum(WEIGHT ** 4) / np.sum(WEIGHT ** 2)
    residual = cubic * (WEIGHT ** 3 - bend * WEIGHT)
    full_scale = abs(offset) + 0.3 * abs(slope + cubic * bend)
    return 100 * np.max(np.abs(residual)) / full_scale


def test_known_cubic_bow():
    gain = 2.5 * WEIGHT - 4.0 * WEIGHT ** 3
    figures = inl_figures(WEIGHT, gain)
    assert figures["inl_pct"] == pytest.approx(cubic_inl(2.5, -4.0, 0.0), rel=1e-6)

    # Take the residual 4 (0.027 - 0.0625 * 0.3) at 0.3 V over the full scale 0.3 (2.5 - 4 * 0.0625)
    assert figures["inl_pct"] == pytest.approx(100 * 0.033 / 0.675, rel=1e-6)
    assert figures["gain_wmin"] == pytest.approx(-0.642)
    assert figures["gain_wmax"] == pytest.approx(0.642)


def test_sign_swapped_gain_gives_same_inl():
    gain = 2.5 * WEIGHT - 4.0 * WEIGHT ** 3
    straight, swapped = inl_figures(WEIGHT, gain), inl_figures(WEIGHT, -gain)
    assert swapped["inl_pct"] == pytest.approx(straight["inl_pct"], rel=1e-9)
    assert swapped["gain_wmax"] == pytest.approx(-0.642)


def test_offset_line_has_no_inl():
    figures = inl_figures(WEIGHT, 2.5 * WEIGHT + 0.1)
    assert figures["inl_pct"] < 1e-9
    assert figures["gain_wmin"] == pytest.approx(-0.65)
    assert figures["gain_wmax"] == pytest.approx(0.85)


def test_offset_sets_full_scale():
    gain = 2.5 * WEIGHT - 4.0 * WEIGHT ** 3 + 0.1
    assert inl_figures(WEIGHT, gain)["inl_pct"] == pytest.approx(cubic_inl(2.5, -4.0, 0.1), rel=1e-6)


def test_unordered_sweep_gives_the_same_figures():
    order = np.random.default_rng(2).permutation(WEIGHT.size)
    gain = 2.5 * WEIGHT - 4.0 * WEIGHT ** 3
    assert inl_figures(WEIGHT[order], gain[order]) == pytest.approx(inl_figures(WEIGHT, gain))


def test_bad_sweeps_fail():
    with pytest.raises(MeasureError, match="twice"):
        inl_figures([0.1, 0.1, 0.2], [1, 1, 2])
    with pytest.raises(MeasureError, match="equal length"):
        inl_figures(WEIGHT, WEIGHT[:-1])
    with pytest.raises(MeasureError, match="zero"):
        inl_figures(WEIGHT, 0 * WEIGHT)
