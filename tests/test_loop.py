"""Loop gain tests."""

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure.loop import bias_loop_figures, loop_figures, return_ratio
from measure.rawfile import read_raw

CASES = Path(__file__).resolve().parents[1] / "build" / "tests" / "cases"
FREQUENCY = np.logspace(3, 10, 141)


def margin_of(ratio):
    """Unity-gain frequency and phase margin of a return-ratio function, by root finding."""
    unity = brentq(lambda f: abs(ratio(f)) - 1, 1e3, 1e10)
    return unity, 180 + np.degrees(np.angle(ratio(unity)))


def probe_runs(frequency, gm):
    """Both Tian runs on a driver of gm v(vrg) into 10 kohm || 0.25 pF and a load of 20 kohm || 0.1 pF.

    The true return ratio is gm / (Y_driver + Y_load). Voltage injection alone would give
    (gm + Y_load) / Y_driver, so the loading on both sides matters here.
    """
    s = 2j * np.pi * frequency
    driver, load = 1 / 10e3 + s * 0.25e-12, 1 / 20e3 + s * 0.1e-12
    total = driver + gm + load

    # Solve run 1, with v(vrg) - v(vcm) = 1 V and no net current into the network
    v_driver, v_load = -(gm + load) / total, driver / total

    # Solve run 2, with both nodes at 1 / total and the driver side taking its share of the 1 A
    i_driver = (driver + gm) / total
    return v_driver, v_load, i_driver, gm / (driver + load)


def two_pole_gm(frequency, dc=0.05, pole=159.15e3):
    return dc / (1 + 1j * frequency / pole)


def test_probe_equations_give_the_return_ratio():
    v_driver, v_load, i_driver, truth = probe_runs(FREQUENCY, two_pole_gm(FREQUENCY))
    assert np.allclose(return_ratio(v_driver, v_load, i_driver), truth, rtol=1e-9)
    assert not np.allclose(-v_driver / v_load, truth, rtol=0.1)


def test_known_phase_margin():
    v_driver, v_load, i_driver, _ = probe_runs(FREQUENCY, two_pole_gm(FREQUENCY))
    figures = bias_loop_figures(FREQUENCY, v_driver, v_load, i_driver)
    ratio = lambda f: probe_runs(np.array([f]), two_pole_gm(np.array([f])))[3][0]
    unity, margin = margin_of(ratio)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * np.log10(0.05 * 20e3 / 3), abs=0.01)


def test_ngspice_two_stage_loop():
    raw = read_raw(CASES / "tian_loop.raw")
    figures = bias_loop_figures(raw.vector("frequency"), raw.vector("tian_vdrv"), raw.vector("tian_vload"), raw.vector("tian_iprobe"))

    # Rebuild T from the deck: 1 mS into 100 kohm || 10 pF, 1 mS into 10 kohm || 20 kohm || 0.25 pF, divider of 1/2
    second = 1 / (1 / 10e3 + 1 / 20e3)
    ratio = lambda f: (1e-3 * 100e3 / (1 + 2j * np.pi * f * 100e3 * 10e-12)
                       * 1e-3 * second / (1 + 2j * np.pi * f * second * 0.25e-12) * 0.5)
    unity, margin = margin_of(ratio)
    assert margin == pytest.approx(63.7, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * np.log10(abs(ratio(1e3))), abs=0.01)


def test_single_pole_margin_is_90_deg():
    figures = loop_figures(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / 10e3))
    assert figures["pm_deg"] == pytest.approx(90, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(10.0, rel=0.01)


def test_swapped_sign_has_no_margin():
    v_driver, v_load, i_driver, _ = probe_runs(FREQUENCY, -two_pole_gm(FREQUENCY))
    assert bias_loop_figures(FREQUENCY, v_driver, v_load, i_driver)["pm_deg"] <= 0


def test_three_poles_unstable_margin_is_negative():
    ratio = 1000 / (1 + 1j * FREQUENCY / 1e5) ** 3
    assert loop_figures(FREQUENCY, ratio)["pm_deg"] < 0


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="never"):
        loop_figures(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e6))
    with pytest.raises(MeasureError, match="never"):
        loop_figures(FREQUENCY, 1e9 / (1 + 1j * FREQUENCY / 1e3))


def test_wrong_injection_fails():
    v_driver, v_load, i_driver, _ = probe_runs(FREQUENCY, two_pole_gm(FREQUENCY))
    with pytest.raises(MeasureError, match="not 1 V"):
        return_ratio(2 * v_driver, 2 * v_load, i_driver)
