"""Model study of the equalizer's delay, DAC and update budgets.

python3 -m model.study MODELS [--commit C] writes doc/equalizer_budget.rst from the five
corners' node-loaded tap models in the folder MODELS (CORNER.json, written by the adapt bench).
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
from model.delay import FORMS, DelaySection
from model.tap import TapModel

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "equalizer_budget.rst"
PLOT = ROOT / "doc" / "equalizer_adaptation.png"
AIM_MV = 110

DELAY_ERRORS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
BANDWIDTHS_GHZ = (0.5, 0.75, 0.94, 1.25, 1.5, 2.0)
IDEAL_BANDWIDTH_GHZ = 2.0
DAC_BITS = (5, 6, 7, 8)
FRACTIONS = (0, 1, 2, 3, 4)
DIVIDERS_LOG2 = (3, 4, 5, 6)
TOLERANCES = (0.1, 0.15, 0.2, 0.25, 0.3)
GRID_BANDWIDTHS_GHZ = (0.75, 0.94, 1.25, 1.5, 2.0)


def run(model, delay, logic=None):
    settings = budget.edge_settings(delay.form)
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


def study(models):
    records = {}
    started = time.perf_counter()

    # Sweep the delay error at a wide bandwidth
    for corner, model in models.items():
        for form in FORMS:
            for error in DELAY_ERRORS:
                records[("error", corner, form, error)] = run(model, DelaySection(form, error, IDEAL_BANDWIDTH_GHZ * 1e9))
    print(f"study: delay error done in {time.perf_counter() - started:.0f} s", flush=True)

    # Sweep the bandwidth after two sections with no delay error
    for corner, model in models.items():
        for form in FORMS:
            for bandwidth in BANDWIDTHS_GHZ:
                records[("bandwidth", corner, form, bandwidth)] = run(model, DelaySection(form, 0.0, bandwidth * 1e9))
    print(f"study: bandwidth done in {time.perf_counter() - started:.0f} s", flush=True)

    # Sweep the DAC bits and mu with its divider, delay at the edge of its budget
    edge = DelaySection("allpass", budget.DELAY_TOLERANCE, budget.DELAY_BANDWIDTH_HZ)
    for corner, model in models.items():
        for bits in DAC_BITS:
            logic = dataclasses.replace(budget.LOGIC, bits=bits)
            records[("bits", corner, bits)] = run(model, edge, logic)
        for fraction in FRACTIONS:
            for divider in DIVIDERS_LOG2:
                logic = dataclasses.replace(budget.LOGIC, fraction=fraction, divider_log2=divider)
                records[("mu", corner, fraction, divider)] = run(model, edge, logic)
    print(f"study: DAC and mu done in {time.perf_counter() - started:.0f} s", flush=True)

    # Find the worst eye over forms and error signs on a grid of tolerance and bandwidth
    for corner, model in models.items():
        for tolerance in TOLERANCES:
            for bandwidth in GRID_BANDWIDTHS_GHZ:
                for form in FORMS:
                    for sign in (1, -1):
                        delay = DelaySection(form, sign * tolerance, bandwidth * 1e9)
                        records[("grid", corner, tolerance, bandwidth, form, sign)] = run(model, delay)
    print(f"study: {len(records)} records in {time.perf_counter() - started:.0f} s", flush=True)
    return records


def grid_worst(records, corners, tolerance, bandwidth):
    return min(records[("grid", corner, tolerance, bandwidth, form, sign)]["eye"]
               for corner in corners for form in FORMS for sign in (1, -1))


def write(records, models, commit):
    corners = list(models)
    lines = [
        "Equalizer budgets from the model",
        "================================",
        "",
        "This page is written by ``make study`` (``python3 -m model.study``) and is not edited by hand.",
        f"Every figure comes from the adaptive equalizer model at commit {commit}, with each corner's tap",
        "parameters taken from block runs on the extracted leaf cells, loaded by the equalizer's output",
        f"node ({1e15 * budget.NODE_LOAD:.0f} fF a side beside the mirror's own drains). Each run adapts from reset over",
        f"{budget.edge_settings('allpass').bits} bits of PRBS7 through 350 m of OM1 and judges the vertical eye at the slicers' phase",
        f"over the last {budget.edge_settings('allpass').judged_bits} bits. The aim is {AIM_MV} mV at every corner, which leaves 10 mV above the",
        "specification's 100 mV for the circuits that the model does not hold yet.",
        "",
    ]

    # State the budgets and check them against the grid
    logic = budget.LOGIC
    if budget.DELAY_TOLERANCE not in TOLERANCES or budget.DELAY_BANDWIDTH_HZ / 1e9 not in GRID_BANDWIDTHS_GHZ:
        raise ModelError("the chosen delay tolerance and bandwidth are not on the study's grid")
    worst = grid_worst(records, corners, budget.DELAY_TOLERANCE, budget.DELAY_BANDWIDTH_HZ / 1e9)
    period_ns = 1e9 * UI * logic.divider
    lines += ["Chosen budgets", "--------------", ""]
    lines += table(["Budget", "Value"], [
        ["Weight DAC", f"{logic.bits} bits, codes -{logic.code_max} to +{logic.code_max}"],
        ["dLev DAC", f"{logic.level_bits} bits of {1e3 * budget.edge_settings('allpass').level_lsb:.0f} mV, start code {logic.level_start}"],
        ["Accumulator fraction (mu)", f"{logic.fraction} bits, mu = 1/{2**logic.fraction} LSB a step"],
        ["Update divider", f"{logic.divider}, one update every {period_ns:.1f} ns"],
        ["DAC settling to half an LSB", f"within {period_ns:.1f} ns"],
        ["Delay of each section", f"1 UI within +/-{100 * budget.DELAY_TOLERANCE:.0f}%"],
        ["Bandwidth after two sections", f"at least {budget.DELAY_BANDWIDTH_HZ / 1e9:.2f} GHz"],
    ])
    lines += [f"At the edge of these budgets the worst adapted eye over the five corners, both delay forms and",
              f"both signs of the delay error is {worst:.1f} mV "
              f"({'at least' if worst >= AIM_MV else 'under'} the {AIM_MV} mV aim).", ""]

    plan = grid_worst(records, corners, 0.25, 0.94)
    lines += [f"A tolerance of 25% with 0.94 GHz after two sections gives {plan:.1f} mV on the same grid.", ""]

    # Give the reasons for the choice from the sweeps
    loss = {bits: max(records[("bits", corner, bits)]["penalty"] for corner in corners) for bits in DAC_BITS}
    chosen = [records[("mu", corner, logic.fraction, logic.divider_log2)] for corner in corners]
    whole = [records[("mu", corner, 0, logic.divider_log2)] for corner in corners]
    times = [record["convergence"] for record in chosen]
    settle = "never settle" if None in times else f"settle within {max(times):.1f} us of reset"
    forms = {form: min(records[("grid", corner, tolerance, bandwidth, form, sign)]["eye"]
                       for corner in corners for tolerance in TOLERANCES for bandwidth in GRID_BANDWIDTHS_GHZ
                       for sign in (1, -1)) for form in FORMS}
    lines += [
        f"The dither of the codes at convergence costs {loss[logic.bits]:.1f} mV of eye with a {logic.bits}-bit DAC, "
        f"against {loss[min(DAC_BITS)]:.1f} mV",
        f"with {min(DAC_BITS)} bits and {loss[max(DAC_BITS)]:.1f} mV with {max(DAC_BITS)}. "
        f"With mu = 1/{2**logic.fraction} LSB and one update in {logic.divider} bits the codes",
        f"{settle} at every corner and dither by {max(r['dither'] for r in chosen)} LSB peak to peak, "
        f"where a whole-LSB step dithers by {max(r['dither'] for r in whole)}.",
        f"Over the whole grid the worst all-pass eye is {forms['allpass']:.1f} mV and the worst sampled eye "
        f"{forms['sampled']:.1f} mV, so the",
        "delay budget is set by the all-pass form, and a sampled delay would leave more margin.",
        "",
    ]

    # List the codes at the edge of the budgets
    lines += ["Codes at the edge of the budgets", "--------------------------------", "",
              f"Final pre, post and dLev codes (medians over the judged bits). The side taps' codes must stay inside",
              f"+/-{logic.code_max}, so that the 1:3 output mirrors keep range to follow the fibre.", ""]
    rows = []
    for corner in corners:
        for form in FORMS:
            for sign in (1, -1):
                record = records[("grid", corner, budget.DELAY_TOLERANCE, budget.DELAY_BANDWIDTH_HZ / 1e9, form, sign)]
                rows.append([corner, form, f"{100 * sign * budget.DELAY_TOLERANCE:+.0f}%", f"{record['eye']:.1f}",
                                 *[str(code) for code in record["codes"]]])
    lines += table(["Corner", "Form", "Error", "Eye mV", "Pre", "Post", "dLev"], rows)

    # Tabulate the grid
    lines += ["Delay tolerance against bandwidth", "---------------------------------", "",
              "Worst adapted eye in mV over the five corners, both forms and both signs of the error.", ""]
    lines += table(["Tolerance"] + [f"{bandwidth:g} GHz" for bandwidth in GRID_BANDWIDTHS_GHZ],
                   [[f"{100 * tolerance:.0f}%"] + [f"{grid_worst(records, corners, tolerance, bandwidth):.1f}"
                                                   for bandwidth in GRID_BANDWIDTHS_GHZ] for tolerance in TOLERANCES])

    # Tabulate each sweep at every corner
    for form in FORMS:
        title = f"Delay error, {form} sections at {IDEAL_BANDWIDTH_GHZ:g} GHz"
        lines += [title, "-" * len(title), "", "Adapted eye in mV.", ""]
        lines += table(["Error"] + corners, [[f"{100 * error:+.0f}%"] + [
            f"{records[('error', corner, form, error)]['eye']:.1f}" for corner in corners] for error in DELAY_ERRORS])
    for form in FORMS:
        title = f"Bandwidth after two {form} sections, no delay error"
        lines += [title, "-" * len(title), "", "Adapted eye in mV.", ""]
        lines += table(["Bandwidth"] + corners, [[f"{bandwidth:g} GHz"] + [
            f"{records[('bandwidth', corner, form, bandwidth)]['eye']:.1f}" for corner in corners]
            for bandwidth in BANDWIDTHS_GHZ])

    title = "DAC bits, all-pass sections at the edge of their budget"
    lines += [title, "-" * len(title), "",
              "Adapted eye in mV, then the peak-to-peak dither of the pre and post codes over the judged bits in LSB,",
              "and the eye lost to it against the codes held at their medians.", ""]
    lines += table(["Bits"] + [f"{corner} eye" for corner in corners] + ["dither", "loss mV"], [
        [str(bits)] + [f"{records[('bits', corner, bits)]['eye']:.1f}" for corner in corners]
        + [str(max(records[('bits', corner, bits)]['dither'] for corner in corners)),
           f"{max(records[('bits', corner, bits)]['penalty'] for corner in corners):.1f}"] for bits in DAC_BITS])

    title = "mu and the update divider, all-pass sections at the edge of their budget"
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
        logic, delay = budget.LOGIC, ("allpass", budget.DELAY_TOLERANCE, budget.DELAY_BANDWIDTH_HZ / 1e9)
        if sweep == "error":
            delay = (key[2], key[3], IDEAL_BANDWIDTH_GHZ)
        elif sweep == "bandwidth":
            delay = (key[2], 0.0, key[3])
        elif sweep == "bits":
            logic = dataclasses.replace(logic, bits=key[2])
        elif sweep == "mu":
            logic = dataclasses.replace(logic, fraction=key[2], divider_log2=key[3])
        else:
            delay = (key[4], key[5] * key[2], key[3])
        converged = "never" if record["convergence"] is None else f"{record['convergence']:.1f}"
        rows.append([sweep, corner, delay[0], f"{100 * delay[1]:+.0f}%", f"{delay[2]:g}", str(logic.bits),
                     f"1/{2**logic.fraction}", str(logic.divider), f"{record['eye']:.1f}", converged,
                     str(record["dither"]), " ".join(str(code) for code in record["codes"])])
    lines += table(["Sweep", "Corner", "Form", "Error", "GHz", "Bits", "mu", "Divider", "Eye mV", "Conv. us",
                    "Dither", "Codes"], rows)

    OUTPUT.write_text("\n".join(lines).rstrip() + "\n")
    print(f"study: wrote {OUTPUT.relative_to(ROOT)}")


def plot(models, commit):
    """Codes from reset at every corner, all-pass sections late at the edge of the budget."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    for corner, model in models.items():
        result = Equalizer(model, budget.edge_settings("allpass")).adapt()
        time_us = 1e6 * result.update_bits * UI
        for axis, column in zip(axes, range(3)):
            axis.plot(time_us, result.codes[:, column], linewidth=0.8, label=corner)
    for axis, name in zip(axes, ("pre code", "post code", "dLev code")):
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(ncol=5, fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time from reset (us)")
    axes[-1].set_xlim(0, 60)
    figure.suptitle(f"Adaptation from reset, model at commit {commit}, all-pass delay "
                    f"+{100 * budget.DELAY_TOLERANCE:.0f}% at {budget.DELAY_BANDWIDTH_HZ / 1e9:g} GHz", fontsize=8)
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
        commit = arguments.commit or commit_name()
        write(study(models), models, commit)
        plot(models, commit)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
