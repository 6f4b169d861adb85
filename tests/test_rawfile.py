"""Raw file reading tests."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.rawfile import read_raw

CASES = Path(__file__).resolve().parents[1] / "build" / "tests" / "cases"


def cut_copy(source, tmp_path, keep):
    data = (CASES / source).read_bytes()
    target = tmp_path / source
    target.write_bytes(keep(data))
    return target


def data_start(data):
    for mark in (b"Binary:\n", b"Values:\n"):
        if mark in data:
            return data.index(mark) + len(mark)
    raise AssertionError("no data section")


def test_reads_ngspice_binary_and_ascii_alike():
    binary = read_raw(CASES / "divider_ac.raw")
    ascii = read_raw(CASES / "divider_ac_ascii.raw")
    assert binary.names == ["frequency", "vod_pos", "vod_neg"]
    assert binary.plotname == "AC Analysis"
    assert len(binary.vector("frequency")) == 61
    for name in binary.names:
        assert np.allclose(binary.vector(name), ascii.vector(name), rtol=1e-12)


def test_lookup_ignores_case_and_wrapper():
    raw = read_raw(CASES / "divider_tran.raw")
    assert np.array_equal(raw.vector("V(VOD)"), raw.vector("vod"))
    assert raw.vector("time")[0] == 0


def test_missing_vector_fails():
    raw = read_raw(CASES / "divider_ac.raw")
    with pytest.raises(MeasureError, match="no vector vod_zero"):
        raw.vector("vod_zero")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("source", ["divider_ac.raw", "divider_tran.raw", "divider_ac_ascii.raw"])
def test_file_cut_in_its_data_fails(source, tmp_path):
    path = cut_copy(source, tmp_path, lambda data: data[:(data_start(data) + len(data)) // 2])
    with pytest.raises(MeasureError, match="truncated|value lines"):
        read_raw(path)


@pytest.mark.parametrize("lost", [1, 8])
def test_binary_file_short_by_bytes_fails(lost, tmp_path):
    path = cut_copy("divider_tran.raw", tmp_path, lambda data: data[:-lost])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


def test_ascii_file_cut_inside_last_number_fails(tmp_path):
    # Cutting "e-01" to "e-0" still parses as a number, ten times too large
    path = cut_copy("divider_ac_ascii.raw", tmp_path, lambda data: data.rstrip(b"\n")[:-1] + b"\n")
    with pytest.raises(MeasureError, match="garbled"):
        read_raw(path)


def test_file_cut_in_its_header_fails(tmp_path):
    path = cut_copy("divider_ac.raw", tmp_path, lambda data: data[:150])
    with pytest.raises(MeasureError, match="header"):
        read_raw(path)


def test_trailing_bytes_fail(tmp_path):
    path = cut_copy("divider_tran.raw", tmp_path, lambda data: data + bytes(16))
    with pytest.raises(MeasureError, match="follow the data"):
        read_raw(path)


def test_wrong_point_count_fails(tmp_path):
    path = cut_copy("divider_ac.raw", tmp_path, lambda data: data.replace(b"No. Points: 61", b"No. Points: 60"))
    with pytest.raises(MeasureError, match="follow the data"):
        read_raw(path)


def test_not_a_number_fails(tmp_path):
    def poison(data):
        start = data_start(data)
        return data[:start + 8] + np.float64(np.nan).tobytes() + data[start + 16:]

    path = cut_copy("divider_tran.raw", tmp_path, poison)
    with pytest.raises(MeasureError, match="not finite"):
        read_raw(path)


def test_empty_and_text_files_fail(tmp_path):
    for name, content in (("empty.raw", b""), ("text.raw", b"hello\nworld\n")):
        (tmp_path / name).write_bytes(content)
        with pytest.raises(MeasureError):
            read_raw(tmp_path / name)
