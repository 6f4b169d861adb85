#!/usr/bin/env python3
# Device sweeps for the sizing tables

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tap.limits.toml"
OUTPUT = ROOT / "build" / "sizing"
KIT = "ihp-sg13g2"

# One finger each; the finger width sets the narrow-width effect
WIDTHS = [1.0, 2.0, 5.0, 6.75, 10.0]
LENGTHS = [0.13, 0.18, 0.27, 0.34, 0.5, 0.7, 1.0, 1.5, 2.0]
VDS = [0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2]
VGS_STOP = 1.2
VGS_STEP = 0.01

DEVICES = {
    "nmos": {"cell": "sg13_lv_nmos", "vsb": [0.0, 0.1, 0.2, 0.3, 0.45, 0.6]},
    "pmos": {"cell": "sg13_lv_pmos", "vsb": [0.0]},
}

# PSP operating-point names read from each instance. cgg, cgd and cgs exclude
# the overlap terms, which the model reports apart as cgsol and cgdol. The drain
# junction cjd is split into its bottom, STI-edge and gate-edge parts.
OPVARS = ["ids", "gm", "gds", "gmb", "cgg", "cgd", "cgs", "cgsol", "cgdol",
          "cdd", "cjd", "cjdbot", "cjdsti", "cjdgat", "vth", "vdss"]

# End diffusion that the kit's wrapper draws beside a single finger (ad = w z1)
Z1 = 0.34e-6

MAX_JOBS = 2


class SweepError(RuntimeError):
    pass


def read_corners():
    if not LIMITS.is_file():
        raise SweepError(f"corner file {LIMITS} is missing")
    with LIMITS.open("rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for corner in limits.get("corner", []):
        corners[corner["name"]] = {"lib": f"mos_{corner['process']}",
                                   "temp": float(corner["temp"])}
    if not corners:
        raise SweepError(f"no [[corner]] entries in {LIMITS}")
    return corners


def vgs_points():
    count = int(round(VGS_STOP / VGS_STEP)) + 1
    return np.round(np.arange(count) * VGS_STEP, 6)


def instance_name(device, index):
    return f"n.xm{index}.n{DEVICES[device]['cell']}"


def instances():
    return [(width, length) for width in WIDTHS for length in LENGTHS]


def write_deck(folder, corner, setting, device):
    cell = DEVICES[device]["cell"]
    vsb_list = DEVICES[device]["vsb"]

    # PMOS is swept mirrored: source and bulk at 0 V, gate and drain negative
    sign = -1 if device == "pmos" else 1
    lines = [
        f"* {cell} sweep, {corner} ({setting['lib']}, {setting['temp']:g} C)",
        f".lib cornerMOSlv.lib {setting['lib']}",
        f".temp {setting['temp']:g}",
        "Vg g 0 0",
        "Vd d 0 0",
        "Vb b 0 0",
    ]
    for index, (width, length) in enumerate(instances()):
        lines.append(f"XM{index} d g 0 b {cell} w={width:g}u l={length:g}u ng=1")

    gate_stop, gate_step = sign * VGS_STOP, sign * VGS_STEP
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        "option numdgt=8",
    ]
    for index in range(len(instances())):
        lines.append("save " + " ".join(f"@{instance_name(device, index)}[{name}]" for name in OPVARS))
    lines += [
        f"foreach vsb {' '.join(f'{v:g}' for v in vsb_list)}",
        "  alter vb dc=-$vsb",
        f"  foreach vds {' '.join(f'{sign * v:g}' for v in VDS)}",
        "    alter vd dc=$vds",
        f"    dc vg 0 {gate_stop:g} {gate_step:g}",
        f"    wrdata {device}.txt all",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    deck = folder / f"{device}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_sweep(path, device):
    if not path.is_file():
        raise SweepError(f"{path} was not written")
    vsb_list = DEVICES[device]["vsb"]
    gates = vgs_points()
    wanted = [f"@{instance_name(device, index)}[{name}]"
              for index in range(len(instances())) for name in OPVARS]

    # Split the appended wrdata output at its header lines
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "v-sweep":
            missing = [name for name in wanted if name not in fields]
            if missing:
                raise SweepError(f"{path}:{number}: header lacks {missing[0]}")
            columns = [fields.index(name) for name in wanted]
            blocks.append((len(fields), columns, []))
            continue
        if not blocks or len(fields) != blocks[-1][0]:
            raise SweepError(f"{path}:{number}: row does not match its header")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SweepError(f"{path}:{number}: {error}") from None
        blocks[-1][2].append([values[0]] + [values[column] for column in blocks[-1][1]])

    expected = len(vsb_list) * len(VDS)
    if len(blocks) != expected:
        raise SweepError(f"{path}: {len(blocks)} sweeps, expected {expected}")
    if any(len(rows) != len(gates) for _, _, rows in blocks):
        raise SweepError(f"{path}: a sweep has the wrong number of gate points")
    data = np.array([rows for _, _, rows in blocks])
    if not np.allclose(np.abs(data[:, :, 0]), gates[None, :], atol=1e-6):
        raise SweepError(f"{path}: gate scale does not match the requested sweep")

    # Reshape to (finger, length, vsb, vds, vgs) for each operating-point name
    values = data[:, :, 1:].reshape(len(vsb_list), len(VDS), len(gates), len(WIDTHS), len(LENGTHS), len(OPVARS))
    values = values.transpose(3, 4, 0, 1, 2, 5)
    raw = {name: values[..., index] for index, name in enumerate(OPVARS)}
    if not all(np.all(np.isfinite(array)) for array in raw.values()):
        raise SweepError(f"{path}: non-finite values in the sweep")
    return raw


def derive(raw):
    table = {
        "id": np.abs(raw["ids"]),
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmb": raw["gmb"],
        "cgg": raw["cgg"] + raw["cgsol"] + raw["cgdol"],
        "cgd": raw["cgd"] + raw["cgdol"],
        "cgs": raw["cgs"] + raw["cgsol"],
        "cdb": raw["cjd"],
        "cdd": raw["cdd"] + raw["cgdol"] + raw["cjd"],
        "vth": np.abs(raw["vth"]),
        "vdsat": raw["vdss"],
    }
    with np.errstate(divide="raise", invalid="raise"):
        table["gm_id"] = table["gm"] / table["id"]
        table["ft"] = table["gm"] / (2 * np.pi * table["cgg"])
        table["gm_gds"] = table["gm"] / table["gds"]
    width = np.array(WIDTHS).reshape(-1, 1, 1, 1, 1) * 1e-6
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgd", "cgs", "cdb", "cdd"):
        table[f"{name}_w"] = table.pop(name) / width

    # Junction parts per area and length, so other finger counts can be scaled
    table["cjd_area"] = raw["cjdbot"] / (width * Z1)
    table["cjd_sti"] = raw["cjdsti"] / (width + 2 * Z1)
    table["cjd_gate"] = raw["cjdgat"] / width
    return table


def run_one(corner, setting, device):
    folder = OUTPUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit",
                folder / ".spiceinit")
    deck = write_deck(folder, corner, setting, device)
    result = folder / f"{device}.txt"
    result.unlink(missing_ok=True)

    # Run ngspice on one thread beside the kit's .spiceinit
    start = time.monotonic()
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    log = folder / f"{device}.log"
    with log.open("w") as handle:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                 stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if process.returncode != 0:
        raise SweepError(f"ngspice exited with {process.returncode} on {deck} (see {log})")
    failure = re.search(r"^.*(error|cannot|could not|not found).*$", text, re.IGNORECASE | re.MULTILINE)
    if failure:
        raise SweepError(f"{log}: {failure.group(0).strip()}")

    # Convert the sweep to a table and drop the text output
    table = derive(read_sweep(result, device))
    target = folder / f"{device}.npz"
    np.savez_compressed(target,
                        finger=np.array(WIDTHS) * 1e-6,
                        length=np.array(LENGTHS) * 1e-6,
                        vsb=np.array(DEVICES[device]["vsb"]),
                        vds=np.array(VDS),
                        vgs=vgs_points(),
                        temp=setting["temp"],
                        lib=setting["lib"],
                        cell=DEVICES[device]["cell"],
                        corner=corner,
                        **{name: array.astype(np.float32) for name, array in table.items()})
    result.unlink()
    return target, time.monotonic() - start


def main(argv):
    parser = argparse.ArgumentParser(description="Sweep sg13_lv devices into gm/ID tables.")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES),
                        help="device (default: both)")
    arguments = parser.parse_args(argv)

    if "PDK_ROOT" not in os.environ:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    if shutil.which("ngspice") is None:
        print("error: ngspice is not on PATH", file=sys.stderr)
        return 1
    try:
        corners = read_corners()
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    chosen = arguments.corner or list(corners)
    unknown = [name for name in chosen if name not in corners]
    if unknown:
        print(f"error: unknown corner {', '.join(unknown)} (known: {', '.join(corners)})", file=sys.stderr)
        return 1
    devices = arguments.device or list(DEVICES)
    jobs = [(corner, device) for corner in chosen for device in devices]

    # Sweep every corner and device, two ngspice runs at a time
    stamp = OUTPUT / ".done"
    stamp.unlink(missing_ok=True)
    start = time.monotonic()
    failures = 0
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = {job: pool.submit(run_one, job[0], corners[job[0]], job[1]) for job in jobs}
        for (corner, device), future in futures.items():
            try:
                target, seconds = future.result()
                print(f"{corner:8s} {device}: {target.relative_to(ROOT)} ({seconds:.1f} s)", flush=True)
            except (SweepError, OSError, FloatingPointError) as error:
                failures += 1
                print(f"{corner:8s} {device}: FAILED: {error}", flush=True)

    elapsed = time.monotonic() - start
    if failures:
        print(f"{failures} of {len(jobs)} sweeps failed", file=sys.stderr)
        return 1
    print(f"{len(jobs)} tables in {elapsed:.1f} s")
    if set(chosen) == set(corners) and set(devices) == set(DEVICES):
        stamp.write_text(f"{len(jobs)} tables in {elapsed:.1f} s\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
