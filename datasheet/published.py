#!/usr/bin/env python3
"""Published form against this design"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Run as a script from the project, so put its root ahead of this folder
sys.path.insert(0, str(ROOT))
from datasheet import DatasheetError  # noqa: E402
from datasheet.runs import log_figures  # noqa: E402
CONFIG = "datasheet/published.toml"
BENCH = "published"
RUNS = "build/work/published"
OUTPUT = "doc/datasheet/published.rst"
DRAWN = ("tap_input", "tap_core", "tap_bias", "tap_mirror")

DEVICES = (
    ("cas", "XMC1a1, core cascode (source at Vx1)"),
    ("pair", "XMW1a, weight pair (source at s1)"),
    ("diode", "XMD, replica diode in tap_bias (source at rd)"),
    ("rcas", "XMCR1, replica cascode (source at xr1)"),
)

# Table rows: figure, label, format
HEADROOM = (
    ("vdd_v", "Supply (V)", "{:.2f}"),
    ("rail_vgs_n_v", "NMOS input Vgs, source at its tail's Vdsat (V)", "{:.3f}"),
    ("rail_vsg_p_v", "PMOS input Vsg (V)", "{:.3f}"),
    ("rail_vdsat_n_v", "NMOS tail Vdsat (V)", "{:.3f}"),
    ("rail_vdsat_p_v", "PMOS tail Vdsat (V)", "{:.3f}"),
    ("rail_need_v", "Supply that rail-to-rail inputs need (V)", "{:.3f}"),
    ("rail_short_mv", "Rail-to-rail need above the supply (mV)", "{:.0f}"),
    ("weak_need_v", "Supply that rail-to-rail inputs need at 1 uA/um (V)", "{:.3f}"),
    ("weak_short_mv", "Rail-to-rail need at 1 uA/um above the supply (mV)", "{:.0f}"),
    ("stack_vsg_v", "Mirror diode Vsg (V)", "{:.3f}"),
    ("stack_vds_v", "Core cascode Vds (V)", "{:.3f}"),
    ("stack_vx_v", "Vx1 at full weight (V)", "{:.3f}"),
    ("stack_vdsat_v", "Core cascode Vdsat (V)", "{:.3f}"),
    ("stack_need_v", "Supply that this stack needs (V)", "{:.3f}"),
    ("stack_margin_mv", "Cascode margin, Vds - Vdsat (mV)", "{:.0f}"),
)

ATTENUATOR = (
    ("vth_triode_v", "Triode unit XMT1a1 threshold (V)", "{:.3f}"),
    ("atten_vth_top_v", "Published M2 threshold, source at Vs (V)", "{:.3f}"),
    ("atten_vth_bottom_v", "Published M3 threshold (V)", "{:.3f}"),
    ("atten_need_v", "Published attenuator input at 80 uA (V)", "{:.3f}"),
    ("atten_current_ua", "Published attenuator current at a 0.6 V input (uA)", "{:.1f}"),
    ("dvx_full_mv", "Vx1 - Vx2 at +300 mV weight (mV)", "{:.1f}"),
    ("vx_offset1_mv", "Core minus replica Vx, converter 1 (mV)", "{:.2f}"),
    ("vx_offset2_mv", "Core minus replica Vx, converter 2 (mV)", "{:.2f}"),
    ("vx_track_pct", "Core Vx1 - Vx2 less the replicas', over the core's (%)", "{:.2f}"),
    ("attenuation", "Vx1 - Vx2 per volt of weight (V/V)", "{:.3f}"),
)

BODY = tuple(
    row
    for prefix, name in DEVICES
    for row in (
        (f"{prefix}_vsb_v", f"{name}: Vsb (V)", "{:.3f}"),
        (f"{prefix}_vth_v", f"{name}: Vth at its bias (V)", "{:.3f}"),
        (f"{prefix}_vth0_v", f"{name}: Vth at Vsb = 0 (V)", "{:.3f}"),
        (f"{prefix}_shift_mv", f"{name}: Vth shift (mV)", "{:.1f}"),
    )
)

# Printed for the checks below, not tabled
CHECKED = (
    "rail_vsb_n_v", "weak_vgs_n_v", "weak_vsg_p_v", "weak_vdsat_n_v", "weak_vdsat_p_v", "weak_vsb_n_v",
    *(f"{prefix}_{part}" for prefix, _ in DEVICES for part in ("vgs_v", "vds_v", "copy_vgs_v", "copy_vds_v")),
)


class PublishedError(Exception):
    pass


def say(text):
    print(f"published: {text}", flush=True)


def commit_name(given):
    if given:
        return given
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise PublishedError(f"git rev-parse cannot name the commit: {head.stderr.strip()}")
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--"], cwd=ROOT)
    if changed.returncode not in (0, 1):
        raise PublishedError("git diff cannot tell whether tracked files changed")
    return head.stdout.strip() + ("-dirty" if changed.returncode == 1 else "")


def corners():
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    found = [(corner["name"], corner) for corner in config.get("corner", [])]
    if not found:
        raise PublishedError(f"{CONFIG} lists no corner")
    return found


def run_corner(name):
    folder = ROOT / RUNS / name
    case = folder / "spec" / BENCH / name

    # Start from an empty folder, so that no old log is read
    if folder.exists():
        shutil.rmtree(folder)

    # Run the bench
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", name, "--schematic", "--out", f"{RUNS}/{name}"]
    say(f"running {' '.join(command)}")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PublishedError(f"signoff cannot be started: {error}") from None
    output = result.stdout + result.stderr
    sys.stdout.write("".join(f"  {line}\n" for line in output.splitlines()))
    if result.returncode != 0:
        raise PublishedError(f"the run at {name} exited with {result.returncode}; see {case.relative_to(ROOT)}/run.log")
    if not re.search(rf"^{BENCH} {name}: \w+=", output, re.M):
        raise PublishedError(f"the run at {name} printed no figures")
    if not re.search(r"^Not a sign-off\. Schematic of ", output, re.M):
        raise PublishedError(f"the run at {name} does not say that it simulated the schematics")

    # Confirm from the netlist that no drawn cell was extracted
    cells = case / "cells.spice"
    if not cells.is_file():
        raise PublishedError(f"{cells.relative_to(ROOT)} is missing")
    headers = [line for line in cells.read_text(errors="replace").splitlines() if line.startswith("*")]
    for cell in DRAWN:
        named = [line for line in headers if re.match(rf"^\*\s*{cell}\b", line)]
        if not named or any("extracted" in line for line in named):
            raise PublishedError(f"{cells.relative_to(ROOT)} does not hold the schematic of {cell}")

    return read_figures(case / "run.log", name)


def read_figures(log, name):
    if not log.is_file():
        raise PublishedError(f"{log.relative_to(ROOT)} is missing")
    try:
        figures = log_figures(log)
    except DatasheetError as error:
        raise PublishedError(str(error)) from None

    wanted = [row[0] for row in HEADROOM + ATTENUATOR + BODY] + list(CHECKED)
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise PublishedError(f"the run at {name} printed no {', '.join(missing)} in {log.relative_to(ROOT)}")
    return figures


def check(name, corner, figures):
    def agree(what, computed, printed, tolerance=1e-6):
        if not math.isclose(computed, printed, rel_tol=1e-6, abs_tol=tolerance):
            raise PublishedError(f"{name}: {what} is {computed:.6g} by its parts, the run printed {printed:.6g}")

    agree("the supply", corner["vdd"], figures["vdd_v"])
    agree("the rail-to-rail need", figures["rail_vgs_n_v"] + figures["rail_vsg_p_v"] + figures["rail_vdsat_n_v"]
          + figures["rail_vdsat_p_v"], figures["rail_need_v"])
    agree("the NMOS input's source", figures["rail_vdsat_n_v"], figures["rail_vsb_n_v"])
    agree("the rail-to-rail need at 1 uA/um", figures["weak_vgs_n_v"] + figures["weak_vsg_p_v"]
          + figures["weak_vdsat_n_v"] + figures["weak_vdsat_p_v"], figures["weak_need_v"])
    agree("the NMOS input's source at 1 uA/um", figures["weak_vdsat_n_v"], figures["weak_vsb_n_v"])
    agree("the stack", figures["stack_vsg_v"] + figures["stack_vdsat_v"] + figures["stack_vx_v"],
          figures["stack_need_v"])
    agree("the cascode's source", figures["stack_vx_v"], figures["cas_vsb_v"])

    # Each grounded copy must sit at its original's Vgs and Vds
    for prefix, _ in DEVICES:
        for part in ("vgs", "vds"):
            agree(f"{prefix} copy {part}", figures[f"{prefix}_{part}_v"], figures[f"{prefix}_copy_{part}_v"])
        agree(f"{prefix} shift", 1000 * (figures[f"{prefix}_vth_v"] - figures[f"{prefix}_vth0_v"]),
              figures[f"{prefix}_shift_mv"], tolerance=1e-3)


def table(title, rows, names, results):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Quantity"]
    lines += [f"     - {name}" for name in names]
    for figure, label, form in rows:
        lines.append(f"   * - {label}")
        lines += [f"     - {form.format(results[name][figure])}" for name in names]
    return lines + [""]


def render(names, results, commit):
    joined = ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else names[0]
    lines = [
        f".. Generated by datasheet/published.py from signoff sim {CONFIG} {BENCH} --schematic",
        f"   at {joined}, with runs in {RUNS}/CORNER, at commit {commit}. Do not edit.",
        "",
        f"Every figure below comes from the schematic of the tap, simulated by the bench benches/published.sp "
        f"(``signoff sim {CONFIG} {BENCH} --corner CORNER --schematic``) at commit {commit}, at zero data and "
        "+300 mV weight unless a row says otherwise.",
        "",
    ]

    lines += table("Headroom of rail-to-rail inputs and of this design's stack (schematic)", HEADROOM, names, results)
    lines += [
        "The rail-to-rail rows are taken on stand-alone sg13_lv devices in the bench, every one of L = 0.4 um, with "
        "each tail at twice the width and current of its input device. The rows give 10 uA/um unless they name "
        "1 uA/um, which is weak inversion and shows about the least that the thresholds alone take. The NMOS input's source sits at its tail's Vdsat over the "
        "grounded substrate, and the PMOS input is in its own well, tied to its source. "
        "The stack rows are the pp side of the tap: the mirror diode XMDP1, the core cascode XMC1a1 and Vx1. "
        "Vdsat is the model's saturation voltage at the operating point.",
        "",
    ]

    lines += table("Published attenuator and the replica attenuator with K = 4 (schematic)", ATTENUATOR, names,
                   results)
    lines += [
        "The published attenuator is built in the bench from two weight-pair devices (20 um by 1 um each, so K = 1 "
        "in equation (1)) stacked as M2 over M3. Its input is read with the pair carrying the weight pair's 80 uA "
        "tail current, and its current with the input held at 0.6 V. The core and replica Vx are those of tap_core "
        "at +300 mV weight, and the Vx difference per volt is the change of Vx1 - Vx2 from +300 mV to -300 mV "
        "weight over 0.6 V.",
        "",
    ]

    lines += table("Body effect on the shared p-substrate (schematic)", BODY, names, results)
    lines += [
        "Vth is the model's threshold at the operating point, which includes the drain bias. The threshold at "
        "Vsb = 0 is read from a copy of each device in the bench, with its source and bulk grounded and its gate "
        "and drain set to the original's Vgs and Vds.",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the published-form figures for the datasheet.")
    parser.add_argument("--commit", help="commit to name in the table (default: git rev-parse, -dirty if changed)")
    parser.add_argument("--output", default=OUTPUT, help=f"table fragment to write (default: {OUTPUT})")
    arguments = parser.parse_args()

    try:
        commit = commit_name(arguments.commit)
        found = corners()

        # Run every corner
        results = {}
        for name, corner in found:
            figures = run_corner(name)
            check(name, corner, figures)
            results[name] = figures
            say(f"{name}: rail-to-rail inputs need {figures['rail_need_v']:.3f} V against {figures['vdd_v']:.2f} V, "
                f"cascode margin {figures['stack_margin_mv']:.0f} mV")

        # Write the fragment in one step
        output = ROOT / arguments.output
        output.parent.mkdir(parents=True, exist_ok=True)
        names = [name for name, _ in found]
        staged = output.with_suffix(".rst.new")
        staged.write_text(render(names, results, commit))
        staged.replace(output)
        say(f"wrote {arguments.output} from {len(names)} runs at commit {commit}")
    except PublishedError as error:
        print(f"published: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
