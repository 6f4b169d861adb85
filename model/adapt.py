"""Adaptation bench: the equalizer's model at one corner, from reset."""

import json
import sys
from pathlib import Path

from measure import MeasureError
from model import ModelError, budget
from model.adaptive import Equalizer
from model.bench import print_figures
from model.blocks import build_model, dac_full_scale, environment
from model.channel import UI


def save_full_weight(path, full_weight):
    path.write_text(json.dumps({"full_weight": full_weight}) + "\n")


def load_full_weight(path):
    """The weight DAC's full scale that the adapt bench saved beside its tap model."""
    try:
        value = json.loads(Path(path).read_text())["full_weight"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: no DAC full scale ({error})") from None
    if not (isinstance(value, float) and 0 < value < 1):
        raise ModelError(f"{path}: a DAC full scale of {value} V is not a weight")
    return value


def figures(model, full_weight):
    """Adapt with held sections at the edge of their budget, and with all-pass sections for comparison."""
    held = Equalizer(model, budget.edge_settings("held", full_weight=full_weight)).adapt()
    print(f"adapt: held sections at gain {budget.HOLD_GAIN:.2f} and {1e12 * budget.HOLD_SETTLE:.0f} ps to 1%, "
          f"eye {held.eye_mv:.1f} mV, codes {held.final_codes}, converged after {held.convergence_bits} bits", flush=True)
    values = {
        "eye_mv": held.eye_mv,
        "eye_best_phase_mv": held.eye_best_mv,
        "eye_frozen_codes_mv": held.eye_frozen_mv,
        "code_pre": held.final_codes[0],
        "code_post": held.final_codes[1],
        "code_dlev": held.final_codes[2],
        "dither_pre_lsb": held.dither[0],
        "dither_post_lsb": held.dither[1],
        "dither_dlev_lsb": held.dither[2],
        "convergence_us": 1e6 * held.convergence_bits * UI,
        "decision_errors": held.decision_errors,
    }

    # Run the all-pass form at both edges of its tolerance
    for sign in (1, -1):
        result = Equalizer(model, budget.edge_settings("allpass", sign, full_weight=full_weight)).adapt()
        print(f"adapt: all-pass sections at {sign * budget.DELAY_TOLERANCE:+.2f} UI, eye {result.eye_mv:.1f} mV, "
              f"codes {result.final_codes}", flush=True)
        values[f"eye_allpass_{'late' if sign > 0 else 'early'}_mv"] = result.eye_mv
    return values


def main():
    try:
        corner, folder, header, netlist = environment()
        model, _ = build_model(folder, corner, header, netlist, load=budget.NODE_LOAD)
        full_weight = dac_full_scale(folder, header, netlist)
        model.save(Path(folder) / "model_node.json")
        save_full_weight(Path(folder) / "dac_full_scale.json", full_weight)
        values = {"node_load_ff": 1e15 * budget.NODE_LOAD, "pp_pole_mhz": model.f_pp / 1e6,
                  "out_pole_mhz": model.f_out / 1e6, "dac_full_scale_mv": 1e3 * full_weight}
        values.update(figures(model, full_weight))
    except (ModelError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    return print_figures(values)


if __name__ == "__main__":
    sys.exit(main())
