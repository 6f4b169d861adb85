"""Bench runs behind the datasheet."""

import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from datasheet import DatasheetError
from measure import MeasureError
from measure.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tap.toml"
DRAWN = ("tap_input", "tap_core", "tap_bias", "tap_mirror")
DEFAULT_RUNS = "build/datasheet/runs"

# Files whose change makes a finished run unfit for reuse
INPUTS = ("benches/**/*", "cells/*", "measure/*.py", "signoff/*.toml", "build/gds/*.gds")

MINUTES = {"prbs": 8, "thd": 5}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


def say(text):
    print(f"datasheet: {text}", flush=True)


def shown(path):
    """A path as the project's root sees it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise DatasheetError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result


def working_commit(given=None):
    """The commit named on the command line, else HEAD with -dirty for changed tracked files."""
    if given:
        return given
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0 or not head.stdout.strip():
        raise DatasheetError(f"git rev-parse cannot name the commit: {head.stderr.strip()}")
    changed = git("diff", "--quiet", "HEAD", "--")
    return head.stdout.strip() + ("-dirty" if changed.returncode == 1 else "")


def fingerprint():
    digest = hashlib.sha256()
    for pattern in INPUTS:
        for path in sorted(ROOT.glob(pattern)):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(ROOT)).encode() + b"\0")
                digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def bench_settings(bench):
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            return entry
    raise DatasheetError(f"{CONFIG} has no bench named {bench}")


@dataclass
class Run:
    bench: str
    corner: str
    schematic: bool
    samples: int
    folder: Path
    commit: str

    @property
    def netlist(self):
        return "schematic" if self.schematic else "extracted"

    @property
    def label(self):
        samples = f", {self.samples} mismatch samples" if self.samples else ""
        return f"{self.bench} bench at {self.corner}{samples}, {self.netlist}"

    def cases(self):
        """Run folders of the corner, one a mismatch sample."""
        base = self.folder / "spec" / self.bench
        if not self.samples:
            return [base / self.corner]
        return [base / f"{self.corner}_sample_{index}" for index in range(1, self.samples + 1)]

    def case(self):
        if self.samples:
            raise DatasheetError(f"{self.label} has one folder a sample")
        return self.cases()[0]

    def raw(self, name=None):
        path = self.case() / f"{name or self.bench}.raw"
        try:
            return read_raw(path)
        except MeasureError as error:
            raise DatasheetError(f"{self.label}: {error}") from None

    def figures(self, case=None):
        return case_figures(case or self.case())

    def figure(self, name, case=None):
        figures = self.figures(case)
        if name not in figures:
            raise DatasheetError(f"{self.label}: the run printed no figure {name} in {case or self.case()}")
        return figures[name]


def log_figures(path):
    """Figures printed as name = number in one log; other name = word lines are ngspice's own."""
    figures = {}
    for name, text in FIGURE_LINE.findall(path.read_text(errors="replace")):
        try:
            value = float(text)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: the figure {name} is {text}")
        figures[name] = value
    return figures


def case_figures(case):
    """Figures printed as name = number in the deck's log and the post script's log."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = case / log
        if path.is_file():
            figures.update(log_figures(path))
    return figures


def check_figure(label, name, computed, printed, tolerance=1e-5):
    """Refuse a figure recomputed here that differs from the one the run printed."""
    if not math.isclose(computed, printed, rel_tol=tolerance, abs_tol=1e-9):
        raise DatasheetError(f"{label}: {name} comes out {computed:.6g} here, the run printed {printed:.6g}")


# Cells in a run
def logical_lines(path):
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def netlist_hierarchy(paths):
    """Subcircuits called from the top level and from each subcircuit, and the comment above each."""
    calls, headers = {None: set()}, {}
    for path in paths:
        scope, control, previous = None, False, ""
        for line in logical_lines(path):
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif control or keyword.startswith("*"):
                pass
            elif keyword == ".subckt" and len(words) > 1:
                scope = words[1].lower()
                calls.setdefault(scope, set())
                headers[scope] = previous if previous.startswith("*") else ""
            elif keyword == ".ends":
                scope = None
            elif keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
                if names:
                    calls.setdefault(scope, set()).add(names[-1].lower())
            previous = line.strip()
    return calls, headers


def case_source(case):
    """extracted, schematic or partly extracted, from the drawn cells that the run instantiates."""
    deck, cells = case / "run.sp", case / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file, so the source of the run is unknown")
    calls, headers = netlist_hierarchy([deck, cells])

    # Walk down from the top level
    used, stack = set(), [None]
    while stack:
        for name in calls.get(stack.pop(), ()):
            if name not in used:
                used.add(name)
                stack.append(name)

    # Read the line that signoff writes above each drawn cell, "* tap_core, extracted by Magic"
    drawn_used, extracted = [cell for cell in DRAWN if cell in used], []
    for cell in drawn_used:
        header = headers.get(cell, "")
        if not re.match(rf"^\*\s*{cell}\s*(,|$)", header):
            raise DatasheetError(f"{cells}: the line above {cell} is {header!r}, so its netlist is unknown")
        if "extracted" in header:
            extracted.append(cell)
    if not drawn_used or not extracted:
        return "schematic"
    if len(extracted) == len(drawn_used):
        return "extracted"
    return "partly extracted (" + ", ".join(extracted) + ")"


# Running signoff sim
def check_output(bench, text, returncode):
    """Accept a sim whose every run gave figures, whether its rows were met or missed."""
    if returncode not in (0, 1):
        raise DatasheetError(f"signoff sim {bench} exited with {returncode}:\n{text}")
    bench_lines = [line for line in text.splitlines() if line.startswith(f"{bench} ")]
    if not bench_lines:
        raise DatasheetError(f"signoff sim {bench} printed no run:\n{text}")
    for line in bench_lines:
        _, _, rest = line.partition(": ")
        if not re.match(r"\w+=", rest):
            raise DatasheetError(f"signoff sim {bench} failed: {line}")
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    failed = [line for line in rows if "not measured" in line]
    if failed:
        raise DatasheetError(f"signoff sim {bench} failed: {failed[0]}")
    if returncode == 1 and not any(", missed" in line for line in rows):
        raise DatasheetError(f"signoff sim {bench} exited with 1 and no row was missed:\n{text}")


def simulate(bench, corner, schematic=False, samples=0, commit=None, runs=DEFAULT_RUNS, reuse=False):
    """Run one bench at one corner into its own folder, or reuse that folder when asked."""
    name = f"{bench}.{corner}.{'schematic' if schematic else 'extracted'}" + (f".{samples}" if samples else "")
    folder = (ROOT / runs / name).resolve()
    run = Run(bench, corner, schematic, samples, folder, commit)
    stamp_path = folder / "datasheet.json"
    inputs = fingerprint()

    # Reuse a finished run of the same commit and inputs
    if reuse and stamp_path.is_file():
        try:
            stamp = json.loads(stamp_path.read_text())
        except ValueError:
            stamp = {}
        if stamp.get("commit") == commit and stamp.get("inputs") == inputs:
            say(f"reusing {shown(folder)} ({run.label}, commit {commit})")
            return verified(run)
        say(f"not reusing {shown(folder)}, as it was made at commit {stamp.get('commit')} or from other inputs")

    for cell in DRAWN:
        if not schematic and not (ROOT / "build/gds" / f"{cell}.gds").is_file():
            raise DatasheetError(f"build/gds/{cell}.gds is missing; run make layout first")

    # Run the bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", shown(folder)]
    if schematic:
        command.append("--schematic")
    command += ["--samples", str(samples)] if samples else []
    minutes = MINUTES.get(bench, 1)
    say(f"running {' '.join(command)} (about {minutes} minute{'s' if minutes > 1 else ''})")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    sys.stdout.write("".join(f"  {line}\n" for line in output.splitlines()))
    check_output(bench, output, result.returncode)

    # Stamp the folder so that --reuse can find it
    stamp = {"commit": commit, "inputs": inputs, "command": " ".join(command), "returncode": result.returncode,
             "finished": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    stamp_path.write_text(json.dumps(stamp, indent=1) + "\n")
    return verified(run)


def verified(run):
    """Check that every case left its log, and that its netlist is the one asked for."""
    post = "post" in bench_settings(run.bench)
    for case in run.cases():
        if not (case / "run.log").is_file():
            raise DatasheetError(f"{run.label}: {case / 'run.log'} is missing")
        if post and not (case / "post.log").is_file():
            raise DatasheetError(f"{run.label}: {case / 'post.log'} is missing")
        if not case_figures(case):
            raise DatasheetError(f"{run.label}: {case} holds no figure")
        source = case_source(case)
        if source != run.netlist:
            raise DatasheetError(f"{run.label}: {case} simulated the {source} netlists")
    return run
