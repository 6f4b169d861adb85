"""Adaptation bench: the equalizer's model at one corner, from reset."""

import sys
from pathlib import Path

from measure import MeasureError
from model import ModelError, budget
from model.adaptive import Equalizer
from model.bench import print_figures
from model.blocks import build_model, environment
from model.channel import UI
from model.delay import FORMS


def figures(model):
    """Adapt with each delay form at both edges of its tolerance and keep the worst eye."""
    runs = {}
    for form in FORMS:
        for sign in (1, -1):
            runs[(form, sign)] = Equalizer(model, budget.edge_settings(form, sign)).adapt()
            result = runs[(form, sign)]
            print(f"adapt: {form} delay at {sign * budget.DELAY_TOLERANCE:+.2f} UI, eye {result.eye_mv:.1f} mV, "
                  f"codes {result.final_codes}, converged after {result.convergence_bits} bits", flush=True)
    (form, sign), worst = min(runs.items(), key=lambda item: item[1].eye_mv)

    values = {
        "eye_mv": worst.eye_mv,
        "eye_best_phase_mv": worst.eye_best_mv,
        "eye_frozen_codes_mv": worst.eye_frozen_mv,
        "worst_delay_error_ui": sign * budget.DELAY_TOLERANCE,
        "worst_delay_sampled": float(form == "sampled"),
        "code_pre": worst.final_codes[0],
        "code_post": worst.final_codes[1],
        "code_dlev": worst.final_codes[2],
        "dither_pre_lsb": worst.dither[0],
        "dither_post_lsb": worst.dither[1],
        "dither_dlev_lsb": worst.dither[2],
        "convergence_us": 1e6 * worst.convergence_bits * UI,
        "decision_errors": worst.decision_errors,
    }
    for (form, sign), result in runs.items():
        values[f"eye_{form}_{'late' if sign > 0 else 'early'}_mv"] = result.eye_mv
    return values


def main():
    try:
        corner, folder, header, netlist = environment()
        model, _ = build_model(folder, corner, header, netlist, load=budget.NODE_LOAD)
        model.save(Path(folder) / "model_node.json")
        values = {"node_load_ff": 1e15 * budget.NODE_LOAD, "pp_pole_mhz": model.f_pp / 1e6,
                  "out_pole_mhz": model.f_out / 1e6}
        values.update(figures(model))
    except (ModelError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    return print_figures(values)


if __name__ == "__main__":
    sys.exit(main())
