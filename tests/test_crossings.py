"""Crossings report tests."""

import math
from pathlib import Path

import pytest

from crossings.report import (BOUNDS, Bound, Run, RunFailure, document, gain_spread, judge, load_bounds, mark_cell,
                              miss_sentence, parse_figures, read_run)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"


def bound_of(bounds, row):
    return next(bound for bound in bounds if bound.row == row)


# Figures from the logs
def test_mirror_log_figures():
    figures = read_run(CASES / "mirror")
    assert len(figures) == 22
    assert figures["vpp_v"] == [0.564625]
    assert figures["vod_mv"] == [-5.93747e-10]
    assert figures["vpp_peak_v"] == [0.5449877]
    assert figures["bw_mhz"] == [1088.77]
    assert figures["pp_phase_deg"] == [-18.9534]


def test_meas_line_keeps_its_value_not_its_position():
    figures = read_run(CASES / "mirror")
    assert figures["rt_max"] == [53.59229]
    assert figures["pp_max"] == [46.22661]


def test_name_printed_twice_keeps_both_values():
    assert read_run(CASES / "mirror")["rt_ohm"] == [478.2056, 478.206]


def test_simulator_chatter_is_not_a_figure():
    figures = read_run(CASES / "mirror")
    assert not {"TEMP", "Doing", "measure"} & set(figures)


def test_run_and_post_logs_together():
    figures = read_run(CASES / "ac", post=True, required=("gain_vv", "bw_mhz"))
    assert figures["gain_vv"] == [1.15728]
    assert figures["bw_mhz"] == [930.409]
    assert figures["gain_neg_vv"] == [-1.15728]
    assert len(figures) == 6


def test_garbled_log_fails():
    with pytest.raises(RunFailure, match=r"line 46 of run.log is garbled: 'bw_mhz = 1088.77MHz'"):
        read_run(CASES / "garbled")


@pytest.mark.parametrize("line", ["gain_vv = 0.68x", "gain_vv = nan", "gain_vv = inf", "gain_vv = 1e999",
                                  "gain_vv =", "gain_vv = 0.68 0.69", "gain_vv = none"])
def test_garbled_line_fails(line):
    with pytest.raises(RunFailure, match="garbled"):
        parse_figures(f"Note: start\n{line}\nbw_mhz = 930\n", "run.log")


def test_log_without_figures_fails():
    with pytest.raises(RunFailure, match="no line 'name = number' was printed"):
        read_run(CASES / "silent")


def test_missing_judged_figure_fails():
    with pytest.raises(RunFailure, match="the judged figure eye_mv was not printed"):
        read_run(CASES / "ac", post=True, required=("gain_vv", "eye_mv"))


def test_missing_post_log_fails():
    with pytest.raises(RunFailure, match="post.log is missing"):
        read_run(CASES / "mirror", post=True)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(RunFailure, match="run.log is missing"):
        read_run(tmp_path)


# Limits
def test_bounds_from_limits_file():
    bounds = load_bounds(CASES / "limits.toml", BOUNDS[:1] + (Bound("prbs.eye_mv", row="function_tt"),
                                                             Bound("bias_loop.vcm_v", row="data_common_mode")))
    assert (bound_of(bounds, "gain").minimum, bound_of(bounds, "gain").maximum) == (0.7, None)
    assert bound_of(bounds, "gain").conditions is None
    assert bound_of(bounds, "function_tt").conditions == ("tt",)
    assert (bound_of(bounds, "data_common_mode").minimum, bound_of(bounds, "data_common_mode").maximum) == (0.7, 0.8)


def test_missing_row_fails():
    with pytest.raises(ValueError, match="no row bandwidth"):
        load_bounds(CASES / "limits.toml", (Bound("ac.bw_mhz", row="bandwidth"),))


def test_row_of_another_figure_fails():
    with pytest.raises(ValueError, match="judges ac.gain_vv, not ac.bw_mhz"):
        load_bounds(CASES / "limits.toml", (Bound("ac.bw_mhz", row="gain"),))


def test_every_bound_reads_from_the_specification():
    bounds = load_bounds(ROOT / "signoff" / "tap.limits.toml")
    assert len(bounds) == len(BOUNDS)
    assert bound_of(bounds, "gain").minimum == 0.7
    assert bound_of(bounds, "startup").maximum == 5
    assert all(bound.minimum is not None or bound.maximum is not None for bound in bounds)


# Judging
@pytest.mark.parametrize("bench, figure, value, passed", [
    ("ac", "gain_vv", 0.69, False),
    ("ac", "gain_vv", 0.70, True),
    ("ac", "gain_vv", 0.71, True),
    ("thd", "thd_pct", 2.1, False),
    ("thd", "thd_pct", 2.0, True),
    ("thd", "thd_pct", 0.5, True),
    ("bias_loop", "vcm_v", 0.56, False),
    ("bias_loop", "vcm_v", 0.81, False),
    ("bias_loop", "vcm_v", 0.75, True),
])
def test_pass_and_miss(bench, figure, value, passed):
    bounds = load_bounds(CASES / "limits.toml", tuple(bound for bound in BOUNDS if not bound.aim
                                                      and bound.row in ("gain", "thd", "data_common_mode")))
    marks = judge(bench, "ss_hot", {figure: [value]}, bounds)
    assert [(mark.figure, mark.value, mark.passed) for mark in marks] == [(f"{bench}.{figure}", value, passed)]
    assert ("**MISS**" in mark_cell([value], marks)) is not passed
    assert ("pass" in mark_cell([value], marks)) is passed


def test_miss_is_written_with_its_bound():
    bounds = load_bounds(CASES / "limits.toml", (Bound("bias_loop.vcm_v", row="data_common_mode"),))
    low, high = judge("bias_loop", "tt", {"vcm_v": [0.56, 0.85]}, bounds)
    assert miss_sentence(low) == "``bias_loop.vcm_v`` is 0.56 at tt, below its minimum of 0.7 (row data_common_mode)."
    assert miss_sentence(high) == "``bias_loop.vcm_v`` is 0.85 at tt, above its maximum of 0.8 (row data_common_mode)."


def test_typical_row_only_at_tt():
    bounds = load_bounds(CASES / "limits.toml", (Bound("prbs.eye_mv", row="function"),
                                                 Bound("prbs.eye_mv", row="function_tt")))
    at_tt = judge("prbs", "tt", {"eye_mv": [120.0]}, bounds)
    at_hot = judge("prbs", "tt_hv_hot", {"eye_mv": [120.0]}, bounds)
    assert [(mark.bound.row, mark.passed) for mark in at_tt] == [("function", True), ("function_tt", False)]
    assert [(mark.bound.row, mark.passed) for mark in at_hot] == [("function", True)]


def test_aim_is_marked_as_an_aim():
    aim = Bound("ac.gain_vv", minimum=0.75, conditions=("ff_hot",), aim=True)
    (mark,) = judge("ac", "ff_hot", {"gain_vv": [0.72]}, (aim,))
    assert not mark.passed
    assert mark_cell([0.72], [mark]) == "0.72 **aim missed** (min 0.75)"
    assert judge("ac", "ff_hot_bcs", {"gain_vv": [0.72]}, (aim,)) == []


def test_miss_outweighs_a_pass_in_the_same_cell():
    bounds = load_bounds(CASES / "limits.toml", (Bound("prbs.eye_mv", row="function"),
                                                 Bound("prbs.eye_mv", row="function_tt")))
    marks = judge("prbs", "tt", {"eye_mv": [120.0]}, bounds)
    assert mark_cell([120.0], marks) == "120 **MISS** (min 150)"
    assert mark_cell([160.0], judge("prbs", "tt", {"eye_mv": [160.0]}, bounds)) == "160 pass"


# Gain spread
@pytest.mark.parametrize("gains", [
    {"tt": 0.83, "ff_hot": 0.70, "ss_cold": 0.95},
    {"ss_cold": 0.95, "ff_hot": 0.70, "tt": 0.83},
])
def test_worst_gain_and_spread(gains):
    spread = gain_spread(gains)
    assert (spread.worst_condition, spread.worst) == ("ff_hot", 0.70)
    assert (spread.best_condition, spread.best) == ("ss_cold", 0.95)
    assert math.isclose(spread.ratio, 0.95 / 0.70)


@pytest.mark.parametrize("gains", [{"a": 0.9, "b": 0.8}, {"b": 0.8, "a": 0.9}])
def test_spread_of_two(gains):
    spread = gain_spread(gains)
    assert (spread.worst_condition, spread.best_condition) == ("b", "a")
    assert math.isclose(spread.ratio, 1.125)


@pytest.mark.parametrize("gains", [{}, {"tt": 0.8, "ff_hot": 0.0}, {"tt": 0.8, "ff_hot": -0.7}])
def test_spread_without_positive_gains_fails(gains):
    with pytest.raises(ValueError):
        gain_spread(gains)


# Document
def test_failed_run_is_written_with_its_reason():
    benches = [{"name": "ac"}]
    conditions = [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
                  {"name": "ff_hot", "process": "ff", "vdd": 1.32, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs"}]
    runs = {("ac", "tt"): Run("ac", "tt", {"gain_vv": [0.83], "bw_mhz": [950.0]}),
            ("ac", "ff_hot"): Run("ac", "ff_hot", {}, "line 3 of post.log is garbled: 'gain_vv = x'")}
    bounds = (Bound("ac.gain_vv", minimum=0.7), Bound("ac.bw_mhz", minimum=600))
    page = document(runs, benches, conditions, benches, conditions, bounds, "abc1234", corners=("tt", "ff_hot"))
    words = " ".join(page.split())
    assert page.startswith("Tap at the crossings")
    assert "generated by ``crossings/report.py`` on commit abc1234. Every figure is printed by ``signoff sim``" in words
    assert "on the C-only extraction of each of the four leaf cells" in words
    assert "Of 2 runs, 1 failed." in words
    assert "* ``ac`` at ff_hot: line 3 of post.log is garbled: 'gain_vv = x'" in words
    assert "- failed (line 3 of post.log is garbled: 'gain_vv = x')" in words
    assert "The spread covers only 1 of the 2 conditions" in words
    assert "at the 2 corners of the specification and at 0 crossings" in words

