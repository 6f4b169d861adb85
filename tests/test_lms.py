"""Known-answer tests of the sign-sign LMS rule, its vectors and the logic's testbench."""

import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

import model
from model import ModelError, vectors
from model.lms import LmsSettings, LmsState, read_vectors, run_updates, write_vectors
from tb import lms_bench

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "lms_post_uses_later_bit.patch"

# Codes of 3 bits (+/-3) over one fraction bit: taps -6 to 7, dLev 0 to 15 from a start of 2
SMALL = LmsSettings(bits=3, fraction=1, divider_log2=3, level_bits=3, level_fraction=1, level_start=1)

# Updates as (d(n+1), d(n), d(n-1), e(n)), then the accumulators and the codes after each
HAND_WORKED = [
    # e = -1 with d(n+1) = +1 and d(n-1) = -1: pre up, post down, dLev down to its floor
    ((1, 1, 0, 0), (1, -1, 1), (0, -1, 0)),
    ((1, 1, 0, 0), (2, -2, 0), (1, -1, 0)),
    ((1, 1, 0, 0), (3, -3, 0), (1, -2, 0)),
    ((1, 1, 0, 0), (4, -4, 0), (2, -2, 0)),
    ((1, 1, 0, 0), (5, -5, 0), (2, -3, 0)),
    ((1, 1, 0, 0), (6, -6, 0), (3, -3, 0)),
    ((1, 1, 0, 0), (7, -6, 0), (3, -3, 0)),
    ((1, 1, 0, 0), (7, -6, 0), (3, -3, 0)),
    # d(n) = -1 leaves everything alone
    ((1, 0, 1, 1), (7, -6, 0), (3, -3, 0)),
    ((0, 0, 0, 0), (7, -6, 0), (3, -3, 0)),
    # e = +1 with d(n+1) = +1 and d(n-1) = -1: pre down, post up, dLev up to its ceiling
    ((1, 1, 0, 1), (6, -5, 1), (3, -3, 0)),
    ((1, 1, 0, 1), (5, -4, 2), (2, -2, 1)),
    ((1, 1, 0, 1), (4, -3, 3), (2, -2, 1)),
    ((1, 1, 0, 1), (3, -2, 4), (1, -1, 2)),
    ((1, 1, 0, 1), (2, -1, 5), (1, -1, 2)),
    ((1, 1, 0, 1), (1, 0, 6), (0, 0, 3)),
    ((1, 1, 0, 1), (0, 1, 7), (0, 0, 3)),
    ((1, 1, 0, 1), (-1, 2, 8), (-1, 1, 4)),
    ((1, 1, 0, 1), (-2, 3, 9), (-1, 1, 4)),
    ((1, 1, 0, 1), (-3, 4, 10), (-2, 2, 5)),
    ((1, 1, 0, 1), (-4, 5, 11), (-2, 2, 5)),
    ((1, 1, 0, 1), (-5, 6, 12), (-3, 3, 6)),
    ((1, 1, 0, 1), (-6, 7, 13), (-3, 3, 6)),
    ((1, 1, 0, 1), (-6, 7, 14), (-3, 3, 7)),
    ((1, 1, 0, 1), (-6, 7, 15), (-3, 3, 7)),
    ((1, 1, 0, 1), (-6, 7, 15), (-3, 3, 7)),
    # The other side decisions turn each tap's step over
    ((0, 1, 1, 1), (-5, 6, 15), (-3, 3, 7)),
    ((0, 1, 1, 0), (-6, 7, 14), (-3, 3, 7)),
    ((0, 1, 1, 0), (-6, 7, 13), (-3, 3, 6)),
]


def seeded_bits(bits, seed):
    """Random decisions, with errors that drive each code to both of its ends in turn, then random errors."""
    rng = np.random.default_rng(seed)
    decisions = rng.integers(0, 2, bits + 2)
    errors = rng.integers(0, 2, bits + 2)
    later, earlier = np.roll(decisions, -1), np.roll(decisions, 1)
    drives = [later, 1 - later, earlier, 1 - earlier, np.ones_like(errors), np.zeros_like(errors)]
    share = bits // (len(drives) + 1)
    for index, drive in enumerate(drives):
        errors[index * share:(index + 1) * share] = drive[index * share:(index + 1) * share]
    return decisions[:bits], errors[:bits]


@pytest.fixture(scope="module")
def small_bench(tmp_path_factory):
    work = tmp_path_factory.mktemp("lms_small")
    print(f"test_lms: compiling the testbench in {work}")
    return work, lms_bench.compile_bench(SMALL, work)


def test_update_rule_by_hand():
    state = LmsState(SMALL)
    assert (state.pre, state.post, state.level) == (0, 0, 2)
    assert state.codes == (0, 0, 1)
    for decisions, accumulators, codes in HAND_WORKED:
        assert state.update(*decisions) == bool(decisions[1])
        assert (state.pre, state.post, state.level) == accumulators, decisions
        assert state.codes == codes, decisions


def test_update_bits_by_hand():
    # Divider 8: updates use bits 1, 9 and 17; bit 25 lacks its d(n+1) in 26 bits
    decisions = [1] * 26
    errors = [1] * 26
    decisions[0] = 0
    errors[1] = 0
    decisions[9] = 0
    errors[17] = 0
    assert [SMALL.update_bit(j) for j in range(4)] == [1, 9, 17, 25]
    assert run_updates(SMALL, decisions, errors) == [(0, -1, 0), (0, -1, 0), (1, 0, 0)]


def test_vectors_round_trip(tmp_path):
    decisions, errors = seeded_bits(400, 3)
    path = tmp_path / "round.vectors"
    codes = write_vectors(path, SMALL, decisions, errors)
    assert len(codes) == 50
    settings, read_decisions, read_errors, read_codes = read_vectors(path)
    assert settings == SMALL
    assert read_decisions == decisions.tolist()
    assert read_errors == errors.tolist()
    assert read_codes == codes


def broken_files(directory):
    """A good file and its truncated, garbled and unclosed copies."""
    decisions, errors = seeded_bits(600, 4)
    good = directory / "good.vectors"
    write_vectors(good, SMALL, decisions, errors)
    lines = good.read_text().splitlines()
    variants = {
        "truncated": lines[:400],
        "garbled": lines[:10] + ["1 x"] + lines[11:],
        "not_a_bit": lines[:10] + ["1 2"] + lines[11:],
        "no_end": lines[:-1],
        "short_code": lines[:-3] + ["1 1"] + lines[-2:],
    }
    paths = {}
    for name, text in variants.items():
        paths[name] = directory / f"{name}.vectors"
        paths[name].write_text("\n".join(text) + "\n")
    return good, paths


@pytest.mark.parametrize("name", ["truncated", "garbled", "not_a_bit", "no_end", "short_code"])
def test_read_vectors_refuses(tmp_path, name):
    _, paths = broken_files(tmp_path)
    with pytest.raises(ModelError):
        read_vectors(paths[name])


def test_vectors_writer(tmp_path, monkeypatch):
    decisions, errors = seeded_bits(3000, 5)
    calls = []

    def record(settings, bits, seed):
        calls.append((settings, bits, seed))
        return decisions[:bits], errors[:bits]

    monkeypatch.setitem(sys.modules, "model.adaptive", types.SimpleNamespace(record=record))
    monkeypatch.setattr(model, "adaptive", sys.modules["model.adaptive"], raising=False)
    path = tmp_path / "written.vectors"
    codes = vectors.write(path, bits=3000, seed=9)
    assert calls == [(LmsSettings(), 3000, 9)]
    assert read_vectors(path) == (LmsSettings(), decisions.tolist(), errors.tolist(), codes)

    # A run that gives other than 0/1 or the wrong length is refused
    monkeypatch.setattr(sys.modules["model.adaptive"], "record", lambda settings, bits, seed: (decisions * 2, errors))
    with pytest.raises(ModelError):
        vectors.write(path, bits=3000, seed=9)
    with pytest.raises(ModelError):
        vectors.write(path, bits=2000, seed=9)


def test_vectors_writer_without_adaptive(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "model.adaptive", None)
    monkeypatch.delattr(model, "adaptive", raising=False)
    with pytest.raises(ModelError, match="model.adaptive"):
        vectors.write(tmp_path / "none.vectors", bits=3000, seed=1)


def test_bench_passes_on_seeded_vectors(tmp_path, small_bench):
    work, binary = small_bench
    decisions, errors = seeded_bits(2400, 6)
    path = tmp_path / "seeded.vectors"
    codes = write_vectors(path, SMALL, decisions, errors)

    # The run must reach both ends of every code
    for index, (low, high) in enumerate([(-3, 3), (-3, 3), (0, 7)]):
        assert {low, high} <= {code[index] for code in codes}, index

    print(f"test_lms: simulating {len(codes)} updates")
    assert lms_bench.simulate(binary, path, tmp_path / "seeded.log") == {"failures": 0, "unknown_outputs": 0}


def test_bench_command_on_default_settings(tmp_path):
    decisions, errors = seeded_bits(3000, 7)
    path = tmp_path / "default.vectors"
    write_vectors(path, LmsSettings(), decisions, errors)
    done = subprocess.run([sys.executable, "-m", "tb.lms_bench", "--vectors", str(path), "--work", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_bench_command_fails_on_truncated_vectors(tmp_path):
    decisions, errors = seeded_bits(3000, 7)
    path = tmp_path / "truncated.vectors"
    write_vectors(path, LmsSettings(), decisions, errors)
    path.write_text("\n".join(path.read_text().splitlines()[:2000]) + "\n")
    done = subprocess.run([sys.executable, "-m", "tb.lms_bench", "--vectors", str(path), "--work", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures" not in done.stdout


@pytest.mark.parametrize("name", ["truncated", "garbled", "not_a_bit", "no_end", "short_code", "missing"])
def test_testbench_refuses(tmp_path, small_bench, name):
    _, binary = small_bench
    _, paths = broken_files(tmp_path)
    path = paths.get(name, tmp_path / "missing.vectors")
    with pytest.raises(lms_bench.BenchError):
        lms_bench.simulate(binary, path, tmp_path / f"{name}.log")


def test_testbench_refuses_other_settings(tmp_path, small_bench):
    _, binary = small_bench
    decisions, errors = seeded_bits(600, 8)
    path = tmp_path / "other.vectors"
    write_vectors(path, LmsSettings(bits=3, fraction=1, divider_log2=3, level_bits=3, level_fraction=1, level_start=2),
                  decisions, errors)
    with pytest.raises(lms_bench.BenchError):
        lms_bench.simulate(binary, path, tmp_path / "other.log")


def test_planted_fault_fails(tmp_path):
    copy = tmp_path / "copy"
    for source in lms_bench.SOURCES:
        (copy / source).parent.mkdir(parents=True, exist_ok=True)
        (copy / source).write_text((ROOT / source).read_text())
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    decisions, errors = seeded_bits(2400, 6)
    path = tmp_path / "fault.vectors"
    write_vectors(path, SMALL, decisions, errors)
    binary = lms_bench.compile_bench(SMALL, tmp_path, root=copy)
    assert lms_bench.simulate(binary, path, tmp_path / "fault.log")["failures"] > 0
