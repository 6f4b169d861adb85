# Tests of the sizes derived from the plan

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import derive  # noqa: E402
from sizing.netlist import Device, SizingError  # noqa: E402


def triode_devices():
    return {key: Device("tap_core", key, "nmos", [], 6e-6, 0.34e-6, 1, units)
            for key, units in (("triode", 4), ("replica_triode", 1), ("replica", 1))}


def swept(monkeypatch, lengths):
    table = SimpleNamespace(axes={"length": np.array(lengths)})
    monkeypatch.setattr(derive, "library", lambda: SimpleNamespace(table=lambda kind, corner: table))


def plan(monkeypatch, length_error):
    for key, value in (("length_error", length_error), ("triode_area", 2.5e-12), ("triode_units", 4),
                       ("triode_fingers", 1), ("k_ratio", 4), ("length_step", 0.05e-6)):
        monkeypatch.setitem(derive.PLAN, key, value)


def test_triode_length_from_the_draw(monkeypatch):
    # 2 nm over 0.25% of a four-unit device is 0.4 um exactly, which must not round up to 0.45 um
    swept(monkeypatch, [0.13e-6, 0.34e-6, 0.5e-6, 2e-6])
    plan(monkeypatch, 0.0025)
    devices = triode_devices()
    length = derive.size_triode(devices)
    print(f"triode L {length * 1e6:.4f} um, W {devices['triode'].chosen['width'] * 1e6:.4f} um")
    assert length == pytest.approx(0.4e-6, rel=1e-9)
    assert devices["triode"].chosen["width"] == pytest.approx(6.25e-6, rel=1e-9)
    assert devices["triode"].chosen["units"] == 4
    assert devices["replica"].chosen["units"] == devices["replica_triode"].chosen["units"] == 1


def test_triode_length_rounds_up_to_the_grid(monkeypatch):
    # 2 nm over 0.3% of a four-unit device is 0.333 um, drawn as 0.35 um
    swept(monkeypatch, [0.13e-6, 0.34e-6, 0.5e-6, 2e-6])
    plan(monkeypatch, 0.003)
    length = derive.size_triode(triode_devices())
    print(f"triode L {length * 1e6:.4f} um")
    assert length == pytest.approx(0.35e-6, rel=1e-9)


def test_triode_length_outside_the_tables(monkeypatch):
    swept(monkeypatch, [0.5e-6, 2e-6])
    plan(monkeypatch, 0.0025)
    with pytest.raises(SizingError, match="outside the swept lengths"):
        derive.size_triode(triode_devices())
