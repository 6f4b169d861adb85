#!/usr/bin/env python3
"""Tap figures at the crossings."""

import argparse
import dataclasses
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
LIMITS = "signoff/tap.limits.toml"
EQUALIZER_LIMITS = "signoff/ffe.limits.toml"
DOCUMENT = "doc/crossings.rst"
BUILD = "build/crossings"
SOURCES = ("cells", "benches", "measure")


@dataclass(frozen=True)
class Bound:
    figure: str
    row: str | None = None
    minimum: float | None = None
    maximum: float | None = None
    conditions: tuple[str, ...] | None = None
    aim: bool = False
    limits: str | None = None


# Limits and aims
# A bound that names a row takes its minimum, maximum and corners from signoff/tap.limits.toml,
# or from the limits file that it names.
BOUNDS = (
    Bound("ac.gain_vv", row="gain"),
    Bound("ac.bw_mhz", row="bandwidth"),
    Bound("thd.thd_pct", row="thd"),
    Bound("inl.inl_pct", row="inl"),
    Bound("prbs.eye_mv", row="function"),
    Bound("prbs.eye_mv", row="function_tt"),
    Bound("bias_loop.pm_deg", row="bias_stability"),
    Bound("bias_loop.vcm_v", row="data_common_mode"),
    Bound("startup.settle_us", row="startup"),
    Bound("breakdown.ocm_v", minimum=0.30, maximum=0.40, aim=True),
    Bound("ac.gain_vv", minimum=0.75, conditions=("ff_hot",), aim=True),
    Bound("dac.gain_vv", row="dac_full_code_gain", limits=EQUALIZER_LIMITS),
    Bound("dac.nonmonotonic_steps", row="dac_monotonic", limits=EQUALIZER_LIMITS),
    Bound("dac.full_scale_mv", minimum=300, aim=True),
    Bound("dac_step.settle_ns", maximum=25.6, aim=True),
)

GAIN = "ac.gain_vv"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
# ngspice's meas adds "at= ..." or "targ= ... trig= ..." after the value
FIGURE_VALUE = re.compile(rf"^\s*({NUMBER})(?:\s+[A-Za-z_]\w*=\s*{NUMBER})*\s*$")


class RunFailure(Exception):
    """A run whose figures cannot be trusted."""


@dataclass
class Run:
    bench: str
    condition: str
    figures: dict[str, list[float]]
    failure: str | None = None
    seconds: float = 0.0


@dataclass(frozen=True)
class Mark:
    bench: str
    condition: str
    figure: str
    value: float
    bound: Bound
    passed: bool


@dataclass(frozen=True)
class Spread:
    worst_condition: str
    worst: float
    best_condition: str
    best: float

    @property
    def ratio(self):
        return self.best / self.worst


# Limits
def load_bounds(limits_path, bounds=BOUNDS):
    files = {}
    resolved = []
    for bound in bounds:
        if bound.row is None:
            resolved.append(bound)
            continue
        path = ROOT / bound.limits if bound.limits else limits_path
        if path not in files:
            with open(path, "rb") as handle:
                files[path] = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
        row = files[path].get(bound.row)
        if row is None:
            raise ValueError(f"{path} has no row {bound.row} for {bound.figure}")
        if row.get("figure") != bound.figure:
            raise ValueError(f"row {bound.row} of {path} judges {row.get('figure')}, not {bound.figure}")
        if "min" not in row and "max" not in row:
            raise ValueError(f"row {bound.row} of {path} has neither min nor max")
        corners = tuple(row["corners"]) if "corners" in row else None
        resolved.append(dataclasses.replace(bound, minimum=row.get("min"), maximum=row.get("max"), conditions=corners))
    return resolved


def applies(bound, bench, condition):
    return bound.figure.split(".")[0] == bench and (bound.conditions is None or condition in bound.conditions)


def passes(bound, value):
    above = bound.minimum is None or value >= bound.minimum
    below = bound.maximum is None or value <= bound.maximum
    return above and below


def judge(bench, condition, figures, bounds):
    marks = []
    for bound in bounds:
        if not applies(bound, bench, condition):
            continue
        name = bound.figure.split(".", 1)[1]
        for value in figures.get(name, []):
            marks.append(Mark(bench, condition, bound.figure, value, bound, passes(bound, value)))
    return marks


def describe(bound):
    if bound.minimum is not None and bound.maximum is not None:
        return f"{bound.minimum:g} to {bound.maximum:g}"
    if bound.minimum is not None:
        return f"min {bound.minimum:g}"
    return f"max {bound.maximum:g}"


# Figures from the logs
def parse_figures(text, source):
    figures = {}
    for index, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        value = FIGURE_VALUE.match(match.group(2))
        if not value or not math.isfinite(float(value.group(1))):
            raise RunFailure(f"line {index} of {source} is garbled: {line.strip()!r}")
        figures.setdefault(match.group(1), []).append(float(value.group(1)))
    return figures


def read_run(folder, post=False, required=()):
    folder = Path(folder)
    logs = [folder / "run.log"] + ([folder / "post.log"] if post else [])

    figures = {}
    for log in logs:
        if not log.is_file():
            raise RunFailure(f"{log} is missing")
        for name, values in parse_figures(log.read_text(errors="replace"), log.name).items():
            figures.setdefault(name, []).extend(values)

    if not figures:
        raise RunFailure("no line 'name = number' was printed")
    missing = [name for name in required if name not in figures]
    if missing:
        raise RunFailure(f"the judged figure {', '.join(missing)} was not printed")
    return figures


def gain_spread(gains):
    if not gains:
        raise ValueError("there is no gain to compare")
    if any(value <= 0 for value in gains.values()):
        raise ValueError("a gain is zero or negative, so the spread has no meaning")
    ordered = sorted(gains.items(), key=lambda item: (item[1], item[0]))
    return Spread(ordered[0][0], ordered[0][1], ordered[-1][0], ordered[-1][1])


# Runs
def signoff_reason(done, bench, condition):
    prefix = f"{bench} {condition}: "
    for line in done.stdout.splitlines():
        if line.startswith(prefix):
            return f"signoff exited with {done.returncode}: {line[len(prefix):]}"
    lines = [line for line in (done.stderr + done.stdout).splitlines() if line.strip()]
    return f"signoff exited with {done.returncode}" + (f": {lines[-1].strip()}" if lines else "")


# Benches that read device operating points, which signoff gives on the schematic only
DEVICE_PROBES = {"breakdown"}


def simulate(bench, condition, build, bounds):
    out = Path(build) / f"{bench['name']}.{condition}"
    command = ["signoff", "sim", CONFIG, bench["name"], "--corner", condition, "-j", "1", "--out", str(out)]
    if bench["name"] in DEVICE_PROBES:
        command.append("--schematic")
    required = [bound.figure.split(".", 1)[1] for bound in bounds if applies(bound, bench["name"], condition)]
    start = time.monotonic()

    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return Run(bench["name"], condition, {}, f"signoff could not be started: {error}")
    seconds = time.monotonic() - start
    if done.returncode != 0:
        return Run(bench["name"], condition, {}, signoff_reason(done, bench["name"], condition), seconds)

    try:
        folder = ROOT / out / "spec" / bench["name"] / condition
        figures = read_run(folder, post="post" in bench, required=required)
    except RunFailure as error:
        return Run(bench["name"], condition, {}, str(error), seconds)
    return Run(bench["name"], condition, figures, None, seconds)


def run_all(benches, conditions, build, bounds, jobs):
    pairs = [(bench, condition["name"]) for bench in benches for condition in conditions]
    runs = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, bench, condition, build, bounds): (bench, condition) for bench, condition in pairs}
        for count, future in enumerate(as_completed(futures), 1):
            bench, condition = futures[future]
            try:
                run = future.result()
            except Exception as error:
                run = Run(bench["name"], condition, {}, f"the run could not be read: {error!r}")
            runs[run.bench, run.condition] = run
            state = f"FAILED, {run.failure}" if run.failure else f"{len(run.figures)} figures"
            print(f"crossings: [{count}/{len(pairs)}] {run.bench} {run.condition}: {state} ({run.seconds:.1f} s)", flush=True)
    return runs


# Commit of the figures
def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def provenance():
    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES)
    folders = series([f"{folder}/" for folder in SOURCES], "or")
    return f"{head} with uncommitted changes under {folders}" if changed else head


# Document
def text(words):
    return re.sub(r"([\\*`|])", r"\\\1", str(words))


def number(value):
    return f"{value:.4g}"


def passives(condition):
    kinds = {key: condition[key] for key in ("res", "cap", "hbt") if key in condition}
    if not kinds:
        return "typical"
    if len(kinds) == 3 and len(set(kinds.values())) == 1:
        return kinds["res"]
    return ", ".join(f"{key} {value}" for key, value in kinds.items())


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return lines + [""]


def mark_cell(values, marks):
    notes = [", ".join(dict.fromkeys(number(value) for value in values))]
    for aim, met, missed in ((False, "pass", "**MISS**"), (True, "aim met", "**aim missed**")):
        group = [mark for mark in marks if mark.bound.aim == aim]
        misses = list(dict.fromkeys(describe(mark.bound) for mark in group if not mark.passed))
        if misses:
            notes.append(f"{missed} ({'; '.join(misses)})")
        elif group:
            notes.append(met)
    return " ".join(notes)


def kind(bound):
    if bound.aim:
        return "aim"
    return f"limit (row {bound.row})" if bound.row else "limit"


def miss_sentence(mark):
    bound = mark.bound
    if bound.minimum is not None and mark.value < bound.minimum:
        side = f"below its minimum of {bound.minimum:g}"
    else:
        side = f"above its maximum of {bound.maximum:g}"
    source = f"row {bound.row}" if bound.row else kind(bound)
    return f"``{mark.figure}`` is {number(mark.value)} at {mark.condition}, {side} ({source})."


def gain_paragraph(runs, conditions, every_condition):
    gains = {}
    for condition in conditions:
        run = runs.get(("ac", condition["name"]))
        if run and not run.failure and "gain_vv" in run.figures:
            gains[condition["name"]] = min(run.figures["gain_vv"])
    if not gains:
        return paragraph("The gain spread was not worked out, because no run of ``ac`` gave a gain.")

    try:
        spread = gain_spread(gains)
    except ValueError as error:
        return paragraph(f"The gain spread was not worked out, because {error}.")
    words = (f"The worst gain (``{GAIN}``) is {number(spread.worst)} at {spread.worst_condition}, and the highest is "
             f"{number(spread.best)} at {spread.best_condition}, a spread of {spread.ratio:.3f} (largest over smallest).")
    missing = [condition["name"] for condition in every_condition if condition["name"] not in gains]
    if missing:
        words += (f" The spread covers only {len(gains)} of the {len(every_condition)} conditions, because there "
                  f"is no gain from ``ac`` at {series(missing)}.")
    return paragraph(words)


def paragraph(words):
    return textwrap.wrap(words, 100, break_on_hyphens=False) + [""]


def bullets(items):
    lines = []
    for item in items:
        lines += textwrap.wrap(item, 100, initial_indent="* ", subsequent_indent="  ", break_on_hyphens=False)
    return lines + [""]


def series(names, conjunction="and"):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} {conjunction} {names[-1]}"


def document(runs, benches, conditions, every_bench, every_condition, bounds, commit, corners=()):
    names = [condition["name"] for condition in conditions]
    ordered = [runs[bench["name"], name] for bench in benches for name in names if (bench["name"], name) in runs]
    marks = [mark for run in ordered if not run.failure for mark in judge(run.bench, run.condition, run.figures, bounds)]
    misses = [mark for mark in marks if not mark.passed and not mark.bound.aim]
    aims_missed = [mark for mark in marks if not mark.passed and mark.bound.aim]
    failed = [run for run in ordered if run.failure]

    title = "Tap at the crossings of the operating range"
    lines = [title, "=" * len(title), ""]
    lines += paragraph(f"This page was generated by ``crossings/report.py`` on commit {commit}. Every figure is "
                       "printed by ``signoff sim`` at the conditions of ``crossings/crossings.toml``, on the C-only "
                       "extraction of each of the four leaf cells and of the weight DAC. The breakdown bench reads "
                       "device operating points and runs on the schematic of every cell. "
                       "You can make it again with ``make crossings``, and should not edit it by hand.")
    crossings = [condition["name"] for condition in every_condition if condition["name"] not in corners]
    lines += paragraph(f"The tap is simulated at the {len(every_condition) - len(crossings)} corners of the "
                       f"specification and at {len(crossings)} crossings of process, supply, temperature and passives "
                       "that lie inside the operating range but away from those corners. The limits are the rows of "
                       "``signoff/tap.limits.toml``, and for the weight DAC driving a tap those of "
                       "``signoff/ffe.limits.toml``. The aims are the design's own targets and gate nothing.")

    # Scope of this run
    left_benches = [bench["name"] for bench in every_bench if bench not in benches]
    left_conditions = [condition["name"] for condition in every_condition if condition not in conditions]
    if left_benches or left_conditions:
        words = (f"This page covers part of the set only, the benches {series(bench['name'] for bench in benches)} "
                 f"at {series(names)}.")
        if left_benches:
            words += f" The benches {series(left_benches)} were not run."
        if left_conditions:
            words += f" The conditions {series(left_conditions)} were not run."
        lines += paragraph(words)

    # Conditions
    lines += ["Conditions", "----------", ""]
    lines += list_table(["Condition", "Kind", "Process", "VDD (V)", "Temperature (C)", "Passives (res, cap, hbt)"],
                        [[condition["name"], "crossing" if condition["name"] in crossings else "corner",
                          condition["process"], f"{condition['vdd']:g}", f"{condition['temp']:g}",
                          passives(condition)] for condition in conditions])

    # Limits and aims
    lines += ["Limits and aims", "---------------", ""]
    lines += list_table(["Figure", "Bound", "Conditions", "Kind"],
                        [[f"``{bound.figure}``", describe(bound),
                          ", ".join(bound.conditions) if bound.conditions else "every",
                          kind(bound)] for bound in bounds])

    # Summary
    lines += ["Summary", "-------", ""]
    lines += paragraph(f"Of {len(runs)} runs, {len(failed)} failed. Of the {len(marks)} figures judged, "
                       f"{len(misses)} missed a limit and {len(aims_missed)} missed an aim.")
    if misses:
        lines += ["These figures miss a limit of the specification:", ""] + bullets(map(miss_sentence, misses))
    elif marks:
        lines += ["No judged figure misses a limit.", ""]
    if aims_missed:
        lines += ["These figures miss a design aim:", ""] + bullets(map(miss_sentence, aims_missed))
    if failed:
        lines += ["These runs failed, so their figures are not in the tables:", ""]
        lines += bullets(f"``{run.bench}`` at {run.condition}: {text(run.failure)}" for run in failed)
    if any(bench["name"] == "ac" for bench in benches):
        lines += gain_paragraph(runs, conditions, every_condition)

    # One table a bench
    for bench in benches:
        name = bench["name"]
        bench_runs = [runs[name, condition] for condition in names if (name, condition) in runs]
        figures = list(dict.fromkeys(figure for run in bench_runs for figure in run.figures))
        lines += [name, "-" * len(name), ""]
        rows = []
        for condition in conditions:
            run = runs.get((name, condition["name"]))
            if run is None:
                continue
            row = [condition["name"], condition["process"], f"{condition['vdd']:g}", f"{condition['temp']:g}",
                   passives(condition)]
            if run.failure:
                row += [f"failed ({text(run.failure)})"] + [""] * max(len(figures) - 1, 0)
            else:
                marks_here = judge(name, condition["name"], run.figures, bounds)
                for figure in figures:
                    values = run.figures.get(figure)
                    here = [mark for mark in marks_here if mark.figure == f"{name}.{figure}"]
                    row.append(mark_cell(values, here) if values else "not printed")
            rows.append(row)
        header = ["Condition", "Process", "VDD (V)", "Temp (C)", "Passives"] + [f"``{figure}``" for figure in figures]
        if not figures:
            header.append("Figures")
        lines += list_table(header, rows)

    return "\n".join(lines).rstrip() + "\n"


# Command line
def choose(given, known, what):
    if given is None:
        return known
    wanted = [name.strip() for name in given.split(",") if name.strip()]
    names = [item["name"] for item in known]
    unknown = [name for name in wanted if name not in names]
    if unknown or not wanted:
        raise SystemExit(f"crossings: unknown {what} {', '.join(unknown) or '(none given)'}; there are {', '.join(names)}")
    return [item for item in known if item["name"] in wanted]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings/report.py",
                                     description="Run the benches of crossings/crossings.toml at each condition and "
                                                 "write doc/crossings.rst.")
    parser.add_argument("--benches", help="only these benches, with commas between them")
    parser.add_argument("--corners", help="only these conditions, with commas between them")
    parser.add_argument("--jobs", type=int, default=6, help="runs at once (default 6)")
    parser.add_argument("--output", default=DOCUMENT, help=f"document to write (default {DOCUMENT})")
    parser.add_argument("--build", default=BUILD, help=f"folder for the runs (default {BUILD})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    # Configuration and limits
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    every_bench, every_condition = config["bench"], config["corner"]
    benches = choose(args.benches, every_bench, "bench")
    conditions = choose(args.corners, every_condition, "condition")
    bounds = load_bounds(ROOT / LIMITS)
    with open(ROOT / LIMITS, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    commit = provenance()

    # Simulations
    print(f"crossings: {len(benches) * len(conditions)} runs of {len(benches)} benches at {len(conditions)} conditions, "
          f"{args.jobs} at a time, on commit {commit}", flush=True)
    runs = run_all(benches, conditions, args.build, bounds, args.jobs)

    # Document
    output = ROOT / args.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(document(runs, benches, conditions, every_bench, every_condition, bounds, commit, corners))
    failed = sorted(f"{run.bench} {run.condition}" for run in runs.values() if run.failure)
    print(f"crossings: wrote {args.output}; {len(failed)} of {len(runs)} runs failed"
          + (f" ({', '.join(failed)})" if failed else ""), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
