"""Harmonic distortion tests."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.rawfile import read_raw
from measure.thd import thd_figures

CASES = Path(__file__).resolve().parents[1] / "build" / "tests" / "cases"
FUNDAMENTAL = 100e6


def uneven_time(seed=11, stop=200e-9):
    steps = np.random.default_rng(seed).uniform(2e-12, 40e-12, int(stop / 10e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 40e-12]


def tone(time, amplitudes, offset=0.02):
    """A sum of harmonics of 100 MHz; amplitudes maps order to (volts, phase in radians)."""
    signal = offset * np.ones_like(time)
    for order, (volts, phase) in amplitudes.items():
        signal += volts * np.sin(2 * np.pi * order * FUNDAMENTAL * time + phase)
    return signal


def test_known_second_and_third_harmonic():
    time = uneven_time()
    assert np.ptp(np.diff(time)) > 30e-12
    amplitudes = {1: (0.15, 0.3), 2: (0.002, 1.1), 3: (0.004, -0.7), 10: (0.01, 0.0)}
    figures = thd_figures(time, tone(time, amplitudes))
    truth = 100 * np.hypot(0.002, 0.004) / 0.15
    assert figures["thd_pct"] == pytest.approx(truth, rel=0.02)
    assert figures["fund_mv"] == pytest.approx(150, rel=0.005)


def test_doubled_harmonics_double_the_figure():
    time = uneven_time(seed=5)
    single = thd_figures(time, tone(time, {1: (0.15, 0.0), 3: (0.003, 0.4)}))["thd_pct"]
    double = thd_figures(time, tone(time, {1: (0.15, 0.0), 3: (0.006, 0.4)}))["thd_pct"]
    assert single == pytest.approx(2.0, rel=0.02)
    assert double / single == pytest.approx(2.0, rel=0.02)


def test_window_skips_the_start():
    time = uneven_time(seed=3)
    signal = tone(time, {1: (0.15, 0.0), 2: (0.0015, 0.0)}) + 0.2 * np.exp(-time / 3e-9)
    assert thd_figures(time, signal)["thd_pct"] == pytest.approx(1.0, rel=0.02)


def test_closely_spaced_points_do_not_ring():
    time = uneven_time(seed=1)
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate((time, time[rng.choice(time.size - 1, 50, replace=False)] + 1e-18)))
    signal = tone(time, {1: (0.15, 0.0), 3: (0.003, 0.4)}) + 1e-7 * rng.standard_normal(time.size)
    assert thd_figures(time, signal)["thd_pct"] == pytest.approx(2.0, rel=0.02)


def test_short_record_fails():
    time = uneven_time(stop=150e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        thd_figures(time, tone(time, {1: (0.15, 0.0)}))


def test_ngspice_divider():
    raw = read_raw(CASES / "divider_tran.raw")
    corner = 1 / (2 * np.pi * 500 * 10e-12)
    gain = lambda f: 0.5 / np.hypot(1, f / corner)
    figures = thd_figures(raw.vector("time"), raw.vector("vod"))
    assert figures["thd_pct"] == pytest.approx(100 * 0.05 * gain(300e6) / gain(100e6), rel=0.02)
    assert figures["fund_mv"] == pytest.approx(1e3 * gain(100e6), rel=0.005)
