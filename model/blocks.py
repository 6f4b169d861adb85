"""Block runs that give the model its parameters."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.rawfile import read_raw
from model import ModelError, params
from model.tap import FULL_WEIGHT_V, TapModel

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TOP = [ROOT / "cells" / "tap.spice", ROOT / "benches" / "tap_dut.inc"]

# Output load of the core deck beside the mirror's own drains: the tap's bench load
TAP_LOAD = 200e-15

# Decks and what each needs beside the leaf cells
RUNS = {
    "input": [],
    "core": [],
    "noise": TOP,
    "tap_ac": TOP,
    "dac_full": [],
}
FAILURE = re.compile(r"^\s*(error|fatal)|simulation interrupted|no such vector|cannot|aborted|failed", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def write_deck(name, folder, header, netlist, load=TAP_LOAD):
    """The block deck with the corner's header, the cells, the top level and its load ahead of its body."""
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    includes = [f".include {header}", f".include {netlist}"] + [f".include {path}" for path in RUNS[name]]
    includes.append(f".param cload={load:.6g}")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines[:1] + includes + lines[1:]) + "\n")
    return deck


def run_deck(name, folder, header, netlist, load=TAP_LOAD):
    """Run one block deck in folder and return the figures it printed."""
    deck = write_deck(name, folder, header, netlist, load)
    print(f"model: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{deck.name}: ngspice exited with {result.returncode} (see {name}.log)")
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise ModelError(f"{deck.name}: {bad[0].strip()} (see {name}.log)")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"{deck.name}: the figure line '{line.strip()}' holds no number") from None
    return figures


def vectors(folder, raw, *names):
    try:
        data = read_raw(Path(folder) / raw)
        return [data.vector(name) for name in names]
    except MeasureError as error:
        raise ModelError(str(error)) from None


def core_surface(folder):
    """Output against gate voltage at each weight, from the nested dc sweep of core.sp."""
    sweep, vout = vectors(folder, "core_dc.raw", "v-sweep", "vout")
    sweep, vout = np.real(sweep), np.real(vout)
    starts = np.nonzero(np.isclose(sweep, sweep[0]))[0]
    count = starts.size
    if count < 5 or sweep.size % count or not np.all(np.diff(starts) == sweep.size // count):
        raise ModelError("core_dc.raw does not hold a whole nested sweep of gate voltage and weight")
    gate = sweep[: sweep.size // count]
    weights = np.linspace(-FULL_WEIGHT_V, FULL_WEIGHT_V, count)
    return gate, weights, vout.reshape(count, gate.size)


def build_model(folder, corner, header, netlist, load=TAP_LOAD):
    """Run the block decks and derive every model parameter from their outputs.

    load is the capacitance a side on the mirror's outputs in the core deck, which sets the
    output pole.
    """
    input_figures = run_deck("input", folder, header, netlist)
    core_figures = run_deck("core", folder, header, netlist, load)
    noise_figures = run_deck("noise", folder, header, netlist)
    for figures, name in ((core_figures, "offset_v"), (noise_figures, "noise_transistor_v")):
        if name not in figures:
            raise ModelError(f"the block run did not print {name}")

    # Input network loaded by the core gates
    frequency, gate = vectors(folder, "input.raw", "frequency", "gate")
    f_hp = params.high_pass_corner(frequency, gate)
    a_in = params.input_divider(frequency, gate, f_hp)

    # Core gain against weight and its cubic term at full weight
    gate_v, weights, surface = core_surface(folder)
    slopes = [params.slope_at_zero(gate_v, row) for row in surface]
    c1, c2, c3 = params.gain_against_weight(weights, slopes)
    k3 = params.cubic_term(gate_v, surface[int(np.argmin(np.abs(weights - FULL_WEIGHT_V)))])

    # Mirror poles, with the core's drains on pp and the output load
    frequency, pp, vout = vectors(folder, "core_pos.raw", "frequency", "pp", "vout")
    f_pp = params.pole(frequency, pp)
    f_out = params.pole(frequency, vout / pp)
    _, vout_zero = vectors(folder, "core_zero.raw", "frequency", "vout")
    feedthrough = params.feedthrough(frequency, vout_zero, vout)

    # Output noise of the whole tap
    frequency, spectrum = vectors(folder, "noise.raw", "frequency", "onoise_spectrum")
    density = params.noise_density(frequency, spectrum)

    model = TapModel(corner, a_in=a_in, f_hp=f_hp, c1=c1, c2=c2, c3=c3, k3=k3, f_pp=f_pp, f_out=f_out,
                     feedthrough=feedthrough, offset=core_figures["offset_v"], noise_density=density)
    return model, {"noise_transistor_v": noise_figures["noise_transistor_v"], "gain_slopes": slopes}


def dac_full_scale(folder, header, netlist):
    """The weight DAC's output at +31 and -31, the mean magnitude of the two, in volts."""
    figures = run_deck("dac_full", folder, header, netlist)
    try:
        positive, negative = figures["full_pos_v"], figures["full_neg_v"]
    except KeyError as error:
        raise ModelError(f"the DAC block run did not print {error.args[0]}") from None
    if not (positive > 0 > negative):
        raise ModelError(f"the DAC's full codes give {positive:.4g} V and {negative:.4g} V, not one of each sign")
    return (positive - negative) / 2


def transistor_response(folder, header, netlist):
    """The whole tap's ac response at +300 and -300 mV of weight."""
    run_deck("tap_ac", folder, header, netlist)
    frequency, positive, negative = vectors(folder, "tap_ac.raw", "frequency", "vod_pos", "vod_neg")
    return np.real(frequency), positive, negative


def environment():
    """Corner, folder, header and netlist that signoff sets for a command bench."""
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    return (os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"],
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
