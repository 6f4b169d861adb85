"""Whole-equalizer bench measurement against constructed records."""

import subprocess

import numpy as np
import pytest

from benches import gen_fibre
from measure import MeasureError
from measure.equalizer import align, figures, rising_edges, signed_codes, unsigned_codes
from measure.rawfile import read_raw

UI = 800e-12
SUPPLY = 1.2
EDGES = 200
FIRST_JUDGED = 50
JUDGED = 127


def pattern(count, seed=5):
    return np.random.default_rng(seed).integers(0, 2, count)


def test_alignment_finds_a_known_latency_and_eye():
    bits = pattern(EDGES)
    latency = 3
    node = np.zeros(EDGES)
    node[latency:] = np.where(bits[:-latency] == 1, 0.08, -0.06)
    node[latency:] += 0.01 * np.sin(np.arange(EDGES - latency))
    decisions = np.zeros(EDGES, dtype=int)
    decisions[latency + 1:] = bits[:-latency - 1]
    judged = np.arange(FIRST_JUDGED, FIRST_JUDGED + JUDGED)
    result = align(node, decisions, bits, judged)
    sent = bits[judged - latency]
    expected = node[judged][sent == 1].min() - node[judged][sent == 0].max()
    print(f"latency {result.latency}, eye {1e3 * result.eye:.2f} mV against {1e3 * expected:.2f} mV")
    assert result.latency == latency
    assert result.eye == pytest.approx(expected)
    assert result.decision_errors == 0


def test_a_decision_one_edge_late_is_counted():
    # A slicer too slow for the logic's capture window moves every decision one edge later
    bits = pattern(EDGES, seed=6)
    latency = 2
    node = np.zeros(EDGES)
    node[latency:] = np.where(bits[:-latency] == 1, 0.1, -0.1)
    decisions = np.zeros(EDGES, dtype=int)
    decisions[latency + 2:] = bits[:-latency - 2]
    judged = np.arange(FIRST_JUDGED, FIRST_JUDGED + JUDGED)
    result = align(node, decisions, bits, judged)
    changes = np.count_nonzero(bits[judged - latency] != bits[judged - latency - 1])
    assert result.decision_errors == changes > 30


def test_judged_edges_must_fit_the_record():
    bits = pattern(100)
    with pytest.raises(MeasureError):
        align(np.zeros(100), np.zeros(100, dtype=int), bits, np.arange(50, 177))


def test_codes_read_as_twos_complement_and_unsigned():
    levels = SUPPLY * np.array([[1, 1, 0, 1, 0, 0], [0, 1, 1, 1, 1, 1], [1, 0, 0, 0, 0, 1]])
    assert signed_codes(levels, SUPPLY).tolist() == [-12, 31, -31]
    assert unsigned_codes(levels, SUPPLY).tolist() == [52, 31, 33]


def test_rising_edges_interpolate():
    time = np.linspace(0, 4e-9, 401)
    clock = SUPPLY * (np.sin(2 * np.pi * time / UI) > 0)
    edges = rising_edges(time, clock, SUPPLY / 2)
    assert np.allclose(np.diff(edges), UI, atol=2e-11)


def record_deck(bits, latency, folder):
    """A deck whose record has the bench's vectors: node levels by bit after latency edges."""
    edge = lambda index: 1.025e-9 + index * UI
    node, captured = ["0 0"], ["0 0"]
    for index in range(EDGES):
        level = 0.0 if index < latency else (0.07 if bits[index - latency] else -0.05)
        node += [f"{edge(index) - 300e-12:.6g} {level}", f"{edge(index) + 300e-12:.6g} {level}"]
        decision = 0.0 if index < latency + 1 else SUPPLY * bits[index - latency - 1]
        captured += [f"{edge(index) + 50e-12:.6g} {decision}", f"{edge(index) + 700e-12:.6g} {decision}"]
    lines = ["* constructed equalizer record",
             "Vck ck 0 PULSE(0 1.2 1n 50p 50p 350p 800p)",
             "Vnode node 0 PWL(" + " ".join(node) + ")",
             "Vcap captured_v 0 PWL(" + " ".join(captured) + ")",
             "Vmode mode 0 0.35", "Vsupply supply_current 0 0.01"]
    codes = {"spre": "110100", "spost": "101111", "slev": "010111"}
    for prefix, code in codes.items():
        for position, bit in enumerate(code):
            lines.append(f"V{prefix}{5 - position} {prefix}{5 - position} 0 {SUPPLY * int(bit)}")
    names = " ".join(["node", "mode", "ck", "captured_v", "supply_current"]
                     + [f"{prefix}{bit}" for prefix in codes for bit in range(5, -1, -1)])
    lines += [".control", f"tran 20p {edge(EDGES - 1):.6g}", "set filetype=ascii", f"write record.raw {names}",
              ".endc", ".end"]
    deck = folder / "record.sp"
    deck.write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
    return folder / "record.raw"


def test_figures_of_a_constructed_record(tmp_path):
    bits = pattern(EDGES, seed=7)
    path = record_deck(bits, 3, tmp_path)
    values = figures(read_raw(path), bits, FIRST_JUDGED, JUDGED, SUPPLY)
    print(values)
    assert values["eye_mv"] == pytest.approx(120, abs=0.5)
    assert values["decision_errors"] == 0
    assert values["latency_ui"] == 3
    assert (values["code_pre_min"], values["code_post_max"], values["code_dlev_min"]) == (-12, -17, 23)
    assert values["node_common_mode_v"] == pytest.approx(0.35)
    assert values["power_mw"] == pytest.approx(12.0)


def test_truncated_and_garbled_records_fail(tmp_path):
    bits = pattern(EDGES, seed=8)
    path = record_deck(bits, 3, tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 200])
    with pytest.raises(MeasureError):
        figures(read_raw(path), bits, FIRST_JUDGED, JUDGED, SUPPLY)
    start = data.index(b"Values:\n") + 8
    path.write_bytes(data[:start + 40] + b"garbage" + data[start + 47:])
    with pytest.raises(MeasureError):
        figures(read_raw(path), bits, FIRST_JUDGED, JUDGED, SUPPLY)


def test_a_short_record_fails(tmp_path):
    bits = pattern(EDGES, seed=9)
    path = record_deck(bits, 3, tmp_path)
    with pytest.raises(MeasureError):
        figures(read_raw(path), bits, FIRST_JUDGED, EDGES, SUPPLY)


def test_fibre_source_starts_at_zero_and_repeats():
    times, levels = gen_fibre.source_points(1e-9, 300)
    assert levels[0] == 0 and times[1] == pytest.approx(1e-9)
    period = gen_fibre.SAMPLES_PER_UI * 127
    assert np.allclose(levels[1 + 10 * period // 127 + period:], levels[1 + 10 * period // 127:-period])
    assert np.abs(levels).max() <= 0.15 + 1e-9
