#!/usr/bin/env python3
"""Whole-equalizer bench: the transistor circuit with the LMS logic live in d_cosim."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

# Keep the model run to one thread, as every simulation of the project
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import gen_fibre  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import equalizer as measure  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402
from model import ModelError, budget  # noqa: E402
from model.adaptive import PERIOD, Equalizer  # noqa: E402
from model.bench import print_figures  # noqa: E402
from model.blocks import FAILURE, build_model, dac_full_scale, environment  # noqa: E402
from model.channel import UI  # noqa: E402

DECK = ROOT / "benches" / "equalizer.sp"
LOGIC = ("rtl/lms_logic.sv", "tb/lms_cosim.sv")

# Hold sections' input common mode, as in the hold section's bench: the master's PMOS switches
# keep 0.28 V of overdrive at the swing's low end at tt
DATA_COMMON_MODE = 0.82

# Clock source: first rising edge from 1 ns, its midpoint 25 ps later
CLOCK_START = 1e-9
CLOCK_MIDPOINT = CLOCK_START + 25e-12

# From the clock source's edge to the first hold section's sampling instant, from the clock
# buffer's delay at tt (75 ps in the clock buffer's bench); the data's phase against the clock is
# set with it once and kept at every corner
SAMPLING_DELAY = 75e-12

# Bits of reset, of settling with the logic running, then one judged PRBS7 period
RESET_BITS = 20
SETTLE_BITS = 30
JUDGED_BITS = PERIOD

# Time step, chosen by halving it at tt (what the halving changed is in benches/equalizer.sp)
TIME_STEP = 20e-12


def progress(message):
    print(f"equalizer: {message}", file=sys.stderr, flush=True)


def start_codes(folder, corner, header, netlist):
    """Pre, post and dLev codes that the model adapts to at this corner from reset."""
    model, _ = build_model(folder, corner, header, netlist, load=budget.NODE_LOAD)
    full_weight = dac_full_scale(folder, header, netlist)
    adapted = Equalizer(model, budget.edge_settings("held", full_weight=full_weight)).adapt()
    progress(f"model at {corner}: DAC full scale {1e3 * full_weight:.1f} mV, eye {adapted.eye_mv:.1f} mV, "
             f"codes {adapted.final_codes}")
    return adapted.final_codes, adapted.eye_mv


def data_timing(samples_per_ui=gen_fibre.SAMPLES_PER_UI):
    """Start of the first bit and the clock edge at which the first hold section samples it.

    The received data's best sampling phase comes from its correlation with the sent bits, and a
    scan of its vertical eye against phase is printed. The first bit then starts so that its best
    instant falls on the first hold section's sampling instant of a clock edge at least 0.5 ns in.
    """
    waveform, bits = gen_fibre.received_period(samples_per_ui)
    symbols = np.zeros(waveform.size)
    symbols[::samples_per_ui] = 2 * bits - 1
    correlation = np.fft.irfft(np.conj(np.fft.rfft(symbols)) * np.fft.rfft(waveform), waveform.size)
    shifts = np.arange(8 * samples_per_ui)
    best = int(shifts[np.argmax(correlation[shifts])])

    # Print the eye of the received data against phase
    for offset in range(-samples_per_ui // 2, samples_per_ui // 2 + 1, samples_per_ui // 8):
        taken = waveform[(np.arange(PERIOD) * samples_per_ui + best + offset) % waveform.size]
        eye = taken[bits == 1].min() - taken[bits == 0].max()
        progress(f"received data at {offset * UI / samples_per_ui * 1e12:+5.0f} ps from its best phase: "
                 f"eye {1e3 * eye:6.1f} mV")

    # Place the first bit's best instant on a hold sample
    delay = best * UI / samples_per_ui
    first_edge = int(np.ceil((0.5e-9 + delay - CLOCK_MIDPOINT - SAMPLING_DELAY) / UI))
    start = CLOCK_MIDPOINT + SAMPLING_DELAY + first_edge * UI - delay
    return start, first_edge


def compile_logic(folder, codes):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise MeasureError("iverilog is not on the PATH")
    pre, post, level = codes
    command = [iverilog, "-g2012", "-s", "lms_cosim", "-o", str(Path(folder) / "lms_cosim.vvp"),
               f"-Plms_cosim.PRE_START={pre}", f"-Plms_cosim.POST_START={post}", f"-Plms_cosim.LEVEL_START={level}"]
    command += [str(ROOT / source) for source in LOGIC]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog exited with {done.returncode}:\n{done.stdout}{done.stderr}")


def write_deck(folder, header, netlist, data_start, edges, step):
    """The deck with the corner's header, the cells, the data and the bench's timing ahead of its body."""
    bits = RESET_BITS + SETTLE_BITS + JUDGED_BITS
    (Path(folder) / "fibre_pwl.inc").write_text(gen_fibre.pwl_text(data_start, bits + 8))
    edge = lambda index: CLOCK_MIDPOINT + index * UI
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    settings = [
        f".include {header}", f".include {netlist}", ".include fibre_pwl.inc",
        f".param data_cm={DATA_COMMON_MODE} clock_start={CLOCK_START:.6g}",
        f".param reset_release={edge(RESET_BITS) + UI / 2:.6g}",
        f".param step={step:.6g} stop={edge(edges) + UI / 2:.6g}",
    ]
    deck = Path(folder) / "equalizer.sp"
    deck.write_text("\n".join(lines[:1] + settings + lines[1:]) + "\n")
    return deck


def simulate(deck):
    """Run ngspice on the deck; its CPU time, the children's, in seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (deck.parent / "equalizer.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} (see equalizer.log)")
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise MeasureError(f"{deck.name}: {bad[0].strip()} (see equalizer.log)")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    try:
        corner, folder, header, netlist = environment()
        codes, model_eye = start_codes(folder, corner, header, netlist)
        data_start, first_edge = data_timing()
        supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not np.isfinite(supply):
            raise MeasureError("SIGNOFF_VDD is not set")

        # Judge one PRBS7 period after the reset and settling bits
        first_judged = RESET_BITS + SETTLE_BITS
        edges = first_judged + JUDGED_BITS + 2
        pattern = gen_fibre.received_period()[1]
        bits = pattern[(np.arange(edges + 1) - first_edge) % PERIOD]

        compile_logic(folder, codes)
        deck = write_deck(folder, header, netlist, data_start, edges, TIME_STEP)
        progress(f"running {deck.name}: start codes {codes}, data from {1e9 * data_start:.3f} ns, "
                 f"first bit sampled at edge {first_edge}, {1e12 * TIME_STEP:.0f} ps steps")
        cpu = simulate(deck)
        values = measure.figures(read_raw(Path(folder) / "equalizer.raw"), bits, first_judged, JUDGED_BITS, supply)
    except (ModelError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    values.update({"model_eye_mv": model_eye, "start_pre": codes[0], "start_post": codes[1], "start_dlev": codes[2],
                   "cpu_s": cpu, "time_step_ps": 1e12 * TIME_STEP})
    return print_figures(values)


if __name__ == "__main__":
    sys.exit(main())
