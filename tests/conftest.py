# Raw files for the measurement tests
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "tests" / "cases"

sys.path.insert(0, str(ROOT))


def pytest_sessionstart(session):
    """Make the raw files of tests/cases with ngspice, since waveforms are never committed."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed, so the raw-file test cases cannot be made")
    BUILT.mkdir(parents=True, exist_ok=True)
    for deck in sorted(DECKS.glob("*.sp")):
        print(f"conftest: ngspice -b {deck.name}", file=sys.stderr)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=BUILT, capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"ngspice failed on {deck.name}:\n{done.stdout}\n{done.stderr}")
