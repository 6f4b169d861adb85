"""Weight DAC measurements."""

import numpy as np
import pytest

from measure import MeasureError
from measure.dac import decode, gain_figures, settling, settling_figures, transfer_figures

CODES = np.arange(-31, 32)
LSB = 0.01


def bit_waveforms(codes):
    """Driver levels of 1.2 V for a sequence of two's-complement codes, least significant bit first."""
    offsets = np.where(codes < 0, codes + 64, codes)
    return [1.2 * ((offsets >> bit) & 1) for bit in range(6)]


def test_ideal_line_has_no_error():
    print("checking an ideal transfer")
    figures = transfer_figures(CODES, LSB * CODES, 0.6 + 0 * CODES)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["full_scale_mv"] == pytest.approx(310)
    assert figures["output_nonmonotonic_steps"] == 0


def test_carry_error_shows_in_dnl_and_monotonicity():
    print("checking a sign-bit carry that steps back by half an LSB")
    output = LSB * CODES + np.where(CODES >= 0, -1.5 * LSB, 0)
    output[-1] = 31 * LSB
    figures = transfer_figures(CODES, output, 0.6 + 0 * CODES)
    assert figures["output_nonmonotonic_steps"] == 1
    assert figures["dnl_lsb"] > 1.4


def test_gain_takes_the_worse_end_and_counts_steps_back():
    print("checking the full-code gain and the steps against the code")
    gain = 0.03 * CODES
    gain[0] = -1.0
    gain[40], gain[41] = gain[41], gain[40]
    figures = gain_figures(CODES, gain)
    assert figures["gain_vv"] == pytest.approx(0.93)
    assert figures["nonmonotonic_steps"] == 1


@pytest.mark.parametrize("codes", [CODES[:-1], CODES[::-1], np.append(CODES[:-1], 30)])
def test_sweep_must_hold_every_code_once_in_order(codes):
    print(f"checking a sweep of {codes.size} codes")
    with pytest.raises(MeasureError):
        transfer_figures(codes, LSB * codes, 0.6 + 0 * codes)


def test_decode_reads_twos_complement():
    print("checking the code decoder")
    codes = np.array([-31, -1, 0, 1, 31])
    assert list(decode(bit_waveforms(codes), 0.6)) == list(codes)


def step_record(tau, sequence, window=40e-9, step=20e-12):
    """Output that moves exponentially towards each code's static value, with its driver bits."""
    time = np.arange(0, window * len(sequence), step)
    codes = np.array(sequence)[np.minimum((time // window).astype(int), len(sequence) - 1)]
    output = np.empty_like(time)
    value = LSB * sequence[0]
    for index in range(time.size):
        target = LSB * codes[index]
        value = target + (value - target) * np.exp(-step / tau) if index else value
        output[index] = value
    return time, output, bit_waveforms(codes)


def test_settling_of_an_exponential():
    print("checking settling against the closed form")
    tau = 1e-9
    time, output, bits = step_record(tau, [-1, 0, -1, -31, 31, -31])
    steps = settling(time, output, bits, CODES, LSB * CODES)
    assert [(before, after) for before, after, _ in steps] == [(-1, 0), (0, -1), (-1, -31), (-31, 31), (31, -31)]
    full = [seconds for before, after, seconds in steps if abs(after - before) == 62]
    assert full[0] == pytest.approx(tau * np.log(62 / 0.5), abs=0.05e-9)
    figures = settling_figures(steps)
    assert figures["settle_ns"] == pytest.approx(1e9 * tau * np.log(62 / 0.5), abs=0.05)


def test_unsettled_step_gets_the_whole_interval():
    print("checking a step that has not settled when the next one comes")
    time, output, bits = step_record(30e-9, [-1, 0, -1, -31, 31, -31])
    steps = settling(time, output, bits, CODES, LSB * CODES)
    assert max(seconds for _, _, seconds in steps) >= 39e-9


def test_settling_needs_both_kinds_of_step():
    print("checking that a record without a full-scale step is refused")
    time, output, bits = step_record(1e-9, [-1, 0, -1])
    with pytest.raises(MeasureError):
        settling_figures(settling(time, output, bits, CODES, LSB * CODES))


def test_falling_transfer_still_gives_failing_figures():
    print("checking a transfer that falls from end to end")
    figures = transfer_figures(CODES, -LSB * CODES, 0.6 + 0 * CODES)
    assert figures["output_nonmonotonic_steps"] == 62
    assert figures["full_scale_mv"] < 0


def test_flat_transfer_is_refused():
    print("checking a transfer with no span")
    with pytest.raises(MeasureError):
        transfer_figures(CODES, 0 * CODES, 0.6 + 0 * CODES)
