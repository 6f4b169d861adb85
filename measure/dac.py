"""Weight DAC transfer and settling."""

import numpy as np

from measure import MeasureError, check_time

CODE_MAX = 31
BITS = 6


def check_sweep(code, *vectors):
    """Codes -31 to +31 in order, each once, with one value of every vector at each."""
    code = np.asarray(code, dtype=float)
    expected = np.arange(-CODE_MAX, CODE_MAX + 1)
    if code.shape != expected.shape or np.any(np.abs(code - expected) > 1e-9):
        raise MeasureError(f"the sweep must hold every code from -{CODE_MAX} to +{CODE_MAX} once, in order")
    arrays = []
    for vector in vectors:
        vector = np.asarray(vector, dtype=float)
        if vector.shape != code.shape:
            raise MeasureError("every vector of the sweep must have one value at each code")
        if not np.all(np.isfinite(vector)):
            raise MeasureError("the sweep holds a value that is not finite")
        arrays.append(vector)
    return arrays


def transfer_figures(code, output, mode):
    """Full scale, DNL and INL against the end points, and common mode of the DAC's own output.

    An output that falls from end to end is measured in LSBs of its span's size, so a wrong
    transfer still gives figures that fail their rows."""
    output, mode = check_sweep(code, output, mode)
    lsb = abs(output[-1] - output[0]) / (2 * CODE_MAX)
    if lsb == 0:
        raise MeasureError("the output is the same at both ends of the code range")
    dnl = np.diff(output) / lsb - 1
    inl = (output - (output[0] + lsb * np.arange(output.size))) / lsb
    return {
        "full_scale_mv": 1000 * min(output[-1], -output[0]),
        "lsb_mv": 1000 * lsb,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "output_nonmonotonic_steps": int(np.sum(np.diff(output) < 0)),
        "common_mode_min_v": float(mode.min()),
        "common_mode_max_v": float(mode.max()),
    }


def gain_figures(code, gain):
    """Full-code gain, the worse end, and the steps of the signed gain that go against the code."""
    (gain,) = check_sweep(code, gain)
    return {
        "gain_vv": min(gain[-1], -gain[0]),
        "gain_positive_vv": gain[-1],
        "gain_negative_vv": -gain[0],
        "nonmonotonic_steps": int(np.sum(np.diff(gain) < 0)),
    }


def decode(bits, threshold):
    """Two's-complement codes from the driver waveforms, least significant bit first."""
    weights = 1 << np.arange(len(bits))
    offset = np.sum([(np.asarray(bit) > threshold) * weight for bit, weight in zip(bits, weights)], axis=0)
    return np.where(offset >= 1 << (len(bits) - 1), offset - (1 << len(bits)), offset).astype(int)


def settling(time, output, bits, code, static):
    """Time from each code edge until the output stays within half an LSB of its static value.

    Returns (code before, code after, seconds) for every edge. An output still outside the band
    when the next edge comes is given the whole interval, so it cannot pass as settled."""
    if len(bits) != BITS:
        raise MeasureError(f"the record must hold the {BITS} code bits")
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    if any(bit.shape != np.shape(output) for bit in bits):
        raise MeasureError("the code bits and the output must have the same time points")

    # Drop repeated time points from every waveform alike
    keep = np.append(np.diff(np.asarray(time, dtype=float)) > 0, True)
    time, output = check_time(time, output)
    bits = [bit[keep] for bit in bits]
    (static,) = check_sweep(code, static)
    lsb = abs(static[-1] - static[0]) / (2 * CODE_MAX)
    if lsb == 0:
        raise MeasureError("the static output is the same at both ends of the code range")

    threshold = 0.5 * max(bit.max() for bit in bits)
    codes = decode(bits, threshold)
    edges = np.nonzero(np.diff(codes))[0] + 1
    if edges.size == 0:
        raise MeasureError("the code never changes in the record")
    ends = np.append(edges[1:], time.size)

    steps = []
    for start, end in zip(edges, ends):
        before, after = codes[start - 1], codes[start]
        if abs(after) > CODE_MAX:
            raise MeasureError(f"the record steps to code {after}, outside the DAC's range")
        target = static[after + CODE_MAX]
        window_time, window = time[start:end], output[start:end]
        outside = np.nonzero(np.abs(window - target) > lsb / 2)[0]
        if outside.size == 0:
            seconds = 0.0
        elif outside[-1] == window.size - 1:
            seconds = (time[end - 1] if end < time.size else time[-1]) - time[start]
        else:
            seconds = window_time[outside[-1] + 1] - time[start]
        steps.append((int(before), int(after), float(seconds)))
    return steps


def settling_figures(steps):
    """Worst settling of one-LSB steps, of full-scale steps and of every step, in ns."""
    lsb = [seconds for before, after, seconds in steps if abs(after - before) == 1]
    full = [seconds for before, after, seconds in steps if abs(after - before) == 2 * CODE_MAX]
    if not lsb or not full:
        raise MeasureError("the record needs a one-LSB step and a full-scale step")
    return {
        "settle_lsb_ns": 1e9 * max(lsb),
        "settle_full_scale_ns": 1e9 * max(full),
        "settle_ns": 1e9 * max(seconds for _, _, seconds in steps),
    }
