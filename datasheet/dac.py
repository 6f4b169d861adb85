"""Weight DAC plot."""

import argparse
import sys

import numpy as np

from datasheet import DatasheetError
from datasheet.plots import Context, new_figure, save
from datasheet.runs import ROOT, say, working_commit
from measure import MeasureError
from measure.post import real_vector
from measure.rawfile import read_raw

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
STEP_CORNERS = ("tt", "ff_hot")
RUNS = "build/crossings"
SCRIPT = "datasheet/dac.py"
FULL_CODE_GAIN = 0.7


def raw(runs, bench, corner):
    path = ROOT / runs / f"{bench}.{corner}" / "spec" / bench / corner / f"{bench}.raw"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make crossings first")
    return read_raw(path)


def plot(context, runs):
    figure, (left, right) = new_figure(1, 2)

    # Draw the tap's signed gain against the code
    for corner in CORNERS:
        sweep = raw(runs, "dac", corner)
        code, gain = real_vector(sweep, "code"), real_vector(sweep, "gain")
        left.plot(code, gain, ".-", markersize=3, linewidth=0.8, label=corner)
    for level in (-FULL_CODE_GAIN, FULL_CODE_GAIN):
        left.axhline(level, linestyle="--", linewidth=0.8, color="C3", label="full-code gain limit" if level > 0 else None)
    left.set_xlabel("code")
    left.set_ylabel("tap gain at 10 MHz (V/V)")
    left.set_title("Released tap driven by the weight DAC")
    left.grid(True, linewidth=0.3)
    left.legend(loc="upper left", fontsize=7)

    # Draw the DAC's output over the code steps
    for corner in STEP_CORNERS:
        step = raw(runs, "dac_step", corner)
        right.plot(1e9 * real_vector(step, "time"), 1e3 * real_vector(step, "output"), linewidth=0.9, label=corner)
    for edge in (20, 60, 100, 140, 180):
        right.axvline(edge, linewidth=0.5, color="0.6")
    right.set_xlabel("time (ns), code -1, 0, -1, -31, +31, -31")
    right.set_ylabel("v(wp) - v(wn) (mV)")
    right.set_title("Code steps with 50 ps edges")
    right.grid(True, linewidth=0.3)
    right.legend(loc="lower left", fontsize=7)

    save(figure, context, "weight_dac", "Weight DAC driving a released tap",
         "make crossings, dac and dac_step benches (weight DAC and leaf cells extracted, C only)", script=SCRIPT)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet.dac",
                                     description="Draw the weight DAC's plot from the runs of make crossings.")
    parser.add_argument("--commit", help="commit to name in the footer (default: git rev-parse of the working tree)")
    parser.add_argument("--runs", default=RUNS, help=f"folder of the crossing runs (default {RUNS})")
    parser.add_argument("--out", default="doc/datasheet", help="folder for the PNG file (default doc/datasheet)")
    args = parser.parse_args(argv)

    try:
        context = Context(working_commit(args.commit), args.runs, False, [], ROOT / args.out)
        context.out.mkdir(parents=True, exist_ok=True)
        say("plot weight_dac")
        plot(context, args.runs)
    except (DatasheetError, MeasureError) as error:
        print(f"error: datasheet.dac: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
