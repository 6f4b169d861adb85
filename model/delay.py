"""One-UI delay sections of the equalizer.

Each section has a gain g and ends in a first-order pole, placed so that two sections in
cascade fall 3 dB at the given bandwidth:

    f_pole = f_bw / sqrt(sqrt(2) - 1)

so that a held step settles to 1% in t_1% = ln(100) / (2 pi f_pole).

The all-pass form delays the data by (1 + error) UI through a cascade of first-order all-pass
stages, each ((1 - s / wa) / (1 + s / wa)) with a group delay of 2 / wa at DC, so its magnitude
is flat and only its group delay falls at high frequency. The held form is a master-slave
track-and-hold on the bit clock: it takes its input at the clock edge and holds g times that
value from the edge until the next one, its steps settling through the pole. Held sections in
cascade all step on the same edge, so each adds exactly one UI.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import ModelError
from model.channel import UI

FORMS = ("allpass", "held")
SETTLE_LOG = math.log(100)
ALLPASS_STAGES = 4


def pole_for_bandwidth(bandwidth, sections=2):
    """Pole of one section such that the cascade of sections falls 3 dB at bandwidth."""
    if not (math.isfinite(bandwidth) and bandwidth > 0):
        raise ModelError(f"the delay bandwidth must be a positive frequency ({bandwidth})")
    return bandwidth / math.sqrt(2 ** (1 / sections) - 1)


def bandwidth_for_settling(settle, sections=2):
    """Bandwidth after sections whose held steps each settle to 1% in settle seconds."""
    if not (math.isfinite(settle) and settle > 0):
        raise ModelError(f"the settling time must be a positive time ({settle})")
    return SETTLE_LOG / (2 * math.pi * settle) * math.sqrt(2 ** (1 / sections) - 1)


def allpass_response(frequency, delay, stages=ALLPASS_STAGES):
    """((1 - j f / fa) / (1 + j f / fa))^stages with a DC group delay of delay, fa = stages / (pi delay)."""
    corner = stages / (math.pi * delay)
    ratio = 1j * np.asarray(frequency, dtype=float) / corner
    return ((1 - ratio) / (1 + ratio)) ** stages


def allpass_group_delay(frequency, delay, stages=ALLPASS_STAGES):
    """Closed form: stages (1 / (pi fa)) / (1 + (f / fa)^2)."""
    corner = stages / (math.pi * delay)
    return stages / (math.pi * corner) / (1 + (np.asarray(frequency, dtype=float) / corner) ** 2)


@dataclass(frozen=True)
class DelaySection:
    form: str = "allpass"
    error: float = 0.0          # all-pass delay error as a share of one UI
    bandwidth: float = 2e9      # -3 dB bandwidth after two sections
    gain: float = 1.0           # from the section's input to its output

    def __post_init__(self):
        if self.form not in FORMS:
            raise ModelError(f"the delay form must be one of {', '.join(FORMS)}, not {self.form}")
        if not (math.isfinite(self.error) and -0.5 < self.error < 0.5):
            raise ModelError(f"a delay error of {self.error} UI lies outside -0.5 to 0.5")
        if self.form == "held" and self.error:
            raise ModelError("a held section steps on the clock edge, so it has no delay error")
        if not (math.isfinite(self.gain) and 0 < self.gain <= 2):
            raise ModelError(f"a section gain of {self.gain} lies outside 0 to 2")
        pole_for_bandwidth(self.bandwidth)

    @property
    def delay(self):
        return (1 + self.error) * UI

    @property
    def pole(self):
        return pole_for_bandwidth(self.bandwidth)

    @property
    def settle(self):
        """Time for a held step to settle to 1% through the section's pole."""
        return SETTLE_LOG / (2 * math.pi * self.pole)

    def apply(self, waveform, samples_per_ui, phase):
        """One section on one period of a periodic waveform, samples_per_ui a UI.

        The held form takes the input at sample phase of each UI, the last sample before the
        clock edge, and steps its output from the next sample. Both forms work on the periodic
        steady state, through the FFT of the period.
        """
        waveform = np.asarray(waveform, dtype=float)
        if waveform.ndim != 1 or waveform.size % samples_per_ui:
            raise ModelError("the delay section needs whole UIs of a one-dimensional waveform")
        step = UI / samples_per_ui
        frequency = np.fft.rfftfreq(waveform.size, step)
        pole = self.gain / (1 + 1j * frequency / self.pole)

        # Delay through the all-pass stages
        if self.form == "allpass":
            return np.fft.irfft(np.fft.rfft(waveform) * allpass_response(frequency, self.delay) * pole, waveform.size)

        # Take the input before the edge and hold it from the edge for one UI
        held = np.roll(np.repeat(waveform[phase::samples_per_ui], samples_per_ui), phase + 1)
        return np.fft.irfft(np.fft.rfft(held) * pole, waveform.size)
