"""Command-line tests of measure.post."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import prbs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "tests" / "cases"
FIGURE_LINE = re.compile(r"([a-z_][a-z0-9_]*) = (-?\d+(?:\.\d+)?(?:e[-+]\d+)?)")


def write_raw(path, plotname, vectors):
    """Write vectors in ngspice's binary raw format, the first one being the scale."""
    arrays = [np.asarray(vector) for vector in vectors.values()]
    is_complex = any(np.iscomplexobj(array) for array in arrays)
    lines = ["Title: measure.post test", f"Plotname: {plotname}", f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(arrays)}", f"No. Points: {arrays[0].size}", "Variables:"]
    for index, name in enumerate(vectors):
        kind = name if name in ("time", "frequency") else "voltage"
        lines.append(f"\t{index}\t{name if index == 0 else f'v({name})'}\t{kind}")
    lines.append("Binary:")
    data = np.column_stack(arrays).astype(complex if is_complex else float)
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())
    return path


def post(*arguments, environment=None):
    done = subprocess.run([sys.executable, "-m", "measure.post", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "OPENBLAS_NUM_THREADS": "1", **(environment or {})})
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return done, figures


def test_ac_bench_prints_every_figure():
    done, figures = post("ac", "--raw", CASES / "divider_ac.raw")
    assert done.returncode == 0, done.stderr
    assert list(figures) == ["gain_vv", "bw_mhz", "gain_pos_vv", "gain_neg_vv", "bw_pos_mhz", "bw_neg_mhz"]
    assert figures["gain_vv"] == pytest.approx(0.4234, rel=1e-3)
    assert figures["bw_mhz"] == pytest.approx(21.29, rel=0.01)
    assert "reading" in done.stderr


def test_raw_file_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "divider_ac.raw", tmp_path / "ac.raw")
    done, figures = post("ac", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert figures == post("ac", "--raw", CASES / "divider_ac.raw")[1]


def test_no_raw_file_named_fails():
    done, figures = post("ac", environment={"SIGNOFF_DIR": ""})
    assert done.returncode != 0 and not figures
    assert "SIGNOFF_DIR" in done.stderr


def test_truncated_raw_file_fails(tmp_path):
    data = (CASES / "divider_ac.raw").read_bytes()
    (tmp_path / "ac.raw").write_bytes(data[:len(data) - 100])
    done, figures = post("ac", "--raw", tmp_path / "ac.raw")
    assert done.returncode != 0 and not figures
    assert done.stderr.splitlines()[-1].startswith("error: measure.post ac:")
    assert "truncated" in done.stderr


def test_missing_vector_fails():
    done, figures = post("feedthrough", "--raw", CASES / "divider_ac.raw")
    assert done.returncode != 0 and not figures
    assert "no vector vod_zero" in done.stderr


def test_missing_3db_point_fails(tmp_path):
    frequency = np.logspace(6, 8, 41)
    response = 0.8 / (1 + 1j * frequency / 700e6)
    path = write_raw(tmp_path / "ac.raw", "AC Analysis", {"frequency": frequency + 0j, "vod_pos": response, "vod_neg": -response})
    done, figures = post("ac", "--raw", path)
    assert done.returncode != 0 and not figures
    assert "does not fall 3 dB" in done.stderr


def test_unknown_bench_fails():
    assert post("noise", "--raw", CASES / "divider_ac.raw")[0].returncode != 0


def test_feedthrough_bench(tmp_path):
    frequency = np.logspace(6, 10, 81)
    pole = 1 / (1 + 1j * frequency / 900e6)
    path = write_raw(tmp_path / "feedthrough.raw", "AC Analysis",
                     {"frequency": frequency + 0j, "vod_zero": 0.03 * pole, "vod_pos": 0.8 * pole, "vod_neg": -0.6 * pole})
    done, figures = post("feedthrough", "--raw", path)
    assert done.returncode == 0, done.stderr
    assert figures == {"feedthrough_db": pytest.approx(20 * np.log10(0.05), abs=0.001),
                       "weight_error_pct": pytest.approx(100 * 0.03 / 0.8, rel=1e-3)}


def test_thd_bench():
    done, figures = post("thd", "--raw", CASES / "divider_tran.raw")
    assert done.returncode == 0, done.stderr
    assert set(figures) == {"thd_pct", "fund_mv"}
    assert figures["thd_pct"] == pytest.approx(1.739, rel=0.02)


def test_inl_bench(tmp_path):
    weight = np.linspace(-0.3, 0.3, 13)
    path = write_raw(tmp_path / "inl.raw", "unknown", {"weight": weight, "gain": -2.5 * weight})
    done, figures = post("inl", "--raw", path)
    assert done.returncode == 0, done.stderr
    assert figures["inl_pct"] < 1e-6
    assert figures["gain_wmin"] == pytest.approx(0.75) and figures["gain_wmax"] == pytest.approx(-0.75)


def test_prbs_bench(tmp_path):
    time = np.arange(0, 0.75e-6, 10e-12)
    levels = np.where(prbs.bench_bits() == 1, 0.15, -0.15)
    index = np.clip(((time - prbs.FIRST_BIT) // prbs.BIT_TIME).astype(int), 0, prbs.BIT_COUNT - 1)
    signal = np.where(time < prbs.FIRST_BIT, 0.0, levels[index])
    path = write_raw(tmp_path / "prbs.raw", "Transient Analysis", {"time": time, "vod_pos": signal, "vod_neg": -0.9 * signal})
    done, figures = post("prbs", "--raw", path)
    assert done.returncode == 0, done.stderr
    assert figures == {"eye_mv": pytest.approx(270), "eye_pos_mv": pytest.approx(300), "eye_neg_mv": pytest.approx(270)}


def test_bias_loop_bench():
    done, figures = post("bias_loop", "--raw", CASES / "tian_loop.raw")
    assert done.returncode == 0, done.stderr
    assert figures["pm_deg"] == pytest.approx(63.7, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(47.5, rel=0.01)
    assert figures["dc_loop_gain_db"] == pytest.approx(50.46, abs=0.01)


def test_startup_bench(tmp_path):
    time = np.linspace(0, 10e-6, 2001)
    settle = lambda final, tau: np.where(time < 1e-6, 0.0, final * (1 - np.exp(-(time - 1e-6) / tau)))
    path = write_raw(tmp_path / "startup.raw", "Transient Analysis",
                     {"time": time, "xdut.vcm": settle(0.75, 0.5e-6), "outp": settle(0.35, 0.1e-6)})
    done, figures = post("startup", "--raw", path)
    assert done.returncode == 0, done.stderr
    assert list(figures) == ["settle_us", "settle_xdut_vcm_us", "settle_outp_us"]
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(100), rel=0.005)
    assert figures["settle_outp_us"] == pytest.approx(0.1 * np.log(100), rel=0.005)
