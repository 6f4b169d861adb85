"""Gain, bandwidth and feedthrough."""

import numpy as np

from measure import MeasureError

REFERENCE_HZ = 10e6
FEEDTHROUGH_HZ = 300e6


def check_sweep(frequency):
    frequency = np.real(np.asarray(frequency))
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency sweep must hold two or more positive, rising points")
    return frequency


def interpolate_log(frequency, values, at_hz):
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz / 1e6:g} MHz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return np.interp(np.log10(at_hz), np.log10(frequency), values)


def magnitude_at(frequency, response, at_hz):
    frequency = check_sweep(frequency)
    return float(interpolate_log(frequency, np.abs(response), at_hz))


def gain_at(frequency, response, at_hz=REFERENCE_HZ):
    """Magnitude at at_hz, signed by the real part there."""
    frequency = check_sweep(frequency)
    magnitude = interpolate_log(frequency, np.abs(response), at_hz)
    real = interpolate_log(frequency, np.real(response), at_hz)

    # Refuse a sign taken near 90 deg of phase, where it means nothing
    if abs(real) < 0.5 * magnitude:
        raise MeasureError(f"the phase at {at_hz / 1e6:g} MHz is more than 60 deg from 0 or 180 deg, so the gain has no sign")
    return float(np.copysign(magnitude, real))


def bandwidth(frequency, response, reference_hz=REFERENCE_HZ):
    """First frequency above reference_hz where the magnitude falls 3 dB under its value there."""
    frequency = check_sweep(frequency)
    magnitude = np.abs(response)
    reference = interpolate_log(frequency, magnitude, reference_hz)
    if reference <= 0:
        raise MeasureError(f"the response is zero at {reference_hz / 1e6:g} MHz")
    target = reference / np.sqrt(2)

    # Find the first point under the target above the reference
    above = np.nonzero((frequency > reference_hz) & (magnitude < target))[0]
    if above.size == 0:
        raise MeasureError(f"the response does not fall 3 dB within the sweep, which ends at {frequency[-1] / 1e6:g} MHz")
    index = above[0]
    if frequency[index - 1] > reference_hz:
        lower_frequency, lower_magnitude = frequency[index - 1], magnitude[index - 1]
    else:
        lower_frequency, lower_magnitude = reference_hz, reference

    # Interpolate the crossing in log frequency
    share = (lower_magnitude - target) / (lower_magnitude - magnitude[index])
    log_lower = np.log10(lower_frequency)
    return float(10 ** (log_lower + share * (np.log10(frequency[index]) - log_lower)))


def ac_figures(frequency, positive, negative):
    gain_pos, gain_neg = gain_at(frequency, positive), gain_at(frequency, negative)
    bw_pos, bw_neg = bandwidth(frequency, positive), bandwidth(frequency, negative)
    return {
        "gain_vv": min(abs(gain_pos), abs(gain_neg)),
        "bw_mhz": min(bw_pos, bw_neg) / 1e6,
        "gain_pos_vv": gain_pos,
        "gain_neg_vv": gain_neg,
        "bw_pos_mhz": bw_pos / 1e6,
        "bw_neg_mhz": bw_neg / 1e6,
    }


# An exactly zero output would give minus infinity, so the ratio is floored here
FEEDTHROUGH_FLOOR_DB = -300.0


def feedthrough_figures(frequency, zero, positive, negative, at_hz=FEEDTHROUGH_HZ):
    leak = magnitude_at(frequency, zero, at_hz)
    full = min(magnitude_at(frequency, positive, at_hz), magnitude_at(frequency, negative, at_hz))
    if full <= 0:
        raise MeasureError(f"a full-weight output is zero at {at_hz / 1e6:g} MHz")
    ratio = leak / full
    level = 20 * np.log10(ratio) if ratio > 0 else FEEDTHROUGH_FLOOR_DB
    return {
        "feedthrough_db": float(max(level, FEEDTHROUGH_FLOOR_DB)),
        "weight_error_pct": weight_error(frequency, zero, positive, at_hz),
    }


def weight_error(frequency, zero, positive, at_hz=FEEDTHROUGH_HZ):
    """Zero-weight output against the +300 mV output, in percent of full scale.

    The magnitude carries the sign of the in-phase part, so that mismatch samples of either
    sign can be pooled into a mean and a sigma.
    """
    frequency = check_sweep(frequency)
    leak = interpolate_log(frequency, zero.real, at_hz) + 1j * interpolate_log(frequency, zero.imag, at_hz)
    full = interpolate_log(frequency, positive.real, at_hz) + 1j * interpolate_log(frequency, positive.imag, at_hz)
    if abs(full) == 0:
        raise MeasureError(f"the +300 mV output is zero at {at_hz / 1e6:g} MHz")
    ratio = leak / full
    sign = -1.0 if ratio.real < 0 else 1.0
    return float(100 * sign * abs(ratio))
