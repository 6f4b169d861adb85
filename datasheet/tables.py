"""Datasheet tables."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field

from datasheet import DatasheetError
from datasheet.runs import CONFIG, ROOT, case_source, say, shown, working_commit

SCRIPT = "datasheet/tables.py"
DEFAULT_REPORT = "build/signoff/tap"
CSV_COLUMNS = ["row", "where", "value", "unit", "netlist"]


@dataclass
class Row:
    name: str
    figure: str
    kind: str
    unit: str
    about: str
    corners: list
    low: float = None
    high: float = None
    samples: int = 0
    statistic: str = ""
    reason: str = ""
    values: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return f"at most {self.high:g}"

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


def number(value):
    """Three significant digits, and every integer digit of a larger number."""
    if value == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


# Rows and corners of the configuration
def load_toml(path):
    try:
        with open(ROOT / path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read it ({error})") from None


def load_rows():
    config = load_toml(CONFIG)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    corners, entries = [], []
    for path in includes:
        included = load_toml(path)
        corners += [corner["name"] for corner in included.get("corner", [])]
        entries += [(entry, "binding") for entry in included.get("spec", [])]
    corners += [corner["name"] for corner in config.get("corner", [])]
    entries += [(entry, "project") for entry in config.get("spec", [])]
    if not corners or not entries:
        raise DatasheetError(f"{CONFIG} and its includes hold no corners or no rows")

    rows = []
    for entry, kind in entries:
        if "at" in entry:
            raise DatasheetError(f"the row {entry['name']} sweeps 'at', which the table cannot show")
        rows.append(Row(name=entry["name"], figure=entry["figure"], kind="stretch" if entry.get("stretch") else kind,
                        unit=entry.get("unit", ""), about=entry.get("about", ""),
                        corners=entry.get("corners", corners), low=entry.get("min"), high=entry.get("max"),
                        samples=entry.get("samples", 0), statistic=entry.get("statistic", ""),
                        reason=entry.get("reason", "")))
    return corners, rows


# Report of the run
def check_inputs(report_path, inputs):
    """Refuse a report made from files other than those of the working tree."""
    changed = []
    for path, digest in sorted(inputs.items()):
        try:
            current = hashlib.sha256((ROOT / path).read_bytes()).hexdigest()
        except OSError:
            current = None
        if current != digest:
            changed.append(path)
    if changed:
        raise DatasheetError(f"{shown(report_path)} was made from other versions of {', '.join(changed)}; "
                             f"run signoff run {CONFIG} on this working tree first")


def read_report(folder, sim_folder):
    """The report, checked against the working tree, and the date of its run."""
    report_path = folder / "report.json"
    if sim_folder:
        if report_path.exists():
            raise DatasheetError(f"{shown(folder)} holds a report.json, so it is a whole run, not a signoff sim folder")
        values = folder / "spec/values.csv"
        if not values.is_file():
            raise DatasheetError(f"{shown(values)}: no such file")
        say(f"{shown(folder)} is a signoff sim folder, which records no inputs, so they are not checked")
        return None, date_of(values)

    try:
        report = json.loads(report_path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{shown(report_path)}: cannot read the report ({error})") from None
    if not isinstance(report, dict) or "spec" not in report.get("checks", {}) or "spec" in report.get("not_run", []):
        raise DatasheetError(f"{shown(report_path)} holds no spec check, so it is no run of the benches")
    if not isinstance(report.get("inputs"), dict) or not report["inputs"]:
        raise DatasheetError(f"{shown(report_path)} lists no inputs, so its files cannot be checked")
    check_inputs(report_path, report["inputs"])
    return report, date_of(report_path)


def date_of(path):
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date().isoformat()


def read_values(folder, corners, rows):
    """Figures of values.csv, filed under each row by corner."""
    path = folder / "spec/values.csv"
    by_name = {row.name: row for row in rows}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != CSV_COLUMNS:
                raise DatasheetError(f"{shown(path)}: the columns are {reader.fieldnames}, not {CSV_COLUMNS}")
            entries = list(reader)
    except OSError as error:
        raise DatasheetError(f"{shown(path)}: cannot read it ({error})") from None

    for line, entry in enumerate(entries, start=2):
        where = f"{shown(path)}, line {line}"
        if None in entry.values() or None in entry:
            raise DatasheetError(f"{where}: the line does not hold the {len(CSV_COLUMNS)} columns")
        row = by_name.get(entry["row"])
        if row is None:
            raise DatasheetError(f"{where}: the row {entry['row']} is not in {CONFIG}")
        corner = entry["where"].split(",")[0].strip()
        if corner not in corners:
            raise DatasheetError(f"{where}: {entry['where']} names no corner of the specification")
        if corner not in row.corners:
            raise DatasheetError(f"{where}: the row {row.name} is not judged at {corner}")
        if entry["unit"] != row.unit:
            raise DatasheetError(f"{where}: the unit is {entry['unit']}, the row says {row.unit}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{where}: the value {entry['value']!r} is no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: the value is {entry['value']}")
        row.values.setdefault(corner, []).append(value)


# Cells of the table
def cell_text(row, corner):
    if corner not in row.corners:
        return "n/a"
    values = row.values.get(corner)
    if not values:
        return "missing"
    if row.statistic == "3sigma":
        if len(values) != 2:
            raise DatasheetError(f"the row {row.name} has {len(values)} values at {corner}, not mean - 3 sigma and mean + 3 sigma")
        return f"{number(min(values))} to {number(max(values))}"
    if len(values) != 1:
        raise DatasheetError(f"the row {row.name} has {len(values)} values at {corner}")
    return number(values[0])


def status(row):
    if any(not row.values.get(corner) for corner in row.corners):
        return "missing"
    return "met" if all(row.met(value) for values in row.values.values() for value in values) else "missed"


def source(row, folder):
    """model, extracted or schematic, from the run folders of the row's bench."""
    if row.bench == "model":
        return "model"
    found = set()
    for corner in row.values:
        base = folder / "spec" / row.bench
        cases = sorted(base.glob(f"{corner}_sample_*")) if row.samples else [base / corner]
        if not cases:
            raise DatasheetError(f"{shown(base)} holds no sample of {corner}, so the source of {row.name} is unknown")
        found |= {case_source(case) for case in cases}
    if not found:
        return "no run"
    text = ", ".join(sorted(found))
    if row.statistic:
        text += f", {row.statistic.replace('3sigma', 'mean +/- 3 sigma')} of {row.samples} samples"
    return text


def check_against_report(report, rows, verdicts):
    """Hold the met or missed of each binding and project row to the report's own items."""
    items = {item["name"]: item["status"] for item in report["checks"]["spec"].get("items", [])}
    for row in rows:
        if row.kind == "stretch":
            continue
        if row.name not in items:
            if row.values:
                raise DatasheetError(f"the report judges no row {row.name}, and values.csv lists its figures")
            say(f"the report judges no row {row.name}, which is printed as missing")
            continue
        if (items[row.name] == "pass") != (verdicts[row.name] == "met"):
            raise DatasheetError(f"the row {row.name} is {verdicts[row.name]} here and {items[row.name]} in the report")


# reStructuredText
def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def electrical_table(corners, rows, folder, run_name, report):
    verdicts = {row.name: status(row) for row in rows}
    if report is not None:
        check_against_report(report, rows, verdicts)
    header = ["Row", "Kind", "Limit", "Unit", *corners, "Status", "Source", "Run"]
    body = [[f"``{row.name}``", row.kind, row.limit, row.unit, *(cell_text(row, corner) for corner in corners),
             verdicts[row.name], source(row, folder), run_name] for row in rows]
    lines = list_table(header, body, [14, 7, 10, 6, *[6] * len(corners), 7, 12, 12])
    lines += ["", "Extracted means that the four leaf cells were each simulated on their C-only extraction, "
              "without the wires between them, which the assembled tap's bandwidth row covers. "
              "Schematic means that every cell was simulated as a schematic, "
              "and model that the figure comes from the behavioural model. The row is not judged at a corner "
              "marked n/a, and the run gave no figure where the table says missing."]
    return lines


def rows_table(corners, rows):
    body = []
    for row in rows:
        judged = "all" if row.corners == corners else ", ".join(row.corners)
        judged += f" ({row.reason})" if row.reason else ""
        body.append([f"``{row.name}``", row.kind, f"``{row.figure}``", judged, row.about])
    return list_table(["Row", "Kind", "Figure", "Corners", "Definition"], body, [12, 7, 16, 16, 40])


def write(path, comment, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f".. {comment}", "", *lines]) + "\n")
    say(f"wrote {shown(path)} ({path.stat().st_size / 1000:.1f} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet.tables", description="Write the datasheet tables from a signoff report.")
    parser.add_argument("--commit", help="commit that made the report (default: git rev-parse of the working tree)")
    parser.add_argument("--report", default=DEFAULT_REPORT, help=f"folder of the signoff run (default {DEFAULT_REPORT})")
    parser.add_argument("--sim-folder", action="store_true",
                        help="read a signoff sim --out folder, which has no report.json and records no inputs")
    parser.add_argument("--out", default="doc/datasheet", help="folder for the .rst fragments (default doc/datasheet)")
    args = parser.parse_args(argv)

    try:
        commit = working_commit(args.commit)
        folder, out = ROOT / args.report, ROOT / args.out
        say(f"reading {shown(folder)}")
        corners, rows = load_rows()
        report, date = read_report(folder, args.sim_folder)
        read_values(folder, corners, rows)
        run_name = f"signoff {'sim' if args.sim_folder else 'run'} {commit}, {date}"
        generated = f"Generated by {SCRIPT} from {run_name} ({shown(folder)}); do not edit."
        write(out / "electrical.rst", generated, electrical_table(corners, rows, folder, run_name, report))
        write(out / "rows.rst", f"Generated by {SCRIPT} from {CONFIG} and its includes; do not edit.", rows_table(corners, rows))
    except DatasheetError as error:
        print(f"error: datasheet.tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
