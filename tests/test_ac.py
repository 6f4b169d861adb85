"""Gain, bandwidth and feedthrough tests."""

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure.ac import ac_figures, bandwidth, feedthrough_figures, gain_at
from measure.rawfile import read_raw

CASES = Path(__file__).resolve().parents[1] / "build" / "tests" / "cases"
FREQUENCY = np.logspace(6, 10, 81)


def poles(gain, *corners, frequency=FREQUENCY):
    response = gain * np.ones_like(frequency, dtype=complex)
    for corner in corners:
        response /= 1 + 1j * frequency / corner
    return response


def exact_bandwidth(gain, *corners):
    magnitude = lambda f: abs(poles(gain, *corners, frequency=np.array([f]))[0])
    target = magnitude(10e6) / np.sqrt(2)
    return brentq(lambda f: magnitude(f) - target, 10e6, 1e11)


def test_single_pole():
    response = poles(0.8, 700e6)
    assert gain_at(FREQUENCY, response) == pytest.approx(0.8 / np.hypot(1, 10 / 700), rel=1e-3)
    assert bandwidth(FREQUENCY, response) == pytest.approx(700e6 * np.sqrt(1 + 2 * (10 / 700) ** 2), rel=0.01)


def test_two_poles():
    response = poles(0.8, 800e6, 1.2e9)
    assert bandwidth(FREQUENCY, response) == pytest.approx(exact_bandwidth(0.8, 800e6, 1.2e9), rel=0.01)
    assert exact_bandwidth(0.8, 800e6, 1.2e9) == pytest.approx(612.77e6, rel=1e-4)


def test_gain_sign():
    assert gain_at(FREQUENCY, -poles(0.8, 700e6)) == pytest.approx(-0.8, rel=1e-3)


def test_gain_without_sign_fails():
    with pytest.raises(MeasureError, match="no sign"):
        gain_at(FREQUENCY, 1j * poles(0.8, 700e6))


@pytest.mark.parametrize("worse", ["pos", "neg"])
def test_worst_picks_both_orders(worse):
    strong, weak = poles(0.9, 700e6), poles(0.75, 900e6)
    positive, negative = (weak, -strong) if worse == "pos" else (strong, -weak)
    figures = ac_figures(FREQUENCY, positive, negative)
    assert figures["gain_vv"] == pytest.approx(0.75, rel=1e-3)
    assert figures["bw_mhz"] == pytest.approx(700, rel=0.01)
    assert figures[f"gain_{worse}_vv"] == pytest.approx(0.75 if worse == "pos" else -0.75, rel=1e-3)
    assert figures[f"bw_{worse}_mhz"] == pytest.approx(900, rel=0.01)
    assert figures["gain_pos_vv"] > 0 > figures["gain_neg_vv"]


def test_response_that_never_falls_3db_fails():
    frequency = np.logspace(6, 8, 41)
    with pytest.raises(MeasureError, match="does not fall 3 dB"):
        bandwidth(frequency, poles(0.8, 700e6, frequency=frequency))


def test_reference_outside_sweep_fails():
    frequency = np.logspace(7.5, 10, 51)
    with pytest.raises(MeasureError, match="outside the sweep"):
        gain_at(frequency, poles(0.8, 700e6, frequency=frequency))


@pytest.mark.parametrize("weaker", ["pos", "neg"])
def test_feedthrough_both_orders(weaker):
    leak, strong, weak = poles(0.02, 900e6), poles(0.8, 900e6), poles(0.6, 900e6)
    positive, negative = (weak, -strong) if weaker == "pos" else (strong, -weak)
    figures = feedthrough_figures(FREQUENCY, leak, positive, negative)
    assert figures["feedthrough_db"] == pytest.approx(20 * np.log10(0.02 / 0.6), abs=0.01)


def test_feedthrough_of_exact_zero_is_floored():
    figures = feedthrough_figures(FREQUENCY, 0 * FREQUENCY, poles(0.8, 900e6), -poles(0.8, 900e6))
    assert figures["feedthrough_db"] == -300


def test_ngspice_dividers():
    raw = read_raw(CASES / "divider_ac.raw")
    figures = ac_figures(raw.vector("frequency"), raw.vector("vod_pos"), raw.vector("vod_neg"))
    corner = 1 / (2 * np.pi * 500 * 10e-12)
    assert figures["gain_pos_vv"] == pytest.approx(0.5 / np.hypot(1, 10e6 / corner), rel=1e-3)
    assert figures["gain_neg_vv"] == pytest.approx(-0.5 / np.hypot(1, 20e6 / corner), rel=1e-3)
    assert figures["bw_pos_mhz"] == pytest.approx(corner * np.sqrt(1 + 2 * (10e6 / corner) ** 2) / 1e6, rel=0.01)
    assert figures["bw_mhz"] == figures["bw_neg_mhz"] == pytest.approx(21.29, rel=0.01)


@pytest.mark.parametrize("share", [0.03, -0.03])
def test_weight_error_is_signed_share_of_full_weight(share):
    positive = poles(0.8, 900e6)
    figures = feedthrough_figures(FREQUENCY, share * positive, positive, -positive)
    assert figures["weight_error_pct"] == pytest.approx(100 * share, rel=1e-3)


def test_weight_error_against_the_positive_weight_only():
    positive, negative = poles(0.8, 900e6), -poles(0.4, 900e6)
    figures = feedthrough_figures(FREQUENCY, 0.02 * positive, positive, negative)
    assert figures["weight_error_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["feedthrough_db"] == pytest.approx(20 * np.log10(0.02 * 0.8 / 0.4), abs=0.01)
