"""Model bench: parameters from block runs, then the model against the whole tap."""

import math
import sys
from pathlib import Path

from measure import MeasureError
from measure.ac import bandwidth, gain_at
from model import ModelError, equalizer
from model.blocks import build_model, environment, transistor_response
from model.tap import FULL_WEIGHT_V


def error_pct(model, transistor):
    return 100 * abs(model - transistor) / abs(transistor)


def agreement(model, frequency, positive, negative):
    """Model against transistors at +300 and -300 mV of weight, the larger error of the two."""
    figures, bw_errors, gain_errors = {}, [], []
    for sign, name, response in ((+1, "pos", positive), (-1, "neg", negative)):
        weight = sign * FULL_WEIGHT_V
        bw_transistor = bandwidth(frequency, response)
        gain_transistor = gain_at(frequency, response)
        bw_model = model.bandwidth(weight)
        gain_model = model.gain(weight)
        figures[f"bw_model_{name}_mhz"] = bw_model / 1e6
        figures[f"bw_transistor_{name}_mhz"] = bw_transistor / 1e6
        figures[f"gain_model_{name}_vv"] = gain_model
        figures[f"gain_transistor_{name}_vv"] = gain_transistor
        bw_errors.append(error_pct(bw_model, bw_transistor))
        gain_errors.append(error_pct(gain_model, gain_transistor))

    # Headline figures: the smaller of the two weight signs, as in the ac row
    figures["bw_model_mhz"] = min(figures["bw_model_pos_mhz"], figures["bw_model_neg_mhz"])
    figures["bw_transistor_mhz"] = min(figures["bw_transistor_pos_mhz"], figures["bw_transistor_neg_mhz"])
    figures["gain_model_vv"] = min(abs(figures["gain_model_pos_vv"]), abs(figures["gain_model_neg_vv"]))
    figures["gain_transistor_vv"] = min(abs(figures["gain_transistor_pos_vv"]), abs(figures["gain_transistor_neg_vv"]))
    figures["bw_error_pct"] = max(bw_errors)
    figures["gain_error_pct"] = max(gain_errors)
    return figures


def parameter_figures(model, extra):
    return {
        "model_a_in": model.a_in,
        "model_hp_corner_khz": model.f_hp / 1e3,
        "model_gain_c1": model.c1,
        "model_gain_c2": model.c2,
        "model_gain_c3": model.c3,
        "model_k3_per_v2": model.k3,
        "model_pp_pole_mhz": model.f_pp / 1e6,
        "model_out_pole_mhz": model.f_out / 1e6,
        "model_feedthrough_db": 20 * math.log10(max(abs(model.feedthrough), 1e-15)),
        "model_offset_mv": 1e3 * model.offset,
        "model_noise_nv_rthz": 1e9 * model.noise_density,
        "model_noise_uvrms": 1e6 * model.noise_rms(),
        "noise_transistor_uvrms": 1e6 * extra["noise_transistor_v"],
    }


def equalizer_figures(model):
    """PRBS7 through the fibre and the three-tap equalizer built from this corner's model."""
    result = equalizer.figures(model)
    figures = {
        "eye_model_before_mv": result["eye_before_mv"],
        "eye_model_after_mv": result["eye_after_mv"],
        "width_model_before_ps": result["width_before_ps"],
        "width_model_after_ps": result["width_after_ps"],
    }
    for name in equalizer.TAP_NAMES:
        figures[f"weight_model_{name}_mv"] = result[f"weight_{name}_mv"]
    return figures


def print_figures(figures):
    """Print each figure as name = value, or fail on the first that is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: the figure {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    try:
        corner, folder, header, netlist = environment()
        model, extra = build_model(folder, corner, header, netlist)
        model.save(Path(folder) / "model.json")
        frequency, positive, negative = transistor_response(folder, header, netlist)
        figures = parameter_figures(model, extra)
        figures.update(agreement(model, frequency, positive, negative))
        figures.update(equalizer_figures(model))
    except (ModelError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
