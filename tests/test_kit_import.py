"""Layout scripts that start together each load the kit's PCell library."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOAD = ("import sys; sys.path.insert(0, 'layout'); import kit; "
        "pya = kit._kit_library(); print(pya.Library.library_by_name('SG13_dev') is not None)")


def test_parallel_loads_of_the_kit_library():
    # The kit writes its preprocessed PCell modules under one fixed temporary name,
    # so loads that overlap must each use a folder of their own (doc/failures.rst)
    for _ in range(4):
        runs = [subprocess.Popen([sys.executable, "-c", LOAD], cwd=ROOT, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True) for _ in range(3)]
        for run in runs:
            output, _ = run.communicate(timeout=120)
            assert run.returncode == 0, output
            assert output.strip().endswith("True"), output
