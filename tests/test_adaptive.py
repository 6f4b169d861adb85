"""Adaptive equalizer model and its delay sections against known answers."""

import math

import numpy as np
import pytest

from model import ModelError
from model.adaptive import Equalizer, EqualizerSettings, periodic_nrz
from model.channel import UI
from model.delay import (DelaySection, allpass_group_delay, allpass_response, bandwidth_for_settling,
                         pole_for_bandwidth)
from model.equalizer import tap_coefficients
from model.lms import LmsSettings
from model.tap import TapModel

SAMPLES = 32
WIDE = 1e13


class CursorChannel:
    """Three UI-spaced cursors with nothing between them: c_pre, c_main and c_post."""

    def __init__(self, cursors):
        self.cursors = cursors

    def response(self, frequency):
        turn = np.exp(-2j * math.pi * np.asarray(frequency) * UI)
        # The main cursor sits one UI late, so the pre-cursor arrives with no delay
        return self.cursors[0] + self.cursors[1] * turn + self.cursors[2] * turn * turn


def ideal_tap():
    """A linear tap with poles far above the data, no leak, offset or noise."""
    return TapModel("ideal", a_in=1.0, f_hp=1.0, c1=3.0, c2=0.0, c3=0.0, k3=0.0, f_pp=1e12, f_out=1e12,
                    feedthrough=0.0, offset=0.0, noise_density=0.0)


def test_adaptation_reaches_zero_forcing_codes():
    cursors = (0.05, 0.6, 0.08)
    logic = LmsSettings(bits=6, fraction=3, divider_log2=4, level_bits=7, level_fraction=2, level_start=8)
    settings = EqualizerSettings(lms=logic, delay=DelaySection("held", 0.0, WIDE), level_lsb=2e-3,
                                 bits=100_000, samples_per_ui=SAMPLES)
    equalizer = Equalizer(ideal_tap(), settings, channel=CursorChannel(cursors), amplitude=0.15)
    result = equalizer.adapt()
    print(f"adapted codes {result.final_codes}, eye {result.eye_mv:.1f} mV")

    # Scale the zero-forcing coefficients to the main tap's fixed full code
    coefficients = tap_coefficients(np.array(cursors), 1, window=1)
    side = coefficients / coefficients[1] / settings.side_ratio * logic.code_max
    expected = np.round(side[[0, 2]]).astype(int)
    print(f"zero-forcing codes {side[0]:.2f} and {side[2]:.2f}")
    assert np.sign(result.final_codes[0]) == np.sign(side[0]) == -1
    assert np.sign(result.final_codes[1]) == np.sign(side[2]) == -1
    assert abs(result.final_codes[0] - side[0]) <= 2 and abs(result.final_codes[1] - side[2]) <= 2, expected
    assert result.decision_errors == 0


def test_adaptation_saturates_at_the_code_end():
    # A post-cursor beyond the 1:3 mirror's reach drives the post code to its end and holds it there
    cursors = (0.0, 0.5, 0.3)
    logic = LmsSettings(bits=5, fraction=1, divider_log2=3, level_bits=7, level_fraction=1, level_start=8)
    settings = EqualizerSettings(lms=logic, delay=DelaySection("held", 0.0, WIDE), level_lsb=2e-3,
                                 bits=40_000, judged_bits=5_000, samples_per_ui=SAMPLES)
    result = Equalizer(ideal_tap(), settings, channel=CursorChannel(cursors)).adapt()
    assert result.codes[:, 1].min() == -logic.code_max
    assert result.final_codes[1] == -logic.code_max


def test_allpass_is_flat_with_its_group_delay():
    delay = 0.8e-9
    frequency = np.linspace(1e6, 3e9, 3001)
    response = allpass_response(frequency, delay)
    assert np.allclose(np.abs(response), 1.0)
    phase = np.unwrap(np.angle(response))
    numeric = -np.gradient(phase, 2 * math.pi * frequency)
    assert np.allclose(numeric[1:-1], allpass_group_delay(frequency, delay)[1:-1], rtol=1e-3)
    assert allpass_group_delay(0.0, delay) == pytest.approx(delay)


def test_allpass_section_delays_a_slow_sine():
    # A sine far under the all-pass corner comes out one UI late and untouched in amplitude
    period_bits = 127
    time = np.arange(period_bits * SAMPLES) * UI / SAMPLES
    tone = 1 / (period_bits * UI) * 4
    section = DelaySection("allpass", 0.0, WIDE)
    output = section.apply(np.sin(2 * math.pi * tone * time), SAMPLES, 0)
    expected = np.sin(2 * math.pi * tone * (time - allpass_group_delay(tone, section.delay)))
    assert np.max(np.abs(output - expected)) < 1e-3


def test_held_section_holds_the_sample_from_the_edge():
    bits = np.random.default_rng(3).integers(0, 2, 127)
    waveform = periodic_nrz(bits, SAMPLES, 1.0, edge=0.3 * UI) + np.linspace(0, 0.1, 127 * SAMPLES)
    phase = SAMPLES // 2
    section = DelaySection("held", 0.0, WIDE, gain=0.9)
    output = section.apply(waveform, SAMPLES, phase)

    # Every sample from the one after the edge to the next edge holds gain times the sample taken
    taken = waveform[phase::SAMPLES]
    for offset in (1, SAMPLES // 2, SAMPLES):
        held = output[(np.arange(127) * SAMPLES + phase + offset) % output.size]
        assert np.allclose(held, 0.9 * taken, atol=1e-3), offset


def test_held_sections_in_cascade_add_one_ui_each():
    bits = np.random.default_rng(4).integers(0, 2, 127)
    waveform = periodic_nrz(bits, SAMPLES, 1.0, edge=0.3 * UI)
    phase = 5
    section = DelaySection("held", 0.0, WIDE)
    first = section.apply(waveform, SAMPLES, phase)
    second = section.apply(first, SAMPLES, phase)
    third = section.apply(second, SAMPLES, phase)
    taken = waveform[phase::SAMPLES]
    middle = (np.arange(127) * SAMPLES + phase + SAMPLES // 2) % waveform.size
    assert np.allclose(first[middle], taken, atol=1e-3)
    assert np.allclose(second[middle], np.roll(taken, 1), atol=1e-3)
    assert np.allclose(third[middle], np.roll(taken, 2), atol=1e-3)


def test_held_section_settles_through_its_pole():
    # One held step in a long period settles as 1 - exp(-2 pi f t), read a quarter, a half and
    # three quarters of a UI after the edge, clear of the ringing of the sampled step; the
    # band-limited step crosses its midpoint half a sample before the first new sample
    samples, period = 64, 400
    waveform = np.zeros(period * samples)
    waveform[(period // 2) * samples:] = 1.0
    section = DelaySection("held", 0.0, 0.5e9)
    output = section.apply(waveform, samples, 0)
    start = (period // 2) * samples + 1
    after = np.array([samples // 4, samples // 2, 3 * samples // 4])
    expected = 1 - np.exp(-2 * math.pi * section.pole * (after + 0.5) * UI / samples)
    assert np.allclose(output[start + after], expected, atol=0.005)


def test_settling_time_sets_the_pole():
    settle = 400e-12
    section = DelaySection("held", 0.0, bandwidth_for_settling(settle))
    assert section.settle == pytest.approx(settle)
    assert math.exp(-2 * math.pi * section.pole * settle) == pytest.approx(0.01)


def test_held_section_has_no_delay_error():
    with pytest.raises(ModelError):
        DelaySection("held", 0.1, WIDE)


def test_pole_for_two_sections():
    pole = pole_for_bandwidth(1e9)
    magnitude = 1 / (1 + (1e9 / pole) ** 2)
    assert magnitude**2 == pytest.approx(0.5)


def test_settings_refuse_a_short_record():
    with pytest.raises(ModelError):
        EqualizerSettings(bits=5_000, judged_bits=10_000)


def test_logic_defaults_are_the_budgets():
    # The flow and the testbench build the logic with its default parameters
    import re
    from pathlib import Path

    from model import budget
    text = (Path(__file__).resolve().parent.parent / "rtl" / "lms_logic.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"parameter int (\w+) = (\d+)", text)}
    assert found == {"BITS": budget.LOGIC.bits, "FRACTION": budget.LOGIC.fraction,
                     "DIVIDER_LOG2": budget.LOGIC.divider_log2, "LEVEL_BITS": budget.LOGIC.level_bits,
                     "LEVEL_FRACTION": budget.LOGIC.level_fraction, "LEVEL_START": budget.LOGIC.level_start,
                     "PRE_START": budget.LOGIC.pre_start, "POST_START": budget.LOGIC.post_start}
    assert LmsSettings() == budget.LOGIC
