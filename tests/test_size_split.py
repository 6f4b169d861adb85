# Tests of the cell reader and the kit passive equations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import netlist  # noqa: E402
from sizing.plan import Passives, Transistors  # noqa: E402
from sizing.size import Corner  # noqa: E402

TYPICAL = Corner("tt", 1.2, 27.0, "typ", "typ")


def test_rppd_by_hand():
    # 260 ohm/sq over 14 um / (1 um + 2 x 6 nm), plus two 35 ohm um ends over 1 um
    value = netlist.resistor_value("rppd", 14e-6, 1e-6, TYPICAL)
    print(f"rppd 1 x 14 um at 27 C: {value:.3f} ohm")
    assert value == pytest.approx(260 * 14 / 1.012 + 70, rel=1e-12)


def test_rppd_temperature_by_hand():
    # 100 K above 27 C the body rises by 1.7% + 0.4% and the ends fall by 9.5%
    hot = Corner("hot", 1.2, 127.0, "typ", "typ")
    value = netlist.resistor_value("rppd", 14e-6, 1e-6, hot)
    print(f"rppd 1 x 14 um at 127 C: {value:.3f} ohm")
    assert value == pytest.approx(260 * 14 / 1.012 * 1.021 + 70 * 0.905, rel=1e-12)


def test_rhigh_length_by_hand():
    # 200 kohm less two 80 ohm um ends, over 1360 ohm/sq at 0.5 um - 2 x 40 nm
    length = netlist.resistor_length("rhigh", 200e3, 0.5e-6)
    print(f"rhigh 200 kohm at 0.5 um: {length * 1e6:.4f} um")
    assert length == pytest.approx((200e3 - 320) * 0.42e-6 / 1360, rel=1e-12)
    assert netlist.resistor_value("rhigh", length, 0.5e-6, TYPICAL) == pytest.approx(200e3, rel=1e-12)


def test_cmim_by_hand():
    # 1.5 fF/um2 over 25.8 um squared plus 40 aF/um around the edge
    value = netlist.cmim_value(25.8e-6, 25.8e-6, TYPICAL)
    print(f"cap_cmim 25.8 um square: {value * 1e15:.3f} fF")
    assert value == pytest.approx(1.5e-15 * 25.8 ** 2 + 40e-18 * 4 * 25.8, rel=1e-12)
    side = netlist.cmim_side(1e-12)
    assert netlist.cmim_value(side, side, TYPICAL) == pytest.approx(1e-12, rel=1e-12)


@pytest.mark.parametrize("text, value", [("10meg", 1e7), ("0.5u", 0.5e-6), ("2.3e-12", 2.3e-12), ("4K", 4e3)])
def test_number_suffixes(text, value):
    assert netlist.number(text, "here") == pytest.approx(value, rel=1e-15)


def write_cell(folder, body):
    path = folder / "cell.spice"
    path.write_text(".subckt cell a b vss\n" + body + ".ends\n")
    return path


def test_read_cell_joins_continuations(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "CELLS", tmp_path)
    write_cell(tmp_path, "* a comment\nXR1 a b vss rppd w=0.5u $ width\n+ l=10u b=0\n")
    instances = netlist.read_cell("cell")
    print(instances)
    assert instances["XR1"]["model"] == "rppd"
    assert instances["XR1"]["nodes"] == ["a", "b", "vss"]
    assert instances["XR1"]["params"] == pytest.approx({"w": 0.5e-6, "l": 10e-6, "b": 0.0})


@pytest.mark.parametrize("body, message", [
    ("XM1 a b vss vss sg13_lv_nmos w=1x l=1u\n", "cannot read the value '1x'"),
    ("M1 a b vss vss sg13_lv_nmos w=1u l=1u\n", "M1 is not a subcircuit instance"),
    ("XM1 w=1u l=1u\n", "XM1 has no model"),
    ("", "no instances inside .subckt cell"),
])
def test_read_cell_rejects_garbled_lines(tmp_path, monkeypatch, body, message):
    monkeypatch.setattr(netlist, "CELLS", tmp_path)
    write_cell(tmp_path, body)
    with pytest.raises(netlist.SizingError, match=message):
        netlist.read_cell("cell")


def test_continuation_without_a_line(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "CELLS", tmp_path)
    (tmp_path / "cell.spice").write_text("+ l=1u\n.subckt cell a\n.ends\n")
    with pytest.raises(netlist.SizingError, match="continuation without a line"):
        netlist.read_cell("cell")


def resistors(*pairs):
    return {"cell": {f"XR{index}": {"model": "rppd", "nodes": list(pair), "params": {"w": 1e-6, "l": 1e-6},
                                    "where": f"cell.spice:{index}"}
                     for index, pair in enumerate(pairs, start=1)}}


@pytest.mark.parametrize("pairs, factor", [
    ((("out", "m"), ("m", "vss")), 2.0),
    ((("out", "vss"), ("out", "vss")), 0.5),
    ((("out", "m"), ("m", "vss"), ("out", "n"), ("n", "vss")), 1.0),
    ((("out", "m"), ("out", "m"), ("m", "vss")), 1.5),
])
def test_network_factor(pairs, factor):
    cells = resistors(*pairs)
    names = list(cells["cell"])
    assert netlist.network(cells, "cell", names, ("out", "vss")) == pytest.approx(factor, rel=1e-12)


def test_network_must_join_its_ends():
    cells = resistors(("out", "m"), ("n", "vss"))
    with pytest.raises(netlist.SizingError, match="leave a net floating"):
        netlist.network(cells, "cell", ["XR1", "XR2"], ("out", "vss"))


def test_build_rejects_unequal_units():
    cells = resistors(("out", "m"), ("m", "vss"))
    cells["cell"]["XR2"]["params"] = {"w": 1e-6, "l": 2e-6}
    with pytest.raises(netlist.SizingError, match="XR2 differs from XR1"):
        netlist.build(cells, {"load": Passives("cell", "R", ["XR1", "XR2"], "test")})


def test_build_reads_units_and_network():
    cells = resistors(("outp", "m"), ("m", "vss"), ("outn", "n"), ("n", "vss"))
    cells["cell"]["XM1"] = {"model": "sg13_lv_pmos", "nodes": ["d", "g", "s", "b"],
                            "params": {"w": 20e-6, "l": 0.5e-6, "ng": 4.0}, "where": "cell.spice:5"}
    groups = {
        "load": Passives("cell", "RLP RLN", ["XR1", "XR2", "XR3", "XR4"], "load",
                         sides={"outp": ["XR1", "XR2"], "outn": ["XR3", "XR4"]}),
        "copy": Transistors("cell", "MP", [["XM1"]], "copy", shown="MP"),
    }
    devices = netlist.build(cells, groups)
    assert (devices["load"].factor, devices["load"].units) == (2.0, 2)
    assert (devices["copy"].kind, devices["copy"].fingers, devices["copy"].units) == ("pmos", 4, 1)
    assert devices["copy"].finger == pytest.approx(5e-6)
    netlist.check_coverage(cells, devices)
