"""Tap model built from its block parameters.

The tap maps the differential data at its pins, x, to the differential output, y:

    vg = a_in * HP(x),                 HP(s) = s / (s + 2 pi f_hp)
    u  = G(w) * (vg + k3 * vg^3) + F * G(w_fs) * vg
    y  = P(u) + offset + noise,        P(s) = 1 / ((1 + s / 2 pi f_pp) (1 + s / 2 pi f_out))

with the core gain against weight G(w) = c1 w + c2 w^2 + c3 w^3, in volts of output per volt
across the triode gates, and the noise white at the output density n0 under the same two poles.
"""

import json
import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy import optimize, signal

from model import ModelError

REFERENCE_HZ = 10e6
FULL_WEIGHT_V = 0.3


def two_pole_bandwidth(f_a, f_b):
    """-3 dB frequency of 1 / ((1 + j f / f_a) (1 + j f / f_b)).

    With x = f^2, (1 + x / f_a^2) (1 + x / f_b^2) = 2 gives
    x^2 + (f_a^2 + f_b^2) x - f_a^2 f_b^2 = 0, whose positive root is taken.
    """
    if f_a <= 0 or f_b <= 0:
        raise ModelError("both poles must be positive frequencies")
    total, product = f_a**2 + f_b**2, f_a**2 * f_b**2
    return math.sqrt((-total + math.sqrt(total**2 + 4 * product)) / 2)


def high_pass(frequency, f_hp):
    """First-order high-pass j f / (f_hp + j f) of the coupling network."""
    jf = 1j * np.asarray(frequency, dtype=float)
    return jf / (f_hp + jf)


def low_pass(frequency, f_pole):
    return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / f_pole)


def discrete_pole(f_pole, rate, high=False):
    """Bilinear first-order section, prewarped so that its -3 dB point stays at f_pole."""
    warped = 2 * rate * math.tan(math.pi * f_pole / rate)
    numerator = [1, 0] if high else [0, warped]
    return signal.bilinear(numerator, [1, warped], fs=rate)


@dataclass
class TapModel:
    corner: str
    a_in: float
    f_hp: float
    c1: float
    c2: float
    c3: float
    k3: float
    f_pp: float
    f_out: float
    feedthrough: float
    offset: float
    noise_density: float
    full_weight: float = FULL_WEIGHT_V

    def __post_init__(self):
        for name, value in asdict(self).items():
            if name != "corner" and not math.isfinite(value):
                raise ModelError(f"the model parameter {name} is not finite ({value})")
        for name in ("a_in", "f_hp", "f_pp", "f_out", "full_weight"):
            if getattr(self, name) <= 0:
                raise ModelError(f"the model parameter {name} must be positive ({getattr(self, name)})")
        if self.noise_density < 0:
            raise ModelError("the noise density cannot be negative")

    # Gain against weight
    def weight_gain(self, weight):
        """G(w) = c1 w + c2 w^2 + c3 w^3, without the feedthrough."""
        weight = np.asarray(weight, dtype=float)
        return self.c1 * weight + self.c2 * weight**2 + self.c3 * weight**3

    def core_gain(self, weight):
        """Output per volt across the triode gates: G(w) + F G(w_fs)."""
        return self.weight_gain(weight) + self.feedthrough * self.weight_gain(self.full_weight)

    def gain(self, weight, frequency=REFERENCE_HZ):
        """Signed gain from the data pins to the output, taken at frequency."""
        response = complex(self.response(frequency, weight))
        return math.copysign(abs(response), response.real)

    def weight_for(self, gain_share):
        """Weight whose core gain is gain_share of the full-weight gain (-1 to 1)."""
        if not -1 <= gain_share <= 1:
            raise ModelError(f"a gain share of {gain_share} lies outside -1 to 1")
        full = self.core_gain(self.full_weight)
        target = gain_share * full
        try:
            return float(optimize.brentq(lambda weight: self.core_gain(weight) - target,
                                         -1.5 * self.full_weight, 1.5 * self.full_weight))
        except ValueError:
            raise ModelError(f"no weight within 1.5 times full weight gives a gain share of {gain_share}") from None

    # Small-signal response
    def response(self, frequency, weight):
        """a_in HP(f) (G(w) + F G(w_fs)) / ((1 + j f / f_pp) (1 + j f / f_out))."""
        return (self.a_in * high_pass(frequency, self.f_hp) * self.core_gain(weight)
                * low_pass(frequency, self.f_pp) * low_pass(frequency, self.f_out))

    def bandwidth(self, weight=FULL_WEIGHT_V, reference_hz=REFERENCE_HZ):
        """First frequency above reference_hz where |H| falls 3 dB under its value there."""
        reference = abs(self.response(reference_hz, weight))
        if reference == 0:
            raise ModelError("the model has no gain at this weight")
        target = reference / math.sqrt(2)
        upper = 10 * max(self.f_pp, self.f_out)
        return float(optimize.brentq(lambda f: abs(self.response(f, weight)) - target, reference_hz, upper, xtol=1e3))

    def hd3(self, gate_amplitude):
        """Third harmonic over the fundamental for a gate sine of gate_amplitude, k3 A^2 / 4."""
        return abs(self.k3) * gate_amplitude**2 / 4

    def noise_rms(self, f_low=10e3, f_high=1e9, points=2000):
        """n0 times the root of the integral of |P(f)|^2 from f_low to f_high."""
        frequency = np.geomspace(f_low, f_high, points)
        shape = np.abs(low_pass(frequency, self.f_pp) * low_pass(frequency, self.f_out)) ** 2
        return float(self.noise_density * math.sqrt(np.trapezoid(shape, frequency)))

    # Time domain
    def run(self, data, step, weight, rng=None):
        """Output for the data waveform sampled every step seconds, noise drawn from rng."""
        data = np.asarray(data, dtype=float)
        if data.ndim != 1 or data.size < 2:
            raise ModelError("the data must be a one-dimensional waveform of two samples or more")
        rate = 1 / step
        if max(self.f_pp, self.f_out) >= rate / 4:
            raise ModelError(f"a step of {step:g} s is too coarse for poles at {self.f_pp:g} and {self.f_out:g} Hz")

        # Input network and core
        gate = self.a_in * signal.lfilter(*discrete_pole(self.f_hp, rate, high=True), data)
        core = (self.weight_gain(weight) * (gate + self.k3 * gate**3)
                + self.feedthrough * self.weight_gain(self.full_weight) * gate)

        # Add the output noise ahead of the two poles, white at n0 over half the rate
        if rng is not None and self.noise_density > 0:
            core = core + rng.normal(0, self.noise_density * math.sqrt(rate / 2), data.size)

        # Mirror and output poles
        for f_pole in (self.f_pp, self.f_out):
            core = signal.lfilter(*discrete_pole(f_pole, rate), core)
        return core + self.offset

    # Storage
    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                values = json.load(handle)
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: cannot read the model ({error})") from None
        try:
            return cls(**values)
        except TypeError as error:
            raise ModelError(f"{path}: {error}") from None


# Typical model, rounded from the model bench at tt on the extracted core and mirror
TYPICAL = TapModel("tt", a_in=0.788, f_hp=0.625e6, c1=3.43, c2=0.0, c3=2.44, k3=-1.66, f_pp=1.318e9, f_out=1.191e9,
                   feedthrough=0.00075, offset=0.0, noise_density=1.66e-8)
