"""Adaptive three-tap equalizer with sign-sign LMS.

With held sections, the data reaches the pre tap through one section and the main and post
taps through two and three, every section stepping on the same clock edge, so that the taps
hold x(n+1), x(n) and x(n-1) together from that edge on, each scaled by the sections' gain.
The edge falls where the received data alone opens widest, and the slicers sample on the same
edge, just before the sections step. With all-pass sections the pre tap takes the data directly
and the main and post taps through one and two sections, and the slicers sample where the main
cursor peaks. Each tap follows the tap model; the main tap's load-free output mirror is 1:1 and the
side taps' are 1:3, and all three drive one 490 ohm pair, whose pole the block run gives. The
slicers sample the sum y at the bit clock, at the phase where the main cursor peaks:

    y = sum_k r_k [ G(w_k) P(h_k) + F G(w_fs) P(g_k) ] + sum_k r_k offset + noise
    g_k = a_in HP(u_k),  h_k = g_k + k3 g_k^3,  P = 1 / ((1 + s / w_pp) (1 + s / w_out))

with u_k the data at tap k and r_k its mirror ratio. A weight holds its DAC code, w = w_fs
code / code_max, with w_fs the weight DAC's full scale at the corner, from one update period after the update that set it, so that the DAC has
settled. Because G(w_k) steps only between updates, it multiplies the filtered h_k: the first
pole time constant after a step (about 0.15 ns) is taken at the new weight.

PRBS7 repeats every 127 bits, so the data, the fibre, the delay sections and the taps are taken
in their periodic steady state, through the FFT of one period. Only the noise and the codes
differ from one period to the next, so a run of 2 x 10^5 bits costs one pass of the update
loop.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from measure import prbs
from model import ModelError
from model.channel import LINK, UI
from model.delay import DelaySection
from model.lms import LmsSettings, LmsState
from model.tap import TYPICAL, high_pass

PERIOD = 127
AMPLITUDE = 0.15
EDGE = prbs.EDGE_PS * 1e-12
MAX_LATENCY_UI = 8
BAND_CODES = 2


@dataclass(frozen=True)
class EqualizerSettings:
    lms: LmsSettings = field(default_factory=LmsSettings)
    delay: DelaySection = field(default_factory=DelaySection)
    main_ratio: float = 1.0
    side_ratio: float = 1 / 3
    full_weight: float = 0.3       # DAC output at full code, V differential
    level_lsb: float = 4e-3        # dLev DAC step, V differential
    samples_per_ui: int = 32
    bits: int = 200_000
    judged_bits: int = 10_000
    seed: int = 1

    def __post_init__(self):
        if self.bits < self.judged_bits + 10 * self.lms.divider or self.judged_bits < PERIOD:
            raise ModelError(f"{self.bits} bits cannot hold {self.judged_bits} judged bits after adapting")
        if self.samples_per_ui < 8 or self.samples_per_ui % 2:
            raise ModelError("the waveform needs an even number of samples per UI, at least 8")


@dataclass
class Adaptation:
    eye_mv: float                  # vertical eye at the slicers' phase over the judged bits
    eye_best_mv: float             # vertical eye at the best phase within one UI
    eye_frozen_mv: float           # the same bits with the codes held at their judged medians
    codes: np.ndarray              # pre, post and dLev after each update
    update_bits: np.ndarray
    decisions: np.ndarray          # every bit, 1 for +1
    errors: np.ndarray
    convergence_bits: int          # first bit at which every code lies within BAND_CODES of its judged median
    final_codes: tuple
    dither: tuple                  # peak-to-peak code over the judged bits
    decision_errors: int           # data decisions against the sent bits, judged bits


def periodic_nrz(bits, samples_per_ui, amplitude=AMPLITUDE, edge=EDGE):
    """One period of +/-amplitude NRZ with linear edges from each bit boundary."""
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    previous = np.roll(levels, 1)
    ramp = np.minimum(np.arange(samples_per_ui) * (UI / samples_per_ui) / edge, 1.0)
    return (previous[:, None] + (levels - previous)[:, None] * ramp).ravel()


def two_pole_noise_bandwidth(f_a, f_b):
    """Integral over all frequency of |1 / ((1 + j f / f_a) (1 + j f / f_b))|^2, (pi / 2) f_a f_b / (f_a + f_b)."""
    return math.pi / 2 * f_a * f_b / (f_a + f_b)


class Equalizer:
    """Three taps of one corner's model, with their delay sections, slicers and LMS logic."""

    def __init__(self, model, settings=None, channel=LINK, amplitude=AMPLITUDE):
        self.model = model
        self.settings = settings = settings or EqualizerSettings()
        samples = settings.samples_per_ui
        step = UI / samples

        # Send one period of PRBS7 through the fibre
        self.pattern = prbs.prbs7(PERIOD).astype(int)
        sent = periodic_nrz(self.pattern, samples, amplitude)
        frequency = np.fft.rfftfreq(sent.size, step)
        received = np.fft.irfft(np.fft.rfft(sent) * channel.response(frequency), sent.size)

        # Hold the data for all three taps on one edge, or delay it for the main and post taps
        self.edge_phase = None
        if settings.delay.form == "held":
            self.edge_phase = self.data_phase(received)
            pre_in = settings.delay.apply(received, samples, self.edge_phase)
            main_in = settings.delay.apply(pre_in, samples, self.edge_phase)
            post_in = settings.delay.apply(main_in, samples, self.edge_phase)
        else:
            first_phase = samples // 2
            second_phase = (first_phase + int(round(settings.delay.delay / step))) % samples
            pre_in = received
            main_in = settings.delay.apply(received, samples, first_phase)
            post_in = settings.delay.apply(main_in, samples, second_phase)

        # Run each tap's input network, core term and poles
        poles = (1 / (1 + 1j * frequency / model.f_pp)) * (1 / (1 + 1j * frequency / model.f_out))
        input_network = model.a_in * high_pass(frequency, model.f_hp)
        self.cubic, self.linear = [], []
        for data in (pre_in, main_in, post_in):
            gate = np.fft.irfft(np.fft.rfft(data) * input_network, sent.size)
            cubic = gate + model.k3 * gate * gate * gate
            self.cubic.append(np.fft.irfft(np.fft.rfft(cubic) * poles, sent.size))
            self.linear.append(np.fft.irfft(np.fft.rfft(gate) * poles, sent.size))

        # Fix the output's sign and the main tap's part
        self.polarity = 1 if model.core_gain(model.full_weight) > 0 else -1
        ratios = (settings.side_ratio, settings.main_ratio, settings.side_ratio)
        leak = model.feedthrough * model.weight_gain(model.full_weight)
        main_gain = model.weight_gain(self.weight(self.settings.lms.code_max))
        fixed = ratios[1] * main_gain * self.cubic[1]
        for ratio, linear in zip(ratios, self.linear):
            fixed = fixed + ratio * leak * linear
        self.fixed = self.polarity * (fixed + sum(ratios) * model.offset)
        self.pre_part = self.polarity * ratios[0] * self.cubic[0]
        self.post_part = self.polarity * ratios[2] * self.cubic[2]

        # Take each tap's noise as white at the output density under its two poles
        bandwidth = two_pole_noise_bandwidth(model.f_pp, model.f_out)
        self.noise_rms = model.noise_density * math.sqrt(bandwidth * sum(r * r for r in ratios))

        # Sample where the main cursor peaks
        self.latency, self.phase = self.main_cursor_peak()

        # Gain of every tap code
        codes = np.arange(-settings.lms.code_max, settings.lms.code_max + 1)
        self.code_gain = model.weight_gain(self.weight(codes))

    def weight(self, code):
        return self.settings.full_weight * np.asarray(code, dtype=float) / self.settings.lms.code_max

    def correlation(self, waveform):
        """Correlation of a waveform with the sent symbols at every shift of the period."""
        samples = self.settings.samples_per_ui
        symbols = np.zeros(PERIOD * samples)
        symbols[::samples] = np.where(self.pattern == 1, 1.0, -1.0)
        return np.fft.irfft(np.conj(np.fft.rfft(symbols)) * np.fft.rfft(waveform), symbols.size)

    def data_phase(self, received):
        """Sample phase within the UI at which the received data alone correlates best with the bits."""
        samples = self.settings.samples_per_ui
        shifts = np.arange((MAX_LATENCY_UI + 1) * samples)
        return int(shifts[np.argmax(self.correlation(received)[shifts])]) % samples

    def main_cursor_peak(self):
        """Latency in UI and phase in samples at which the main tap alone correlates best with the bits.

        Held sections fix the phase to their edge, where the slicers sample.
        """
        samples = self.settings.samples_per_ui
        shifts = np.arange((MAX_LATENCY_UI + 1) * samples)
        if self.edge_phase is not None:
            shifts = shifts[shifts % samples == self.edge_phase]
        return divmod(int(shifts[np.argmax(self.correlation(self.fixed)[shifts])]), samples)

    def sample_index(self, bits, offset=0):
        samples = self.settings.samples_per_ui
        return ((np.asarray(bits) + self.latency) * samples + self.phase + offset) % (PERIOD * samples)

    def output(self, bits, pre_codes, post_codes, noise, offset=0):
        """y at the bits for their pre and post codes, in the order the update loop uses."""
        index = self.sample_index(bits, offset)
        shift = self.settings.lms.code_max
        return (self.fixed[index] + self.code_gain[np.asarray(pre_codes) + shift] * self.pre_part[index]
                + self.code_gain[np.asarray(post_codes) + shift] * self.post_part[index] + noise)

    def adapt(self):
        """Run the LMS logic from reset and judge the eye over the last bits."""
        settings, lms = self.settings, self.settings.lms
        rng = np.random.default_rng(settings.seed)
        noise = rng.normal(0.0, self.noise_rms, settings.bits) if self.noise_rms > 0 else np.zeros(settings.bits)
        level_lsb = settings.level_lsb

        # Index the parts at the slicers' phase for every bit
        every = np.arange(settings.bits)
        index = self.sample_index(every)
        fixed, pre_part, post_part = self.fixed[index].tolist(), self.pre_part[index].tolist(), self.post_part[index].tolist()
        gain = self.code_gain.tolist()
        noise_list = noise.tolist()
        shift = lms.code_max

        # Step the logic once each update period
        state = LmsState(lms)
        updates = (settings.bits - 2 - lms.divider // 2) // lms.divider
        update_bits = np.array([lms.update_bit(j) for j in range(updates)])
        history = np.empty((updates, 3), dtype=int)
        pre, post, level = reset_codes = state.codes
        for j, bit in enumerate(update_bits.tolist()):
            g_pre, g_post = gain[pre + shift], gain[post + shift]
            y = [fixed[n] + g_pre * pre_part[n] + g_post * post_part[n] + noise_list[n] for n in (bit - 1, bit, bit + 1)]
            state.update(int(y[2] > 0), int(y[1] > 0), int(y[0] > 0), int(y[1] > level * level_lsb))
            pre, post, level = history[j] = state.codes

        # Hold each update's codes from one update period on
        start = np.concatenate(([0], update_bits + lms.divider - 1))
        held = np.concatenate(([reset_codes], history))
        which = np.searchsorted(start, every, side="right") - 1
        pre_bits, post_bits, level_bits = held[which, 0], held[which, 1], held[which, 2]
        y = self.output(every, pre_bits, post_bits, noise)
        decisions = (y > 0).astype(np.int8)
        errors = (y > level_bits * level_lsb).astype(np.int8)

        # Judge the eye over the last bits
        judged = every[-settings.judged_bits:]
        sent = self.pattern[judged % PERIOD]
        eye = self.eye(y[judged], sent)
        scan = [self.eye(self.output(judged, pre_bits[judged], post_bits[judged], noise[judged], offset), sent)
                for offset in range(-settings.samples_per_ui // 2, settings.samples_per_ui // 2 + 1)]
        tail = history[update_bits >= judged[0]]
        medians = np.median(tail, axis=0).round().astype(int)
        frozen = self.output(judged, np.full(judged.size, medians[0]), np.full(judged.size, medians[1]), noise[judged])

        # Find when the codes first come within a band around their judged medians
        inside = np.flatnonzero(np.all(np.abs(history - medians) <= BAND_CODES, axis=1))
        convergence = int(update_bits[inside[0]]) if inside.size else settings.bits
        return Adaptation(
            eye_mv=1e3 * eye, eye_best_mv=1e3 * max(scan), eye_frozen_mv=1e3 * self.eye(frozen, sent),
            codes=history, update_bits=update_bits, decisions=decisions, errors=errors,
            convergence_bits=convergence, final_codes=tuple(int(code) for code in medians),
            dither=tuple(int(code) for code in tail.max(axis=0) - tail.min(axis=0)),
            decision_errors=int(np.count_nonzero(decisions[judged] != sent)))

    @staticmethod
    def eye(y, sent):
        """min(y | 1) - max(y | 0)."""
        ones, zeros = sent == 1, sent == 0
        if not ones.any() or not zeros.any():
            raise ModelError("the judged bits hold no ones or no zeros")
        return float(y[ones].min() - y[zeros].max())


def record(settings, bits, seed, model=None):
    """Decisions and error signs of a seeded run from reset, for the logic's testbench vectors.

    The run uses the typical tap model unless one is given.
    """
    equalizer = Equalizer(model or TYPICAL, EqualizerSettings(lms=settings, bits=bits, seed=seed,
                                                              judged_bits=min(10_000, bits // 4)))
    result = equalizer.adapt()
    return result.decisions, result.errors
