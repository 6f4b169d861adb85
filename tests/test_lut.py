# Tests of the gm/ID table lookup

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import lut, sweep  # noqa: E402

FINGER = np.array([1e-6, 5e-6])
LENGTH = np.array([0.1e-6, 1e-6])
VSB = np.array([0.0, 0.2])
VDS = np.array([0.05, 0.5])
VGS = np.linspace(0.0, 1.2, 13)


def known_id_w(finger, length, vsb, vds, vgs):
    """Linear in every axis and in 1/finger, so interpolation must return it exactly."""
    return 2 + 3 * length * 1e6 + 5 * vsb + 7 * vds + 11 * vgs + 13 * (1e-6 / finger)


def known_gm_id(vgs):
    return 30 - 20 * vgs


def table_grid():
    grid = np.meshgrid(FINGER, LENGTH, VSB, VDS, VGS, indexing="ij")
    return grid, {name: np.full(grid[0].shape, 1.0) for name in lut.QUANTITIES}


def save_table(path, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, finger=FINGER, length=LENGTH, vsb=VSB, vds=VDS, vgs=VGS, corner="tt", **values)
    return path


def write_table(path, drop=None):
    grid, values = table_grid()
    values["id_w"] = known_id_w(*grid)
    values["gm_id"] = known_gm_id(grid[4])
    values["vdsat"] = 0.1 + 0.5 * grid[4]
    if drop:
        del values[drop]
    return save_table(path, values)


@pytest.fixture
def library(tmp_path):
    write_table(tmp_path / "tt" / "nmos.npz")
    return lut.Library(tmp_path)


def test_interpolation_returns_known_value(library):
    point = lut.bias("nmos", "tt", 0.37e-6, 0.613, 0.21, vsb=0.05, finger=2e-6, library=library)
    print(f"id_w = {point['id_w']:.6f}")
    assert point["id_w"] == pytest.approx(known_id_w(2e-6, 0.37e-6, 0.05, 0.21, 0.613), rel=1e-12)


def test_grid_point_returns_stored_value(library):
    point = lut.bias("nmos", "tt", 1e-6, 0.5, 0.05, vsb=0.2, finger=5e-6, library=library)
    assert point["id_w"] == pytest.approx(known_id_w(5e-6, 1e-6, 0.2, 0.05, 0.5), rel=1e-12)


def test_gm_id_lookup_inverts_the_curve(library):
    point = lut.lookup("nmos", "tt", 0.4e-6, 0.3, 20.0, vsb=0.1, finger=3e-6, library=library)
    print(f"vgs = {point['vgs']:.6f}, vdsat = {point['vdsat']:.6f}")
    assert point["vgs"] == pytest.approx(0.5, abs=1e-12)
    assert point["vdsat"] == pytest.approx(0.35, abs=1e-12)
    assert point["id_w"] == pytest.approx(known_id_w(3e-6, 0.4e-6, 0.1, 0.3, 0.5), rel=1e-12)


def test_current_lookup_inverts_the_curve(library):
    target = known_id_w(5e-6, 0.1e-6, 0.0, 0.5, 0.77)
    vgs = lut.vgs_for_current("nmos", "tt", 0.1e-6, target, 0.5, finger=5e-6, library=library)
    assert vgs == pytest.approx(0.77, abs=1e-12)


def test_finger_interpolates_in_inverse_width(library):
    wide = lut.bias("nmos", "tt", 0.1e-6, 0.6, 0.05, finger=5e-6, library=library)["id_w"]
    narrow = lut.bias("nmos", "tt", 0.1e-6, 0.6, 0.05, finger=1e-6, library=library)["id_w"]
    middle = lut.bias("nmos", "tt", 0.1e-6, 0.6, 0.05, finger=2e-6, library=library)["id_w"]
    assert narrow - wide == pytest.approx(13 * (1 - 0.2))
    assert middle - wide == pytest.approx(13 * (0.5 - 0.2))


@pytest.mark.parametrize("query", [
    dict(L=1.5e-6, vgs=0.6, vds=0.2),
    dict(L=0.5e-6, vgs=0.6, vds=0.02),
    dict(L=0.5e-6, vgs=1.3, vds=0.2),
    dict(L=0.5e-6, vgs=0.6, vds=0.2, vsb=-0.1),
    dict(L=0.5e-6, vgs=0.6, vds=0.2, finger=0.5e-6),
])
def test_query_outside_the_table_raises(library, query):
    with pytest.raises(lut.OutsideTable):
        lut.bias("nmos", "tt", library=library, **query)


def test_gm_id_outside_the_curve_raises(library):
    with pytest.raises(lut.OutsideTable):
        lut.lookup("nmos", "tt", 0.5e-6, 0.2, 35.0, library=library)
    with pytest.raises(lut.OutsideTable):
        lut.lookup("nmos", "tt", 0.5e-6, 0.2, 5.0, library=library)


def test_missing_table_fails(tmp_path):
    with pytest.raises(lut.TableError, match="missing"):
        lut.bias("nmos", "tt", 0.5e-6, 0.6, 0.2, library=lut.Library(tmp_path))


def test_truncated_table_fails(tmp_path):
    path = write_table(tmp_path / "tt" / "nmos.npz")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(lut.TableError):
        lut.Library(tmp_path).table("nmos", "tt")


def test_table_without_a_quantity_fails(tmp_path):
    write_table(tmp_path / "tt" / "nmos.npz", drop="gm_gds")
    with pytest.raises(lut.TableError, match="gm_gds"):
        lut.Library(tmp_path).table("nmos", "tt")


def test_drain_geometry_follows_the_kit_wrapper():
    area, perimeter = lut.drain_geometry(5e-6, 1)
    assert area == pytest.approx(5e-6 * 0.34e-6)
    assert perimeter == pytest.approx(2 * (5e-6 + 0.34e-6))
    area, perimeter = lut.drain_geometry(10e-6, 2)
    assert area == pytest.approx(5e-6 * 0.19e-6 * 2)
    assert perimeter == pytest.approx((5e-6 + 0.38e-6) * 2)


# Sweep output parsing on a small grid

@pytest.fixture
def small_sweep(monkeypatch):
    monkeypatch.setattr(sweep, "WIDTHS", [5.0])
    monkeypatch.setattr(sweep, "LENGTHS", [0.5])
    monkeypatch.setattr(sweep, "VDS", [0.1, 0.2])
    monkeypatch.setattr(sweep, "VGS_STOP", 0.02)
    monkeypatch.setattr(sweep, "DEVICES", {"nmos": {"cell": "sg13_lv_nmos", "vsb": [0.0]}})


def write_sweep(path, blocks):
    names = [f"@{sweep.instance_name('nmos', 0)}[{name}]" for name in sweep.OPVARS]
    lines = []
    for block in range(blocks):
        lines.append(" ".join(["v-sweep", *names, "v-sweep"]))
        for vgs in sweep.vgs_points():
            values = [vgs] + [1e-6 * (block + 1)] * len(names) + [vgs]
            lines.append(" ".join(f"{value:.8e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_output_is_read(small_sweep, tmp_path):
    raw = sweep.read_sweep(write_sweep(tmp_path / "nmos.txt", 2), "nmos")
    assert raw["ids"].shape == (1, 1, 1, 2, 3)
    assert raw["gm"][0, 0, 0, 1, 0] == pytest.approx(2e-6)


def test_sweep_output_missing_a_block_fails(small_sweep, tmp_path):
    with pytest.raises(sweep.SweepError, match="1 sweeps, expected 2"):
        sweep.read_sweep(write_sweep(tmp_path / "nmos.txt", 1), "nmos")


def test_sweep_output_cut_mid_line_fails(small_sweep, tmp_path):
    path = write_sweep(tmp_path / "nmos.txt", 2)
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    with pytest.raises(sweep.SweepError):
        sweep.read_sweep(path, "nmos")


def test_missing_sweep_output_fails(small_sweep, tmp_path):
    with pytest.raises(sweep.SweepError, match="not written"):
        sweep.read_sweep(tmp_path / "nmos.txt", "nmos")


# Triode figures under the first swept Vds

def write_triode_table(path):
    """ID/W = Vgs Vds - Vds^2/2 in every finger, length and Vsb, a quadratic through the origin."""
    grid, values = table_grid()
    gate, drain = grid[4], grid[3]
    values["id_w"] = gate * drain - drain ** 2 / 2
    values["gm_w"] = drain
    values["gmb_w"] = 0.2 * drain
    values["gds_w"] = gate - drain
    values["gm_id"] = known_gm_id(gate)
    return save_table(path, values)


@pytest.fixture
def triode_library(tmp_path):
    write_triode_table(tmp_path / "tt" / "nmos.npz")
    return lut.Library(tmp_path)


def test_small_vds_follows_the_quadratic(triode_library):
    point = lut.triode("nmos", "tt", 0.5e-6, 0.6, 0.02, finger=2e-6, library=triode_library)
    print(f"id_w = {point['id_w']:.6g}, gm_w = {point['gm_w']:.6g}, gds_w = {point['gds_w']:.6g}")
    assert point["id_w"] == pytest.approx(0.6 * 0.02 - 0.02 ** 2 / 2, rel=1e-9)
    assert point["gm_w"] == pytest.approx(0.02, rel=1e-9)
    assert point["gmb_w"] == pytest.approx(0.004, rel=1e-9)
    assert point["gds_w"] == pytest.approx(0.6 - 0.02, rel=1e-9)
    assert point["gm_id"] == pytest.approx(0.02 / (0.6 * 0.02 - 0.02 ** 2 / 2), rel=1e-9)
    assert point["kp"] == pytest.approx(0.02 * 0.5e-6 / 0.02, rel=1e-9)


def test_small_vds_on_the_grid_matches_the_table(triode_library):
    table = triode_library.table("nmos", "tt")
    inside = table.at_small_vds(0.5e-6, 0.7, 0.3, finger=3e-6)
    plain = table.at(0.5e-6, 0.7, 0.3, finger=3e-6)
    for name in lut.QUANTITIES:
        assert inside[name] == plain[name]


def test_small_vds_asks_only_for_the_named_figures(triode_library):
    table = triode_library.table("nmos", "tt")
    point = table.at_small_vds(0.5e-6, 0.6, 0.01, names=("id_w",))
    assert set(point) == {"id_w", "length", "vgs", "vds", "vsb", "finger"}
    assert point["vds"] == 0.01


@pytest.mark.parametrize("vds", [0.0, -0.01])
def test_small_vds_without_a_triode_bias_raises(triode_library, vds):
    with pytest.raises(lut.OutsideTable):
        lut.triode("nmos", "tt", 0.5e-6, 0.6, vds, library=triode_library)


def test_repeated_names_are_summed_once(library):
    once = lut.bias("nmos", "tt", 0.37e-6, 0.613, 0.21, library=library, names=("id_w",))["id_w"]
    twice = lut.bias("nmos", "tt", 0.37e-6, 0.613, 0.21, library=library, names=("id_w", "id_w"))["id_w"]
    assert twice == once
