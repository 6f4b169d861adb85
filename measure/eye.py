"""Vertical eye opening of the PRBS7 record."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError, check_time, prbs

PHASES = 64
MAX_LATENCY_UI = 8
MIN_BITS = 127


@dataclass
class Eye:
    opening: float
    latency: float
    phase: float


def eye_opening(time, signal, polarity, bits=None, start=prbs.JUDGED_FROM, first_bit=prbs.FIRST_BIT,
                bit_time=prbs.BIT_TIME, phases=PHASES, max_latency_ui=MAX_LATENCY_UI):
    """Best vertical opening, min(ones) - max(zeros), with bits classed by the known pattern.

    The latency is the delay from the start of each source bit, within 0 to max_latency_ui,
    at which the record correlates best with the bits times polarity. The sampling phase is
    then scanned over one UI centred on that latency.
    """
    if polarity not in (1, -1):
        raise MeasureError("the polarity must be +1 or -1")
    time, signal = check_time(time, signal)
    bits = prbs.bench_bits() if bits is None else np.asarray(bits)
    step = bit_time / phases

    # Keep the bits whose every trial sample lies in the judged record
    starts = first_bit + np.arange(bits.size) * bit_time
    judged = (starts - bit_time / 2 >= max(start, time[0])) & (starts + (max_latency_ui + 0.5) * bit_time <= time[-1])
    if judged.sum() < MIN_BITS:
        raise MeasureError(f"the record from {start:g} to {time[-1]:g} s holds {judged.sum()} judged bits, "
                           f"fewer than the {MIN_BITS} of one PRBS7 period")
    starts, bits = starts[judged], bits[judged]
    symbols = np.where(bits == 1, 1.0, -1.0)

    # Find the latency by correlation with the expected polarity
    delays = np.arange(max_latency_ui * phases + 1) * step
    samples = np.interp(starts[None, :] + delays[:, None], time, signal)
    samples -= samples.mean(axis=1, keepdims=True)
    latency = delays[np.argmax(polarity * samples @ symbols)]

    # Scan the sampling phase over one UI around it
    scan = latency + (np.arange(phases) - phases // 2) * step
    samples = polarity * np.interp(starts[None, :] + scan[:, None], time, signal)
    openings = samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)
    best = int(np.argmax(openings))
    return Eye(float(openings[best]), float(latency), float(scan[best]))


def eye_figures(time, positive, negative):
    opening_pos = eye_opening(time, positive, +1).opening
    opening_neg = eye_opening(time, negative, -1).opening
    return {"eye_mv": 1e3 * min(opening_pos, opening_neg), "eye_pos_mv": 1e3 * opening_pos, "eye_neg_mv": 1e3 * opening_neg}
