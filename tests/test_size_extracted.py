# Tests of the port capacitance read from an extracted netlist

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import netlist  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "sizing" / "extracted_cell.spice"


def test_port_sums_by_hand():
    # gp: 10 f to vss, 2.5 f to gn, 1 f to pp; pp: 1 f to gp, 4 f to an inner net
    loads = netlist.extracted_loads(CASE)
    print(f"port capacitance of {CASE.name}: {loads}")
    assert loads["gp"] == pytest.approx(13.5e-15, rel=1e-12)
    assert loads["gn"] == pytest.approx(2.5e-15, rel=1e-12)
    assert loads["pp"] == pytest.approx(5e-15, rel=1e-12)
    assert loads["vss"] == pytest.approx(10e-15, rel=1e-12)
    assert "inner" not in loads


def test_extracted_adds_to_wire_loads():
    schematic = {"tap_input": {"XCw": {"model": "cparasitic", "nodes": ["gp", "vss"], "params": {"c": 8e-15}}}}
    loads = netlist.wire_loads(schematic, [CASE])
    print(f"wire loads with the extraction: gp {loads['gp'] * 1e15:.2f} fF")
    assert loads["gp"] == pytest.approx(21.5e-15, rel=1e-12)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(netlist.SizingError, match="missing"):
        netlist.extracted_loads(tmp_path / "absent.spice")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("10f", "ten"))
    with pytest.raises(netlist.SizingError, match="cannot read"):
        netlist.extracted_loads(path)


def test_cut_capacitor_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(CASE.read_text().replace("Cw0 gp vss 10f", "Cw0 gp vss"))
    with pytest.raises(netlist.SizingError, match="cannot read"):
        netlist.extracted_loads(path)


def test_no_subcircuit_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("* flat\nC1 a b 1f\n")
    with pytest.raises(netlist.SizingError, match="no subcircuit"):
        netlist.extracted_loads(path)
