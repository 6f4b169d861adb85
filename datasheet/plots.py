"""Datasheet plots."""

import argparse
import csv
import os
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from datasheet import DatasheetError
from datasheet.runs import DEFAULT_RUNS, ROOT, check_figure, say, shown, simulate, working_commit
from measure import MeasureError, check_time, prbs
from measure.ac import bandwidth, gain_at
from measure.eye import MAX_LATENCY_UI, eye_opening
from measure.inl import inl_figures
from measure.post import real_vector
from measure.thd import FUNDAMENTAL_HZ, HARMONICS, harmonics, thd_figures

SCRIPT = "datasheet/plots.py"
SIZE_INCHES = (8, 5)
DPI = 100
MAX_BYTES = 120_000
FOOTER_POINTS = (6, 5.5, 5)
FULL_WEIGHT_V = 0.3
AC_CORNERS = ("tt", "ss_hot")
DRAWN_TEXT = "(four leaf cells, C only)"


class Context:
    def __init__(self, commit, runs, reuse, models, out):
        self.commit, self.runs, self.reuse, self.models, self.out = commit, runs, reuse, models, out

    def run(self, bench, corner, schematic=False, samples=0):
        return simulate(bench, corner, schematic, samples, self.commit, self.runs, self.reuse)


def limit(row, key):
    with open(ROOT / "signoff/tap.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    for entry in rows:
        if entry["name"] == row and key in entry:
            return entry[key]
    raise DatasheetError(f"signoff/tap.limits.toml has no {key} on the row {row}")


def new_figure(rows=1, columns=1, **options):
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(rows, columns, **options)


def save(figure, context, name, title, runs_text, script=SCRIPT):
    """Write the PNG with its footer, in the picture and as text metadata."""
    footer = f"{script}, commit {context.commit}: {runs_text}"
    text = figure.text(0.008, 0.01, footer, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035, 1, 1))

    # Shrink a long footer down to 5 pt, and refuse one that still runs off the picture
    for size in FOOTER_POINTS:
        text.set_fontsize(size)
        figure.canvas.draw()
        if text.get_window_extent().x1 <= figure.bbox.width:
            break
    else:
        raise DatasheetError(f"{name}: the footer is wider than the plot: {footer}")

    path = context.out / f"{name}.png"
    metadata = {"Title": title, "Software": script, "Source": footer, "Comment": f"commit {context.commit}"}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, more than {MAX_BYTES}")
    say(f"wrote {shown(path)} ({size / 1000:.0f} kB)")


def load_models(paths):
    """Tap models by corner, from the model bench's model.json files."""
    if not paths:
        return {}
    from model import ModelError
    from model.tap import TapModel

    models = {}
    for path in paths:
        try:
            model = TapModel.load(path)
        except ModelError as error:
            raise DatasheetError(str(error)) from None
        if model.corner not in AC_CORNERS:
            raise DatasheetError(f"{path} is a model of {model.corner}, and the ac plot shows {', '.join(AC_CORNERS)}")
        if model.corner in models:
            raise DatasheetError(f"two models of {model.corner} were given: {models[model.corner][0]} and {path}")
        models[model.corner] = (Path(path), model)
    return models


def model_response(path, model, frequency):
    """Response, -3 dB frequency and 10 MHz gain of the model at full weight."""
    from model import ModelError

    try:
        return model.response(frequency, FULL_WEIGHT_V), model.bandwidth(FULL_WEIGHT_V), model.gain(FULL_WEIGHT_V)
    except ModelError as error:
        raise DatasheetError(f"{path}: {error}") from None


# Frequency response
def plot_ac(context):
    figure, axes = new_figure(1, len(AC_CORNERS), sharey=True)
    for axis, corner in zip(axes, AC_CORNERS):
        for schematic, style in ((False, "-"), (True, "--")):
            run = context.run("ac", corner, schematic)
            raw = run.raw()
            frequency = np.real(raw.vector("frequency"))
            response = raw.vector("vod_pos")

            # Recompute the +300 mV figures and hold them to the run's own
            gain, corner_hz = gain_at(frequency, response), bandwidth(frequency, response)
            check_figure(run.label, "gain_pos_vv", gain, run.figure("gain_pos_vv"))
            check_figure(run.label, "bw_pos_mhz", corner_hz / 1e6, run.figure("bw_pos_mhz"))
            line, = axis.semilogx(frequency, 20 * np.log10(np.abs(response)), style,
                                  label=f"{run.netlist}, {corner_hz / 1e6:.0f} MHz")
            axis.plot(corner_hz, 20 * np.log10(abs(gain)) - 10 * np.log10(2), "o", color=line.get_color(), markersize=4)

        # Add the model's curve at this corner
        if corner in context.models:
            path, model = context.models[corner]
            response, corner_hz, gain = model_response(path, model, frequency)
            line, = axis.semilogx(frequency, 20 * np.log10(np.abs(response)), ":", linewidth=2,
                                  label=f"model, {corner_hz / 1e6:.0f} MHz")
            axis.plot(corner_hz, 20 * np.log10(abs(gain)) - 10 * np.log10(2), "o", color=line.get_color(), markersize=4)

        axis.set_title(f"{corner}, +300 mV weight")
        axis.set_xlim(1e6, 1e10)
        axis.set_ylim(-40, 5)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(loc="lower left", fontsize=8, title="-3 dB point marked", title_fontsize=8)
    axes[0].set_ylabel("differential gain (dB)")

    if context.models:
        folders = [str(path.resolve().parent) for path, _ in context.models.values()]
        model_text = f"dotted model ({shown(os.path.commonpath(folders))})"
    else:
        model_text = "no model curve"
    runs_text = f"ac bench, {' and '.join(AC_CORNERS)}: solid extracted {DRAWN_TEXT}, dashed schematic, {model_text}"
    save(figure, context, "ac_response", "Frequency response at full weight", runs_text)


# Gain against weight
def plot_inl(context):
    run = context.run("inl", "tt")
    raw = run.raw()
    weight, gain = real_vector(raw, "weight"), real_vector(raw, "gain")
    figures = inl_figures(weight, gain)
    check_figure(run.label, "inl_pct", figures["inl_pct"], run.figure("inl_pct"))

    # Fit the line as the INL figure does
    slope, offset = np.polyfit(weight, gain, 1)
    line = slope * weight + offset
    full_scale = max(abs(line[np.argmin(weight)]), abs(line[np.argmax(weight)]))
    deviation = 100 * (gain - line) / full_scale
    worst = int(np.argmax(np.abs(deviation)))

    figure, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    fine = np.linspace(weight.min(), weight.max(), 200)
    top.plot(1e3 * fine, slope * fine + offset, "-", linewidth=1,
             label=f"least-squares line, {slope:.3f} per V of weight")
    top.plot(1e3 * weight, gain, "o", markersize=5, label="signed gain at 10 MHz")
    top.set_ylabel("gain (V/V)")
    top.set_title(f"Signed gain against weight at tt, INL {figures['inl_pct']:.2f} % FS")
    top.grid(True, linewidth=0.3)
    top.legend(loc="upper left", fontsize=8)

    bound = limit("inl", "max")
    bottom.plot(1e3 * weight, deviation, "o-", markersize=4)
    bottom.plot(1e3 * weight[worst], deviation[worst], "o", markersize=9, fillstyle="none", color="C3")
    for level in (-bound, bound):
        bottom.axhline(level, linestyle="--", linewidth=0.8, color="C3", label="limit" if level > 0 else None)
    bottom.legend(loc="lower right", fontsize=8)
    bottom.set_ylim(-1.2 * bound, 1.2 * bound)
    bottom.set_ylabel("deviation (% FS)")
    bottom.set_xlabel("weight, wp - wn (mV)")
    bottom.grid(True, linewidth=0.3)
    save(figure, context, "inl", "Signed gain against weight", f"{run.label} {DRAWN_TEXT}")


# Harmonic spectrum
def plot_thd(context):
    run = context.run("thd", "tt")
    raw = run.raw()
    time, output = real_vector(raw, "time"), real_vector(raw, "vod")
    figures = thd_figures(time, output)
    check_figure(run.label, "thd_pct", figures["thd_pct"], run.figure("thd_pct"))
    amplitudes = harmonics(time, output, orders=[1, *HARMONICS])
    orders = np.array(list(HARMONICS))
    levels = np.array([20 * np.log10(amplitudes[order] / amplitudes[1]) for order in orders])

    figure, axis = new_figure()
    floor = 10 * np.floor(levels.min() / 10) - 10
    axis.vlines(orders, floor, levels, linewidth=3)
    axis.plot(orders, levels, "o", markersize=5, color="C0")
    for order, level in zip(orders, levels):
        axis.annotate(f"{level:.1f}", (order, level), textcoords="offset points", xytext=(0, 6), ha="center", fontsize=8)
    axis.set_ylim(floor, 0)
    axis.set_xticks(orders, [f"{order}\n{order * FUNDAMENTAL_HZ / 1e6:.0f} MHz" for order in orders])
    axis.set_xlabel("harmonic")
    axis.set_ylabel("level against the fundamental (dBc)")
    axis.set_title(f"Harmonics of the output at tt: fundamental {1e3 * amplitudes[1]:.0f} mV peak at "
                   f"{FUNDAMENTAL_HZ / 1e6:.0f} MHz, THD {figures['thd_pct']:.2f} %")
    axis.grid(True, axis="y", linewidth=0.3)
    save(figure, context, "thd_spectrum", "Harmonic spectrum, 300 mVpp at 100 MHz, +300 mV weight",
         f"{run.label} {DRAWN_TEXT}")


# PRBS7 eye
def eye_levels(time, signal, polarity, eye):
    """Lowest one and highest zero at the eye's sampling phase, bits judged as measure.eye judges them."""
    bits = prbs.bench_bits()
    starts = prbs.FIRST_BIT + np.arange(bits.size) * prbs.BIT_TIME
    judged = ((starts - prbs.BIT_TIME / 2 >= max(prbs.JUDGED_FROM, time[0]))
              & (starts + (MAX_LATENCY_UI + 0.5) * prbs.BIT_TIME <= time[-1]))
    samples = polarity * np.interp(starts[judged] + eye.phase, time, signal)
    ones, zeros = samples[bits[judged] == 1], samples[bits[judged] == 0]
    return ones.min(), zeros.max()


def crossing_phase(time, signal, unit):
    """Mean time of the zero crossings within the UI, taken on the circle of one UI."""
    sign = np.signbit(signal)
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    if index.size == 0:
        raise DatasheetError("the eye record never crosses zero")
    share = signal[index] / (signal[index] - signal[index + 1])
    crossings = time[index] + share * (time[index + 1] - time[index])
    angle = 2 * np.pi * crossings / unit
    return unit * np.mod(np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()), 2 * np.pi) / (2 * np.pi)


def plot_eye(context):
    run = context.run("prbs", "tt")
    raw = run.raw()
    unit = prbs.BIT_TIME
    figure, axes = new_figure(1, 2, sharey=True)
    for axis, name, polarity, figure_name, title in (
            (axes[0], "vod_pos", +1, "eye_pos_mv", "+300 mV weight"),
            (axes[1], "vod_neg", -1, "eye_neg_mv", "-300 mV weight")):
        time, signal = check_time(real_vector(raw, "time"), real_vector(raw, name))
        eye = eye_opening(time, signal, polarity)
        check_figure(run.label, figure_name, 1e3 * eye.opening, run.figure(figure_name))
        low_one, high_zero = eye_levels(time, signal, polarity, eye)
        check_figure(run.label, "opening", low_one - high_zero, eye.opening, tolerance=1e-9)

        # Fold the record over two UI with the crossings at 0.5 and 1.5 UI
        kept = time >= prbs.JUDGED_FROM
        crossing = crossing_phase(time[kept], signal[kept], unit)
        folded = np.mod(time[kept] - crossing + unit / 2, 2 * unit)
        level = 1e3 * signal[kept]
        breaks = np.nonzero(np.diff(folded) < 0)[0] + 1
        folded, level = np.insert(folded, breaks, np.nan), np.insert(level, breaks, np.nan)
        axis.plot(1e12 * folded, level, linewidth=0.5, alpha=0.35, color="C0")

        # Mark the opening at the sampling instant that measure.eye chose
        instant = unit / 2 + np.mod(prbs.FIRST_BIT + eye.phase - crossing, unit)
        axis.vlines(1e12 * instant, 1e3 * polarity * high_zero, 1e3 * polarity * low_one, color="C3", linewidth=2)
        axis.annotate(f"{1e3 * eye.opening:.0f} mV", (1e12 * instant, 0), textcoords="offset points", xytext=(6, 0),
                      va="center", color="C3", fontsize=9, bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
        axis.set_title(title)
        axis.set_xlim(0, 2e12 * unit)
        axis.set_xticks(1e12 * unit * np.arange(0, 2.01, 0.5))
        axis.set_xlabel("time, two UI (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("differential output (mV)")
    figure.suptitle(f"PRBS7 at 1.25 Gb/s, 300 mVpp data, after {prbs.JUDGED_FROM * 1e6:.1f} us, tt", fontsize=11)
    save(figure, context, "eye", "PRBS7 eye at 1.25 Gb/s", f"{run.label} {DRAWN_TEXT}")


# Offset under mismatch
def plot_offset(context):
    samples = 30
    run = context.run("offset", "tt", samples=samples)
    values = np.array([run.figure("offset_mv", case) for case in run.cases()])
    mean, sigma = values.mean(), values.std(ddof=1)

    # Hold mean and 3 sigma to what signoff reported for the row
    reported = read_statistic(run.folder / "spec/values.csv", "offset")
    check_figure(run.label, "mean - 3 sigma", mean - 3 * sigma, reported[0])
    check_figure(run.label, "mean + 3 sigma", mean + 3 * sigma, reported[1])

    figure, axis = new_figure()
    bound = limit("offset", "max")
    axis.hist(values, bins=np.linspace(-bound, bound, 31), color="C0", edgecolor="white")
    axis.axvline(mean, color="k", linewidth=1.5, label=f"mean, {mean:.2f} mV")
    axis.axvline(mean - 3 * sigma, color="C1", linestyle="--", linewidth=1.5, label=f"mean - 3 sigma, {mean - 3 * sigma:.2f} mV")
    axis.axvline(mean + 3 * sigma, color="C1", linestyle="--", linewidth=1.5, label=f"mean + 3 sigma, {mean + 3 * sigma:.2f} mV")
    for side in (-1, 1):
        axis.axvline(side * bound, color="C3", linestyle=":", linewidth=1.5, label=f"limit, {bound:g} mV" if side > 0 else None)
    axis.set_xlim(-1.1 * bound, 1.1 * bound)
    axis.set_xlabel("differential output offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Output offset at zero data and zero weight, {samples} mismatch samples at tt, sigma {sigma:.2f} mV")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(True, axis="y", linewidth=0.3)
    save(figure, context, "offset_histogram", "Output offset under mismatch", f"{run.label} {DRAWN_TEXT}")


def read_statistic(path, row):
    """The two values, mean - 3 sigma and mean + 3 sigma, that signoff lists for a sampled row."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        texts = [entry.get("value") for entry in csv.DictReader(handle) if entry.get("row") == row]
    try:
        values = sorted(float(text) for text in texts)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: a value of the row {row} is no number ({texts})") from None
    if len(values) != 2:
        raise DatasheetError(f"{path} lists {len(values)} values of the row {row}, not the two of mean +/- 3 sigma")
    return values


# Equalized eye of the model
def plot_equalized(context):
    from model import ModelError, equalizer
    from model.channel import LINK, UI

    if "tt" not in context.models:
        raise DatasheetError("the equalized eye needs the model of tt (--model .../tt/model.json)")
    path, model = context.models["tt"]
    try:
        figures = equalizer.figures(model)
        cursors = LINK.cursors(equalizer.CURSOR_SPAN)
        shares, weights = equalizer.tap_weights(model, equalizer.tap_coefficients(cursors, equalizer.CURSOR_SPAN))
        bits = prbs.prbs7(equalizer.BITS)
        received = LINK.apply(equalizer.data_waveform(bits), UI / equalizer.SAMPLES_PER_UI)
        sign = equalizer.output_polarity(model)
        samples = equalizer.SAMPLES_PER_UI
        figure, axes = new_figure(1, 2, sharey=True)
        for axis, name, settings in ((axes[0], "before", [0.0, model.full_weight, 0.0]), (axes[1], "after", weights)):
            output = equalizer.equalize(model, received, settings, rng=np.random.default_rng(equalizer.SEED))
            eye = equalizer.measure_eye(output, bits, sign)
            check_figure(f"model at tt ({name})", f"eye_{name}_mv", 1e3 * eye.height, figures[f"eye_{name}_mv"])

            # Draw one PRBS7 period of two-UI windows, one starting at each bit, sampling instant at 1 UI
            start = equalizer.SETTLE_BITS * samples + round(eye.phase / (UI / samples)) - samples
            time = np.arange(2 * samples + 1) * UI / samples
            traces = [output[start + bit * samples:start + (bit + 2) * samples + 1] for bit in range(127)]
            for trace in 1e3 * sign * np.array(traces):
                axis.plot(1e12 * time, trace, linewidth=0.6, color="C0", antialiased=False)
            axis.axvline(1e12 * UI, color="C3", linewidth=0.8)
            axis.set_title(f"{name} equalization: {1e3 * eye.height:.0f} mV, {1e12 * eye.width:.0f} ps")
            axis.set_xlim(0, 2e12 * UI)
            axis.set_xlabel("time, two UI (ps)")
            axis.grid(True, linewidth=0.3)
    except ModelError as error:
        raise DatasheetError(f"{path}: {error}") from None
    axes[0].set_ylabel("differential output (mV)")
    weights_text = ", ".join(f"{1e3 * weight:.0f}" for weight in weights)
    figure.suptitle(f"model, tt: PRBS7 through 350 m of OM1 and three taps (weights {weights_text} mV)", fontsize=10)
    save(figure, context, "equalized_eye", "Equalized eye from the model",
         f"model of tt from {path} (model bench), {equalizer.BITS} bits, one period drawn after 1000 bits")


ITEMS = {"ac": plot_ac, "inl": plot_inl, "thd": plot_thd, "eye": plot_eye, "offset": plot_offset,
         "equalized": plot_equalized}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet.plots", description="Run the benches and draw the datasheet plots.")
    parser.add_argument("items", nargs="*", metavar="ITEM", help=f"plots to draw, from {', '.join(ITEMS)} (default all)")
    parser.add_argument("--commit", help="commit to name in the footers (default: git rev-parse of the working tree)")
    parser.add_argument("--model", action="append", default=[], metavar="MODEL_JSON",
                        help="model.json of the model bench at tt or ss_hot, drawn in the ac plot (may be repeated)")
    parser.add_argument("--runs", default=DEFAULT_RUNS, help=f"folder for the bench runs (default {DEFAULT_RUNS})")
    parser.add_argument("--reuse", action="store_true", help="reuse finished runs of the same commit and inputs")
    parser.add_argument("--out", default="doc/datasheet", help="folder for the PNG files (default doc/datasheet)")
    args = parser.parse_args(argv)
    unknown = [item for item in args.items if item not in ITEMS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(ITEMS)}")

    try:
        context = Context(working_commit(args.commit), args.runs, args.reuse, load_models(args.model), ROOT / args.out)
        context.out.mkdir(parents=True, exist_ok=True)
        for item in args.items or ITEMS:
            say(f"plot {item}")
            ITEMS[item](context)
    except (DatasheetError, MeasureError) as error:
        print(f"error: datasheet.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
