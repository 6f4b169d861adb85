"""Routed LMS logic: slack at each corner and detailed-routing violations."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
RESULTS = Path("results/ihp-sg13g2/lms_logic/base")
ROUTE_LOG = Path("logs/ihp-sg13g2/lms_logic/base/5_2_route.log")
ROUTE_REPORT = Path("reports/ihp-sg13g2/lms_logic/base/5_route_drc.rpt")

# Each corner reads one Liberty file, with the flow's extraction scaled to its RC extreme
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}


class FlowError(Exception):
    """A step that gave no figure."""


def progress(message):
    print(f"lms_flow: {message}", file=sys.stderr, flush=True)


def run_flow(work):
    log = work / "flow.log"
    environment = dict(os.environ, LMS_FLOW_WORK=str(work))
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run([str(FLOW / "run.sh")], cwd=ROOT, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")
    progress(f"flow done in {time.monotonic() - start:.0f} s")


def route_violations(work):
    log = work / ROUTE_LOG
    report = work / ROUTE_REPORT
    if not log.is_file() or not report.is_file():
        raise FlowError(f"the detailed router left no log or report in {work}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise FlowError(f"{log} gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    if listed != count:
        raise FlowError(f"{report} lists {listed} violations, the log {count}")
    return count


def scale_parasitics(source, target, factor):
    """Copy a SPEF with every resistance and capacitance scaled."""
    section = None
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split()
        if line.startswith("*D_NET") and len(fields) == 3:
            line = f"{fields[0]} {fields[1]} {float(fields[2]) * factor:.6g}"
        elif line.startswith("*"):
            section = fields[0] if fields else None
        elif section in ("*CAP", "*RES") and len(fields) >= 3:
            line = " ".join(fields[:-1] + [f"{float(fields[-1]) * factor:.6g}"])
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")


def corner_slack(work, corner):
    liberty, factor = CORNERS[corner]
    folder = work / "timing"
    folder.mkdir(exist_ok=True)
    spef = folder / f"{corner}.spef"
    scale_parasitics(work / RESULTS / "6_final.spef", spef, factor)
    checks = folder / f"{corner}_checks.txt"
    environment = dict(os.environ,
                       LMS_ODB=str(work / RESULTS / "6_final.odb"),
                       LMS_LIBERTY=str(Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib" / liberty),
                       LMS_SPEF=str(spef),
                       LMS_SDC_FILE=str(FLOW / "constraint.sdc"),
                       LMS_REPORT=str(folder / f"{corner}_paths.txt"),
                       LMS_CHECKS=str(checks))
    log = folder / f"{corner}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(FLOW / "timing.tcl")],
                                cwd=ROOT, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"\[ERROR|^Error", text, re.MULTILINE):
        raise FlowError(f"the {corner} timing session failed, see {log}")
    if not checks.is_file() or checks.read_text().strip():
        raise FlowError(f"the {corner} timing leaves something unconstrained, see {checks}")
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{log} gives no single {name}")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{log} gives {name} = {found[0]}, so no path was timed")
        figures[name.replace("_ns", f"_{corner}_ns")] = value
    progress(f"{corner}: setup {figures[f'setup_slack_{corner}_ns']:.3f} ns, hold {figures[f'hold_slack_{corner}_ns']:.3f} ns")
    return figures


def main():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    progress(f"running the flow in {work}")
    run_flow(work)
    violations = route_violations(work)
    progress(f"{violations} detailed-routing violations")

    figures = {}
    for corner in CORNERS:
        figures.update(corner_slack(work, corner))
    figures["route_violations"] = violations

    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"lms_flow: error: {error}", file=sys.stderr)
        sys.exit(1)
