"""Model study of the equalizer's hold section, DAC and update budgets.

python3 -m model.study MODELS [--commit C] writes doc/equalizer_budget.rst from the five
corners' node-loaded tap models in the folder MODELS (CORNER.json) and the weight DAC's full
scale at each corner (CORNER.dac.json), both written by the adapt bench.
"""

import argparse
import dataclasses
import subprocess
import sys
import time
from pathlib import Path

from model import ModelError, budget
from model.adaptive import Equalizer
from model.channel import UI
from model.adapt import load_full_weight
from model.delay import DelaySection, bandwidth_for_settling
from model.tap import TapModel

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "equalizer_budget.rst"
PLOT = ROOT / "doc" / "equalizer_adaptation.png"
AIM_MV = 110

FORMS = ("held", "allpass")
GAINS = (0.8, 0.85, 0.9, 0.95, 1.0)
SETTLES_PS = (200, 300, 400, 500, 600, 700)
DELAY_ERRORS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
IDEAL_BANDWIDTH_GHZ = 2.0
DAC_BITS = (5, 6, 7, 8)
FRACTIONS = (0, 1, 2, 3, 4)
DIVIDERS_LOG2 = (3, 4, 5, 6)


def section(form, gain, settle_ps, sign=1):
    """A held section, or an all-pass section at an edge of its delay tolerance, with the same pole."""
    bandwidth = bandwidth_for_settling(settle_ps * 1e-12)
    error = sign * budget.DELAY_TOLERANCE if form == "allpass" else 0.0
    return DelaySection(form, error, bandwidth, gain)


def edge_section():
    return section("held", budget.HOLD_GAIN, 1e12 * budget.HOLD_SETTLE)


def run(model, delay, full_weight, logic=None):
    settings = budget.edge_settings(delay.form, full_weight=full_weight)
    settings = dataclasses.replace(settings, delay=delay, lms=logic or budget.LOGIC)
    result = Equalizer(model, settings).adapt()
    return {
        "eye": result.eye_mv,
        "convergence": 1e6 * result.convergence_bits * UI if result.convergence_bits < settings.bits else None,
        "dither": max(result.dither[:2]),
        "penalty": result.eye_frozen_mv - result.eye_mv,
        "codes": result.final_codes,
    }


def table(header, rows):
    """A simple reStructuredText table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return lines + [rule, ""]


def commit_name():
    try:
        described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                   text=True, check=True)
        return described.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def study(models, weights):
    records = {}
    started = time.perf_counter()

    # Sweep section gain against settling for both forms, the all-pass one at both edges of its tolerance
    for corner, model in models.items():
        for gain in GAINS:
            for settle in SETTLES_PS:
                records[("grid", corner, "held", gain, settle, 1)] = run(model, section("held", gain, settle),
                                                                         weights[corner])
                for sign in (1, -1):
                    records[("grid", corner, "allpass", gain, settle, sign)] = run(
                        model, section("allpass", gain, settle, sign), weights[corner])
    print(f"study: gain and settling done in {time.perf_counter() - started:.0f} s", flush=True)

    # Sweep the all-pass delay error at a wide bandwidth
    for corner, model in models.items():
        for error in DELAY_ERRORS:
            delay = DelaySection("allpass", error, IDEAL_BANDWIDTH_GHZ * 1e9)
            records[("error", corner, "allpass", error)] = run(model, delay, weights[corner])
    print(f"study: delay error done in {time.perf_counter() - started:.0f} s", flush=True)

    # Sweep the DAC bits and mu with its divider, held sections at the edge of their budget
    for corner, model in models.items():
        for bits in DAC_BITS:
            logic = dataclasses.replace(budget.LOGIC, bits=bits)
            records[("bits", corner, bits)] = run(model, edge_section(), weights[corner], logic)
        for fraction in FRACTIONS:
            for divider in DIVIDERS_LOG2:
                logic = dataclasses.replace(budget.LOGIC, fraction=fraction, divider_log2=divider)
                records[("mu", corner, fraction, divider)] = run(model, edge_section(), weights[corner], logic)
    print(f"study: {len(records)} records in {time.perf_counter() - started:.0f} s", flush=True)
    return records


def grid_worst(records, corners, form, gain, settle):
    signs = (1, -1) if form == "allpass" else (1,)
    return min(records[("grid", corner, form, gain, settle, sign)]["eye"] for corner in corners for sign in signs)


def write(records, models, weights, commit):
    corners = list(models)
    settings = budget.edge_settings()
    lines = [
        "Equalizer budgets from the model",
        "================================",
        "",
        "This page is written by ``make study`` (``python3 -m model.study``) and is not edited by hand.",
        f"Every figure comes from the adaptive equalizer model at commit {commit}, with each corner's tap",
        "parameters taken from block runs on the extracted leaf cells, loaded by the equalizer's output",
        f"node ({1e15 * budget.NODE_LOAD:.0f} fF a side beside the mirror's own drains), and each corner's weight at full",
        "code taken from a block run of the extracted weight DAC. Each run adapts from reset over",
        f"{settings.bits} bits of PRBS7 through 350 m of OM1 and judges the vertical eye at the slicers' phase",
        f"over the last {settings.judged_bits} bits. The aim is {AIM_MV} mV at every corner, which leaves 10 mV above the",
        "specification's 100 mV for the circuits that the model does not hold yet.",
        "",
        "Three held sections step on the same clock edge, so the pre, main and post taps hold the data",
        "after one, two and three sections. Each section scales its input by its gain, and its held",
        "steps settle through one pole. The all-pass form keeps the pre tap on the data itself and",
        "delays the main and post taps through one and two sections with the same gain and pole, at",
        f"either edge of a delay tolerance of {100 * budget.DELAY_TOLERANCE:.0f}% of a UI.",
        "",
    ]

    # State the budgets and check them against the grid
    logic = budget.LOGIC
    gain, settle = budget.HOLD_GAIN, round(1e12 * budget.HOLD_SETTLE)
    if gain not in GAINS or settle not in SETTLES_PS:
        raise ModelError("the chosen section gain and settling are not on the study's grid")
    worst = grid_worst(records, corners, "held", gain, settle)
    period_ns = 1e9 * UI * logic.divider
    lines += ["Chosen budgets", "--------------", ""]
    lines += table(["Budget", "Value"], [
        ["Section form", "held, three sections on one edge"],
        ["Section gain", f"at least {gain:.2f}"],
        ["Held step settled to 1%", f"within {settle} ps of the edge"],
        ["Weight DAC", f"{logic.bits} bits, codes -{logic.code_max} to +{logic.code_max}"],
        ["dLev DAC", f"{logic.level_bits} bits of {1e3 * settings.level_lsb:.0f} mV, start code {logic.level_start}"],
        ["Accumulator fraction (mu)", f"{logic.fraction} bits, mu = 1/{2**logic.fraction} LSB a step"],
        ["Update divider", f"{logic.divider}, one update every {period_ns:.1f} ns"],
        ["DAC settling to half an LSB", f"within {period_ns:.1f} ns"],
    ])
    lines += [f"At the edge of these budgets the worst adapted eye over the five corners is {worst:.1f} mV "
              f"({'at least' if worst >= AIM_MV else 'under'} the {AIM_MV} mV aim).",
              "The section's gain and settling budgets are the grid point nearest the first-cut hold section's",
              "figures at tt (the hold bench's gain and 1% settling, the next section's kick included) at which",
              "the aim still holds at every corner.", ""]
    rows = [[corner, f"{1e3 * weights[corner]:.1f}",
             f"{records[('grid', corner, 'held', gain, settle, 1)]['eye']:.1f}",
             " ".join(str(code) for code in records[("grid", corner, "held", gain, settle, 1)]["codes"])]
            for corner in corners]
    lines += table(["Corner", "DAC full scale mV", "Eye mV", "Pre post dLev codes"], rows)

    # Compare the forms
    best_allpass = grid_worst(records, corners, "allpass", gain, settle)
    lowest = {form: min(grid_worst(records, corners, form, g, t) for g in GAINS for t in SETTLES_PS) for form in FORMS}
    passing = [g for g in GAINS if grid_worst(records, corners, "held", g, settle) >= AIM_MV]
    lines += [
        f"With the same gain and pole the all-pass form gives {best_allpass:.1f} mV at the edge of its delay",
        f"tolerance, and over the whole grid its worst eye is {lowest['allpass']:.1f} mV against {lowest['held']:.1f} mV",
        "for held sections. The held form is chosen because its delay is one clock period at every corner,",
        "where a continuous delay would follow gm/C over the corners and need a tuning loop.",
        f"At {settle} ps the held form keeps the aim down to a section gain of "
        f"{min(passing):.2f}." if passing else f"At {settle} ps no section gain on the grid keeps the aim.",
        "",
    ]

    # Give the reasons for the DAC and mu from the sweeps
    loss = {bits: max(records[("bits", corner, bits)]["penalty"] for corner in corners) for bits in DAC_BITS}
    chosen = [records[("mu", corner, logic.fraction, logic.divider_log2)] for corner in corners]
    whole = [records[("mu", corner, 0, logic.divider_log2)] for corner in corners]
    times = [record["convergence"] for record in chosen]
    converge = "never settle" if None in times else f"settle within {max(times):.1f} us of reset"
    lines += [
        f"The dither of the codes at convergence costs {loss[logic.bits]:.1f} mV of eye with a {logic.bits}-bit DAC, "
        f"against {loss[min(DAC_BITS)]:.1f} mV",
        f"with {min(DAC_BITS)} bits and {loss[max(DAC_BITS)]:.1f} mV with {max(DAC_BITS)}. "
        f"With mu = 1/{2**logic.fraction} LSB and one update in {logic.divider} bits the codes",
        f"{converge} at every corner and dither by {max(r['dither'] for r in chosen)} LSB peak to peak, "
        f"where a whole-LSB step dithers by {max(r['dither'] for r in whole)}.",
        "",
    ]

    # Tabulate the grid for each form
    for form in FORMS:
        title = f"Section gain against settling, {form} form"
        note = ("Worst adapted eye in mV over the five corners." if form == "held" else
                "Worst adapted eye in mV over the five corners and both edges of the delay tolerance.")
        lines += [title, "-" * len(title), "", note, ""]
        lines += table(["Gain"] + [f"{t} ps" for t in SETTLES_PS],
                       [[f"{g:.2f}"] + [f"{grid_worst(records, corners, form, g, t):.1f}" for t in SETTLES_PS]
                        for g in GAINS])

    title = "Delay error, all-pass sections at 2 GHz"
    lines += [title, "-" * len(title), "", "Adapted eye in mV, unit section gain.", ""]
    lines += table(["Error"] + corners, [[f"{100 * error:+.0f}%"] + [
        f"{records[('error', corner, 'allpass', error)]['eye']:.1f}" for corner in corners] for error in DELAY_ERRORS])

    title = "DAC bits, held sections at the edge of their budget"
    lines += [title, "-" * len(title), "",
              "Adapted eye in mV, then the peak-to-peak dither of the pre and post codes over the judged bits in LSB,",
              "and the eye lost to it against the codes held at their medians.", ""]
    lines += table(["Bits"] + [f"{corner} eye" for corner in corners] + ["dither", "loss mV"], [
        [str(bits)] + [f"{records[('bits', corner, bits)]['eye']:.1f}" for corner in corners]
        + [str(max(records[('bits', corner, bits)]['dither'] for corner in corners)),
           f"{max(records[('bits', corner, bits)]['penalty'] for corner in corners):.1f}"] for bits in DAC_BITS])

    title = "mu and the update divider, held sections at the edge of their budget"
    lines += [title, "-" * len(title), "",
              "Worst adapted eye over the corners in mV, the longest convergence from reset in us (until every code",
              "first comes within two codes of its median over the judged bits), and the largest dither in LSB.", ""]
    rows = []
    for fraction in FRACTIONS:
        for divider in DIVIDERS_LOG2:
            runs = [records[("mu", corner, fraction, divider)] for corner in corners]
            times = [r["convergence"] for r in runs]
            slowest = "never" if None in times else f"{max(times):.1f}"
            rows.append([f"1/{2**fraction}", str(2**divider), f"{min(r['eye'] for r in runs):.1f}",
                         slowest, str(max(r['dither'] for r in runs))])
    lines += table(["mu (LSB)", "Divider", "Eye mV", "Converged us", "Dither"], rows)

    # List every run
    lines += ["Every run", "---------", "",
              "Each run of the study with its settings, its adapted eye, its convergence time from reset and the",
              "peak-to-peak dither of the pre and post codes over the judged bits.", ""]
    rows = []
    for key, record in records.items():
        sweep, corner = key[0], key[1]
        logic, shape = budget.LOGIC, ("held", "+0%", f"{gain:.2f}", str(settle))
        if sweep == "grid":
            error = f"{100 * key[5] * budget.DELAY_TOLERANCE:+.0f}%" if key[2] == "allpass" else "+0%"
            shape = (key[2], error, f"{key[3]:.2f}", str(key[4]))
        elif sweep == "error":
            shape = ("allpass", f"{100 * key[3]:+.0f}%", "1.00", "2 GHz")
        elif sweep == "bits":
            logic = dataclasses.replace(logic, bits=key[2])
        else:
            logic = dataclasses.replace(logic, fraction=key[2], divider_log2=key[3])
        converged = "never" if record["convergence"] is None else f"{record['convergence']:.1f}"
        rows.append([sweep, corner, *shape, str(logic.bits), f"1/{2**logic.fraction}", str(logic.divider),
                     f"{record['eye']:.1f}", converged, str(record["dither"]), " ".join(str(c) for c in record["codes"])])
    lines += table(["Sweep", "Corner", "Form", "Error", "Gain", "Settle ps", "Bits", "mu", "Divider", "Eye mV",
                    "Conv. us", "Dither", "Codes"], rows)

    OUTPUT.write_text("\n".join(lines).rstrip() + "\n")
    print(f"study: wrote {OUTPUT.relative_to(ROOT)}")


def plot(models, weights, commit):
    """Codes from reset at every corner, held sections at the edge of their budget."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    for corner, model in models.items():
        result = Equalizer(model, budget.edge_settings(full_weight=weights[corner])).adapt()
        time_us = 1e6 * result.update_bits * UI
        for axis, column in zip(axes, range(3)):
            axis.plot(time_us, result.codes[:, column], linewidth=0.8, label=corner)
    for axis, name in zip(axes, ("pre code", "post code", "dLev code")):
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(ncol=5, fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time from reset (us)")
    axes[-1].set_xlim(0, 60)
    figure.suptitle(f"Adaptation from reset, model at commit {commit}, held sections of gain "
                    f"{budget.HOLD_GAIN:.2f} settling in {1e12 * budget.HOLD_SETTLE:.0f} ps", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=72)
    print(f"study: wrote {PLOT.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("models", type=Path)
    parser.add_argument("--commit", default=None)
    arguments = parser.parse_args()
    try:
        models = {corner: TapModel.load(arguments.models / f"{corner}.json") for corner in CORNERS}
        weights = {corner: load_full_weight(arguments.models / f"{corner}.dac.json") for corner in CORNERS}
        commit = arguments.commit or commit_name()
        write(study(models, weights), models, weights, commit)
        plot(models, weights, commit)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
