"""Bench figures from a raw file."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.ac import ac_figures, feedthrough_figures
from measure.dac import gain_figures, settling, settling_figures, transfer_figures
from measure.eye import eye_figures
from measure.inl import inl_figures
from measure.loop import bias_loop_figures
from measure.rawfile import read_raw
from measure.settle import node_startup_figures, startup_figures
from measure.thd import thd_figures


def real_vector(raw, name):
    vector = raw.vector(name)
    if np.iscomplexobj(vector):
        if np.any(np.abs(vector.imag) > 1e-12 * np.maximum(np.abs(vector.real), 1e-30)):
            raise MeasureError(f"vector {name} must be real, and it has an imaginary part")
        vector = vector.real
    return vector


def ac(raw):
    return ac_figures(raw.vector("frequency"), raw.vector("vod_pos"), raw.vector("vod_neg"))


def feedthrough(raw):
    return feedthrough_figures(raw.vector("frequency"), raw.vector("vod_zero"), raw.vector("vod_pos"), raw.vector("vod_neg"))


def thd(raw):
    return thd_figures(real_vector(raw, "time"), real_vector(raw, "vod"))


def inl(raw):
    return inl_figures(real_vector(raw, "weight"), real_vector(raw, "gain"))


def prbs(raw):
    return eye_figures(real_vector(raw, "time"), real_vector(raw, "vod_pos"), real_vector(raw, "vod_neg"))


def bias_loop(raw):
    return bias_loop_figures(raw.vector("frequency"), raw.vector("tian_vdrv"), raw.vector("tian_vload"), raw.vector("tian_iprobe"))


def sum_loop(raw):
    return bias_loop_figures(raw.vector("frequency"), raw.vector("tian_vdrv"), raw.vector("tian_vload"), raw.vector("tian_iprobe"))


def startup(raw):
    nodes = {name: real_vector(raw, name) for name in raw.names if name != "time"}
    return startup_figures(real_vector(raw, "time"), nodes)


def equalizer_startup(raw):
    return node_startup_figures(real_vector(raw, "time"), real_vector(raw, "mode"))


def dac_static(raw):
    return transfer_figures(real_vector(raw, "code"), real_vector(raw, "output"), real_vector(raw, "mode"))


def dac(raw):
    code = real_vector(raw, "code")
    figures = transfer_figures(code, real_vector(raw, "output"), real_vector(raw, "mode"))
    figures.update(gain_figures(code, real_vector(raw, "gain")))
    return figures


def dac_step(raw):
    static = read_raw(raw.path.parent / "dac_static.raw")
    bits = [real_vector(raw, f"s{bit}") for bit in range(6)]
    steps = settling(real_vector(raw, "time"), real_vector(raw, "output"), bits, real_vector(static, "code"),
                     real_vector(static, "output"))
    for before, after, seconds in steps:
        print(f"measure.post: step {before:+d} to {after:+d} settles in {1e9 * seconds:.2f} ns", file=sys.stderr)
    return settling_figures(steps)


BENCHES = {function.__name__: function for function in (ac, feedthrough, thd, inl, prbs, bias_loop, sum_loop, startup, equalizer_startup, dac_static, dac, dac_step)}


def raw_path(bench, given):
    if given:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no --raw file was given")
    return Path(folder) / f"{bench}.raw"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post", description="Print the figures of one bench, read from its ngspice raw file.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--raw", help="raw file to read (default: $SIGNOFF_DIR/BENCH.raw)")
    args = parser.parse_args(argv)

    try:
        path = raw_path(args.bench, args.raw)
        print(f"measure.post: reading {path}", file=sys.stderr)
        raw = read_raw(path)
        print(f"measure.post: {len(raw.names)} vectors of {len(raw.vector(raw.names[0]))} points", file=sys.stderr)
        figures = BENCHES[args.bench](raw)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"the figure {name} is not finite")
    except MeasureError as error:
        print(f"error: measure.post {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
