"""Start-up settling tests."""

import numpy as np
import pytest

from measure import MeasureError
from measure.settle import node_startup_figures, settle_time, startup_figures

RAMP_END = 1e-6


def uneven_time(stop=10e-6, seed=8):
    steps = np.random.default_rng(seed).uniform(1e-9, 9e-9, int(stop / 5e-9) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def exponential(time, start, final, tau):
    """Linear ramp to start during the supply ramp, then an exponential to final."""
    settling = final + (start - final) * np.exp(-np.clip(time - RAMP_END, 0, None) / tau)
    return np.where(time < RAMP_END, start * time / RAMP_END, settling)


def test_rising_exponential():
    time = uneven_time()
    signal = exponential(time, 0.0, 0.75, 0.4e-6)
    assert settle_time(time, signal) == pytest.approx(0.4e-6 * np.log(100), rel=0.005)


def test_falling_exponential():
    time = uneven_time()
    signal = exponential(time, 1.2, 0.35, 0.3e-6)
    assert settle_time(time, signal) == pytest.approx(0.3e-6 * np.log(0.85 / 0.0035), rel=0.005)


def test_node_that_leaves_its_band_again():
    time = uneven_time()
    signal = np.interp(time, [0, 1e-6, 2e-6, 2.5e-6, 3e-6, 3.5e-6, 10e-6], [0, 0.5, 0.75, 0.75, 0.70, 0.75, 0.75])
    # Expect it back above 0.7425 V at 3.425 us on the last ramp
    assert settle_time(time, signal) == pytest.approx(2.425e-6, rel=0.002)


def test_slowest_node_sets_the_figure():
    time = uneven_time()
    nodes = {"v(vcm)": exponential(time, 0.0, 0.75, 0.4e-6), "nbias": exponential(time, 0.0, 0.55, 0.2e-6)}
    figures = startup_figures(time, nodes)
    assert figures["settle_vcm_us"] == pytest.approx(0.4 * np.log(100), rel=0.005)
    assert figures["settle_nbias_us"] == pytest.approx(0.2 * np.log(100), rel=0.005)
    assert figures["settle_us"] == figures["settle_vcm_us"]
    nodes = {"v(vcm)": nodes["nbias"], "nbias": nodes["v(vcm)"]}
    assert startup_figures(time, nodes)["settle_us"] == pytest.approx(0.4 * np.log(100), rel=0.005)


def test_node_settled_before_ramp_end():
    time = uneven_time()
    assert settle_time(time, np.full_like(time, 0.6)) == 0.0


def test_oscillating_node_fails():
    time = uneven_time()
    signal = 0.75 + 0.05 * np.sin(2 * np.pi * 5e6 * time)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, signal)


def test_late_settling_fails():
    time = uneven_time()
    signal = np.where(time < 9.9e-6, 0.5, 0.75)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, signal)


def test_zero_final_value_fails():
    time = uneven_time()
    with pytest.raises(MeasureError, match="zero"):
        settle_time(time, exponential(time, 0.5, 0.0, 0.1e-6) * (time < 5e-6))


def test_record_ending_in_the_ramp_fails():
    time = np.linspace(0, 0.9e-6, 100)
    with pytest.raises(MeasureError, match="before the supply ramp ends"):
        settle_time(time, time)


def test_node_startup_band_is_absolute_and_counts_the_ramp():
    # The common mode reaches 0.35 V as 0.1 V exp(-t/0.5 us) after the ramp: 5 mV at 0.5 ln 20 us
    time = np.linspace(0, 10e-6, 20001)
    mode = 0.35 - 0.1 * np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6)
    figures = node_startup_figures(time, mode)
    assert figures["settle_us"] == pytest.approx(1 + 0.5 * np.log(20), abs=2e-3)
    assert figures["final_mode_v"] == pytest.approx(0.35, abs=1e-6)


def test_node_startup_that_never_settles_fails():
    time = np.linspace(0, 10e-6, 20001)
    mode = 0.35 + 0.02 * np.sin(2 * np.pi * time / 1e-6)
    with pytest.raises(MeasureError):
        node_startup_figures(time, mode)
