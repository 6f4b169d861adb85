#!/usr/bin/env python3
# Tap device sizing from the gm/ID tables

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sizing import lut
from sizing.derive import derive
from sizing.netlist import SizingError, build, check_coverage, library, read_cell, use_tables, wire_loads
from sizing.plan import GROUPS, NOMINAL
from sizing.report import print_outside, print_wide, report
from sizing.solve import solve

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tap.limits.toml"


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    res: str
    cap: str


def read_limits():
    if not LIMITS.is_file():
        raise SizingError(f"limits file {LIMITS} is missing")
    with LIMITS.open("rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]),
                                        entry.get("res", "typ"), entry.get("cap", "typ"))
    if NOMINAL not in corners:
        raise SizingError(f"{LIMITS} has no {NOMINAL} corner")
    rows = {entry["name"]: entry for entry in limits.get("spec", [])}
    try:
        spec = {"gain": float(rows["gain"]["min"]), "bandwidth": float(rows["bandwidth"]["min"]) * 1e6,
                "power": float(rows["power"]["max"]) * 1e-3}
    except KeyError as error:
        raise SizingError(f"{LIMITS} lacks the {error} row or its limit") from None
    return corners, spec


def main(argv):
    parser = argparse.ArgumentParser(description="Size the tap from the gm/ID tables and check it at every corner.")
    parser.add_argument("--tables", type=Path, help=f"table directory (default {lut.TABLES.relative_to(ROOT)})")
    parser.add_argument("--extracted", type=Path, nargs="*", default=[],
                        help="extracted netlists of the drawn cells, whose port capacitance replaces the wire loads")
    arguments = parser.parse_args(argv)
    if arguments.tables:
        use_tables(arguments.tables)
    try:
        corners, spec = read_limits()
        location = library().directory.resolve()
        shown = location.relative_to(ROOT) if location.is_relative_to(ROOT) else location
        print(f"Sizing from {shown} at {NOMINAL}, checked at {', '.join(corners)}\n", flush=True)

        print("reading the cells", flush=True)
        netlist = {cell: read_cell(cell) for cell in ("tap_input", "tap_core", "tap_bias", "tap_mirror")}
        devices = build(netlist, GROUPS)
        check_coverage(netlist, devices)
        for path in arguments.extracted:
            print(f"reading the port capacitance of {path}", flush=True)
        wires = wire_loads(netlist, arguments.extracted)
        print("wire loads fF: " + ", ".join(f"{net} {wires.get(net, 0.0) * 1e15:.1f}" for net in ("gp", "pp", "outp")),
              flush=True)

        print("solving the operating point at every corner", flush=True)
        ops = {name: solve(devices, corner, wires) for name, corner in corners.items()}

        print("sizing from the tables at tt\n", flush=True)
        derive(devices, corners, ops)
        low = report(devices, corners, spec, ops)
    except (lut.TableError, lut.OutsideTable, SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_wide(devices)
    print_outside(low)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
