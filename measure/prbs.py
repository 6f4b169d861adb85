"""PRBS7 bench data."""

import numpy as np

# Keep the bench timing in picoseconds so that the PWL text is exact
BIT_PS = 800
FIRST_BIT_PS = 1000
EDGE_PS = 30
DATA_END_PS = 350_000
BIT_COUNT = -(-(DATA_END_PS - FIRST_BIT_PS) // BIT_PS)

BIT_TIME = BIT_PS * 1e-12
FIRST_BIT = FIRST_BIT_PS * 1e-12
SIDE_LEVEL = 0.075
JUDGED_FROM = 0.2e-6


def prbs7(count, seed=0x7F):
    """The first count bits of PRBS7, polynomial x^7 + x^6 + 1.

    A 7-bit register starts at seed (all ones by default). Each step takes bit 6 XOR bit 5 of
    the register as the new bit, shifts the register left by one with the new bit entering at
    bit 0, and outputs the new bit, so b[n] = b[n-7] XOR b[n-6]. From all ones the sequence
    starts 0000001000001100.
    """
    if not 0 < seed < 0x80:
        raise ValueError("the seed must be a nonzero 7-bit value")
    state, bits = seed, np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def bench_bits():
    return prbs7(BIT_COUNT)


def source_points(bits):
    """PWL corners (time in ps, level as -1, 0 or +1) of the positive data side.

    The level is zero until the first bit starts, and each change of bit is one linear edge
    of EDGE_PS that starts on the bit boundary. Runs of equal bits add no points.
    """
    points, level = [(0, 0)], 0
    for index, bit in enumerate(bits):
        new = 1 if bit else -1
        if new != level:
            start = FIRST_BIT_PS + index * BIT_PS
            points += [(start, level), (start + EDGE_PS, new)]
            level = new
    return points
