# Tests of the project's own rule script

import re
import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases.rules import draw

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"


def run_rules(*paths):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def figures(text):
    """Figure and verdict of each rule line, the figure None where the line gives none."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(LU\.b|T?M\d\.\w+)\s+(.*?)\s+(PASS|FAIL)$", line)
        if match:
            number = re.search(r"(\d+\.\d+) um \(", match.group(2))
            found[match.group(1)] = (float(number.group(1)) if number else None, match.group(3))
    return found


# Latch-up
def test_nmos_beside_tie_passes(tmp_path):
    done = run_rules(draw.nmos_beside_tie(tmp_path))
    assert done.returncode == 0
    worst, verdict = figures(done.stdout)["LU.b"]
    assert verdict == "PASS"
    assert worst == pytest.approx(3.0, abs=0.1)


def test_row_tied_at_one_end_fails(tmp_path):
    done = run_rules(draw.row_tied_at_one_end(tmp_path))
    assert done.returncode == 1
    worst, verdict = figures(done.stdout)["LU.b"]
    assert verdict == "FAIL"
    assert worst == pytest.approx(60.5, abs=0.1)


def test_n_plus_in_well_is_not_counted(tmp_path):
    done = run_rules(draw.well_far_from_ties(tmp_path))
    assert done.returncode == 0
    worst, verdict = figures(done.stdout)["LU.b"]
    assert verdict == "PASS"
    assert worst == pytest.approx(3.0, abs=0.1)


def test_nmos_without_tie_fails(tmp_path):
    done = run_rules(draw.nmos_without_tie(tmp_path))
    assert done.returncode == 2
    assert "no substrate tie" in done.stdout


# Unusable input
def test_no_activ_fails(tmp_path):
    done = run_rules(draw.metal_only(tmp_path))
    assert done.returncode == 2
    assert "no Activ" in done.stdout


def test_unreadable_file_fails(tmp_path):
    done = run_rules(draw.unreadable(tmp_path))
    assert done.returncode == 2
    assert "cannot read" in done.stdout


def test_missing_file_fails(tmp_path):
    done = run_rules(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "ERROR" in done.stdout


def test_two_top_cells_without_the_file_name_fail(tmp_path):
    done = run_rules(draw.two_top_cells(tmp_path))
    assert done.returncode == 2
    assert "top cells" in done.stdout


def test_one_bad_file_fails_the_run(tmp_path):
    done = run_rules(draw.nmos_beside_tie(tmp_path), draw.unreadable(tmp_path))
    assert done.returncode == 2
    assert "nmos_beside_tie.gds: PASS" in done.stdout


# Wide-line spacing
@pytest.mark.parametrize("space, code, verdict", [(0.25, 0, "PASS"), (0.2, 1, "FAIL")])
def test_metal1_wide_line(tmp_path, space, code, verdict):
    done = run_rules(draw.wide_line(tmp_path, "metal1", "Metal1", 1.0, 5.0, space, 5.0))
    assert done.returncode == code
    smallest, found = figures(done.stdout)["M1.e"]
    assert found == verdict
    assert smallest == pytest.approx(space, abs=0.005)
    assert "Metal5: no shapes" in done.stdout


def test_two_wide_lines_fail(tmp_path):
    done = run_rules(draw.wide_line(tmp_path, "two_wide", "Metal1", 1.0, 5.0, 0.2, 5.0, neighbour_width=1.0))
    assert done.returncode == 1
    assert figures(done.stdout)["M1.e"] == (pytest.approx(0.2, abs=0.005), "FAIL")


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, run, code, verdict", [(0.22, 2.0, 1, "FAIL"), (0.25, 2.0, 0, "PASS")])
def test_upper_metal_wide_line(tmp_path, layer, space, run, code, verdict):
    done = run_rules(draw.wide_line(tmp_path, "upper", layer, 0.5, 5.0, space, run))
    assert done.returncode == code
    smallest, found = figures(done.stdout)[f"M{layer[-1]}.e"]
    assert found == verdict
    assert smallest == pytest.approx(space, abs=0.005)


def test_short_run_beside_wide_line_passes(tmp_path):
    done = run_rules(draw.wide_line(tmp_path, "short_run", "Metal2", 0.5, 5.0, 0.22, 0.8))
    assert done.returncode == 0
    assert figures(done.stdout)["M2.e"] == (None, "PASS")


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
def test_ten_micron_line_fails(tmp_path, layer):
    done = run_rules(draw.wide_line(tmp_path, "ten_micron", layer, 12.0, 12.0, 0.5, 12.0))
    assert done.returncode == 1
    rules = figures(done.stdout)
    assert rules[f"M{layer[-1]}.e"] == (pytest.approx(0.5, abs=0.005), "PASS")
    assert rules[f"M{layer[-1]}.f"] == (pytest.approx(0.5, abs=0.005), "FAIL")


@pytest.mark.parametrize("space, code, verdict", [(4.0, 1, "FAIL"), (5.5, 0, "PASS")])
def test_topmetal2_wide_line(tmp_path, space, code, verdict):
    done = run_rules(draw.wide_line(tmp_path, "topmetal2", "TopMetal2", 6.0, 60.0, space, 60.0, neighbour_width=2.0))
    assert done.returncode == code
    assert figures(done.stdout)["TM2.bR"] == (pytest.approx(space, abs=0.005), verdict)


@pytest.mark.parametrize("space, code, verdict", [(0.2, 1, "FAIL"), (0.3, 0, "PASS")])
def test_notch_beside_wide_line(tmp_path, space, code, verdict):
    done = run_rules(draw.notch(tmp_path, space))
    assert done.returncode == code
    assert figures(done.stdout)["M1.e"] == (pytest.approx(space, abs=0.005), verdict)
