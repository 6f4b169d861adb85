#!/usr/bin/env python3
"""Plot of one equalizer bench run: the summing node's eye over the judged bits and the codes.

python3 benches/equalizer_plot.py RUN_FOLDER OUTPUT.png reads RUN_FOLDER/equalizer.raw, which the
equalizer bench writes, and marks the data slicer's sampling instants (the rising edges of ck).
"""

import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.equalizer import JUDGED_BITS, RESET_BITS, SETTLE_BITS  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import equalizer as measure  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        raw = read_raw(args.folder / "equalizer.raw")
        time = np.real(raw.vector("time"))
        node = np.real(raw.vector("node"))
        supply = float(np.max(np.real(raw.vector("ck"))))
        edges = measure.rising_edges(time, np.real(raw.vector("ck")), supply / 2)
        first = RESET_BITS + SETTLE_BITS
        if edges.size < first + JUDGED_BITS + 1:
            raise MeasureError(f"the record holds {edges.size} clock edges, fewer than the judged bits need")
        period = float(np.median(np.diff(edges)))
        edges = edges[edges + measure.SAMPLE_AFTER * period <= time[-1]]
        held = edges + measure.SAMPLE_AFTER * period
        pre, post, level = measure.codes(raw, time, held, supply)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure = Figure(figsize=(7.0, 3.2), dpi=100)
    FigureCanvasAgg(figure)
    eye, codes = figure.subplots(1, 2, gridspec_kw={"width_ratios": [3, 2]})
    grid = np.linspace(-period, period, 161)
    for index in range(first, first + JUDGED_BITS):
        eye.plot(1e12 * grid, 1e3 * np.interp(edges[index] + grid, time, node), color="tab:blue", linewidth=0.4,
                 alpha=0.5)
    samples = np.interp(edges[first:first + JUDGED_BITS], time, node)
    eye.plot(np.zeros(samples.size), 1e3 * samples, ".", color="black", markersize=2)
    eye.axvline(0, color="grey", linewidth=0.6)
    eye.set_xlabel("time from the rising edge of ck (ps)")
    eye.set_ylabel("summing node, differential (mV)")
    eye.set_title("node over the judged bits", fontsize=9)
    bits = np.arange(edges.size)
    codes.step(bits, pre, where="post", label="pre")
    codes.step(bits, post, where="post", label="post")
    codes.step(bits, level, where="post", label="dLev")
    codes.axvline(RESET_BITS, color="grey", linewidth=0.6)
    codes.axvline(first, color="grey", linewidth=0.6)
    codes.set_xlabel("clock edge")
    codes.set_ylabel("code")
    codes.legend(fontsize=7)
    codes.set_title("codes; reset and judged bits marked", fontsize=9)
    if args.title:
        figure.suptitle(args.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"equalizer_plot: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
