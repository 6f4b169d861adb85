"""Equalizer speed benchmark."""

import time

import numpy as np

from measure import prbs
from model import budget, equalizer
from model.adaptive import Equalizer
from model.channel import LINK, UI
from model.tap import TYPICAL

BITS = 1_000_000



def main():
    print(f"speed: {BITS} bits of PRBS7 at {equalizer.SAMPLES_PER_UI} samples per UI, typical model")
    started = time.perf_counter()

    # Fit the weights to the fibre cursors
    cursors = LINK.cursors(equalizer.CURSOR_SPAN)
    shares, weights = equalizer.tap_weights(TYPICAL, equalizer.tap_coefficients(cursors, equalizer.CURSOR_SPAN))
    print("speed: weights " + ", ".join(f"{1e3 * weight:.1f}" for weight in weights) + " mV")

    # Send the data through the fibre
    mark = time.perf_counter()
    pattern = prbs.prbs7(BITS)
    received = LINK.apply(equalizer.data_waveform(pattern), UI / equalizer.SAMPLES_PER_UI)
    print(f"speed: data and fibre in {time.perf_counter() - mark:.2f} s")

    # Run the three taps
    mark = time.perf_counter()
    output = equalizer.equalize(TYPICAL, received, weights, rng=np.random.default_rng(equalizer.SEED))
    print(f"speed: three taps in {time.perf_counter() - mark:.2f} s")

    # Measure the eye
    mark = time.perf_counter()
    eye = equalizer.measure_eye(output, pattern, equalizer.output_polarity(TYPICAL))
    print(f"speed: eye in {time.perf_counter() - mark:.2f} s "
          f"({1e3 * eye.height:.1f} mV high, {1e12 * eye.width:.0f} ps wide)")

    elapsed = time.perf_counter() - started
    print(f"speed: {BITS} bits in {elapsed:.2f} s, {BITS / elapsed:.3g} bits per second")

    # Adapt from reset with the chosen budgets
    settings = budget.edge_settings("allpass", bits=BITS)
    started = time.perf_counter()
    result = Equalizer(TYPICAL, settings).adapt()
    elapsed = time.perf_counter() - started
    print(f"speed: adaptive equalizer, {BITS} bits from reset in {elapsed:.2f} s, {BITS / elapsed:.3g} bits per second "
          f"on one core ({result.eye_mv:.1f} mV eye, codes {result.final_codes})")


if __name__ == "__main__":
    main()
