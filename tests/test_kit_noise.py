"""The kit's poly resistors make thermal noise in .noise."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "kit" / "poly_noise.sp"
BOLTZMANN = 1.380649e-23


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        pytest.fail(f"the kit's ngspice set-up is missing: {path}")
    return path


def test_rppd_and_rhigh_give_kt_over_c(tmp_path):
    shutil.copy(kit_spiceinit(), tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, flags=re.MULTILINE))
    expected = math.sqrt(BOLTZMANN * 300.15 / 1e-12)
    for name in ("rppd_vrms", "rhigh_vrms"):
        assert name in figures, f"{name} was not printed:\n{done.stdout}"
        assert float(figures[name]) == pytest.approx(expected, rel=0.02)
