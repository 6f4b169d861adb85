#!/usr/bin/env python3
# Tap device sizing from the gm/ID tables

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, fsolve

from sizing import lut

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tap.limits.toml"
CELLS = ROOT / "cells"
NOMINAL = "tt"

PLAN = {
    # currents
    "i_ref": 20e-6,
    "i_unit": 10e-6,
    "i_zero": 80e-6,
    "i_feed": 80e-6,
    "i_ota": 40e-6,
    "k_ratio": 4,

    # operating point at tt
    "vx0": 0.062,
    "weight_cm": 0.6,
    "weight_full": 0.3,
    "v_out_cm": 0.35,

    # nbias unit
    "unit_l": 1.0e-6,
    "unit_gm_id": 18,
    "unit_fingers": 2,
    "filter_r": 5e3,
    "filter_width": 0.5e-6,

    # triode unit, length set by the per-instance length draw
    "triode_area": 2.3e-12,
    "triode_units": 4,
    "triode_fingers": 1,
    "length_error": 0.003,

    # cascode
    "cascode_l": 0.5e-6,
    "cascode_gm_id": 17,
    "cascode_units": 4,
    "cascode_fingers": 4,

    # weight pair and its PMOS mirrors, with the least dI/I0 at full weight over the corners
    "swing": 0.6,
    "weight_l": 1.0e-6,
    "weight_gm_id": 18,
    "weight_units": 2,
    "weight_fingers": 8,
    "rs_width": 1e-6,
    "weight_mirror_l": 0.5e-6,
    "weight_mirror_finger": 10e-6,
    "weight_mirror_widths": (10e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6),
    "weight_gm_gds": 5.0,
    "c_g": 0.6e-12,

    # bias replica and OTA
    "feed_l": 0.5e-6,
    "feed_gm_id": 5.6,
    "feed_fingers": 2,
    "diode_gm_id": 18,
    "diode_fingers": 8,
    "rd_width": 2e-6,
    "ota_input_l": 1.0e-6,
    "ota_input_gm_id": 14.8,
    "ota_input_fingers": 2,
    "ota_load_l": 0.5e-6,
    "ota_load_gm_id": 7.8,
    "ota_load_fingers": 1,
    "c_vcm": 1.35e-12,

    # output mirror and loads
    "mirror_gm_id": 6.9,
    "mirror_area": 47e-12,
    "mirror_units": 8,
    "mirror_fingers": 4,
    "gate_resistor_gm": 1.4,
    "gate_resistor_width": 2e-6,
    "load_width": 4e-6,

    # input network
    "c_couple": 1e-12,
    "r_bias": 200e3,
    "rhigh_width": 0.5e-6,

    # bench
    "r_source": 100.0,
    "c_load": 200e-15,
    "data_pp": 0.3,
    "f_gain": 10e6,

    # drawing grids and the tolerance within which a drawn size counts as the tables' own
    "width_step_small": 0.05e-6,
    "width_step_large": 0.5e-6,
    "length_step": 0.05e-6,
    "resistor_step": 0.1e-6,
    "cap_step": 0.1e-6,
    "tolerance": 0.05,
}

# Whole-tap schematic at tt, set against the tables at the end
SCHEMATIC = {
    "vcm": 0.559,
    "vx0": 0.062,
    "vx1": 0.110,
    "vx2": 0.016,
    "v_out": 0.35,
    "i_supply": 3.4e-3,
    "gain": 0.84,
    "f_3db": 928e6,
}

# Kit mismatch draws of one instance: threshold (V um), current factor (um), width and length (m)
MISMATCH = {
    "nmos": {"vt": 3.9e-3, "beta": 0.005, "dw": 4e-9, "dl": 2e-9},
    "pmos": {"vt": 2.2e-3, "beta": 0.0033, "dw": 4e-9, "dl": 2e-9},
}

# Kit rppd and rhigh: sheet (ohm/sq) by corner, end resistance (ohm m), width bias (m),
# body and end temperature coefficients about 27 C. The kit applies the width bias twice,
# once in the subcircuit and again as the model's xw, and ngspice simulates both.
RESISTORS = {
    "rppd": {"sheet": {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}, "end": 35e-6, "dw": 0.006e-6,
             "tc": (170e-6, 0.4e-6), "tc_end": (-950e-6, 0.0)},
    "rhigh": {"sheet": {"typ": 1360.0, "wcs": 1700.0, "bcs": 1020.0}, "end": 80e-6, "dw": -0.04e-6,
              "tc": (-2300e-6, 2.1e-6), "tc_end": (-2300e-6, 2.1e-6)},
}
TNOM = 27.0

# Share of a saturated channel's charge that goes to the drain
PARTITION = 0.4

# Kit cap_cmim: area (F/um2) by corner and edge (F/um)
CMIM = {"area": {"typ": 1.5e-15, "wcs": 1.65e-15, "bcs": 1.35e-15}, "edge": 40e-18}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

LIBRARY = lut.DEFAULT


class SizingError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    res: str
    cap: str


def read_limits():
    if not LIMITS.is_file():
        raise SizingError(f"limits file {LIMITS} is missing")
    with LIMITS.open("rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]),
                                        entry.get("res", "typ"), entry.get("cap", "typ"))
    if NOMINAL not in corners:
        raise SizingError(f"{LIMITS} has no {NOMINAL} corner")
    rows = {entry["name"]: entry for entry in limits.get("spec", [])}
    try:
        spec = {"gain": float(rows["gain"]["min"]), "bandwidth": float(rows["bandwidth"]["min"]) * 1e6,
                "power": float(rows["power"]["max"]) * 1e-3}
    except KeyError as error:
        raise SizingError(f"{LIMITS} lacks the {error} row or its limit") from None
    return corners, spec


# Drawn netlists

def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise SizingError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def read_cell(cell):
    path = CELLS / f"{cell}.spice"
    if not path.is_file():
        raise SizingError(f"netlist {path} is missing")
    lines = []
    for line_number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.partition("$")[0].strip()
        if text.startswith("+"):
            if not lines:
                raise SizingError(f"{path}:{line_number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            lines.append((line_number, text))

    instances, inside = {}, False
    for line_number, text in lines:
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            inside = tokens[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        where = f"{path.name}:{line_number}"
        if head[0] != "x":
            raise SizingError(f"{where}: {tokens[0]} is not a subcircuit instance")
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = number(value, where)
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise SizingError(f"{where}: {tokens[0]} has no model")
        instances[tokens[0]] = {"model": plain[-1], "nodes": plain[:-1], "params": params, "where": where}
    if not instances:
        raise SizingError(f"{path}: no instances inside .subckt {cell}")
    return instances


def drawn(netlist, cell, names):
    """Model and parameters of a group of instances, which must all be the same."""
    missing = [name for name in names if name not in netlist[cell]]
    if missing:
        raise SizingError(f"cells/{cell}.spice lacks {', '.join(missing)}")
    first = netlist[cell][names[0]]
    for name in names[1:]:
        other = netlist[cell][name]
        if other["model"] != first["model"] or other["params"] != first["params"]:
            raise SizingError(f"{other['where']}: {name} differs from {names[0]}")
    return first


def units(prefix, suffixes):
    return [f"{prefix}{suffix}" for suffix in suffixes]


def network(netlist, cell, names, ends):
    """Resistance between two nets of a network of equal resistors, in units of one resistor."""
    nets = sorted({net for name in names for net in netlist[cell][name]["nodes"][:2]})
    if not set(ends) <= set(nets):
        raise SizingError(f"cells/{cell}.spice: {' '.join(names)} do not join {' and '.join(ends)}")
    index = {net: position for position, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for name in names:
        a, b = (index[net] for net in netlist[cell][name]["nodes"][:2])
        matrix[[a, b], [a, b]] += 1
        matrix[a, b] -= 1
        matrix[b, a] -= 1

    # Drive one ampere into the first net with the second held at zero
    kept = [position for position in range(len(nets)) if position != index[ends[1]]]
    drive = np.zeros(len(kept))
    drive[kept.index(index[ends[0]])] = 1.0
    try:
        voltages = np.linalg.solve(matrix[np.ix_(kept, kept)], drive)
    except np.linalg.LinAlgError:
        raise SizingError(f"cells/{cell}.spice: {' '.join(names)} leave a net floating") from None
    return float(voltages[kept.index(index[ends[0]])])


# Passives

def resistor_value(kind, length, width, corner):
    data = RESISTORS[kind]
    rise = corner.temp - TNOM
    body = data["sheet"][corner.res] * length / (width + 2 * data["dw"])
    ends = 2 * data["end"] / width
    return (body * (1 + data["tc"][0] * rise + data["tc"][1] * rise ** 2)
            + ends * (1 + data["tc_end"][0] * rise + data["tc_end"][1] * rise ** 2))


def resistor_length(kind, value, width):
    data = RESISTORS[kind]
    return (value - 2 * data["end"] / width) * (width + 2 * data["dw"]) / data["sheet"]["typ"]


def cmim_value(side_w, side_l, corner):
    w, l = side_w * 1e6, side_l * 1e6
    return CMIM["area"][corner.cap] * w * l + CMIM["edge"] * 2 * (w + l)


def cmim_side(value):
    area, edge = CMIM["area"]["typ"], CMIM["edge"]
    return (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * value)) / (2 * area) * 1e-6


def snap(value, step):
    return round(value / step) * step


def width_step(width):
    return PLAN["width_step_small"] if width < 10e-6 - 1e-12 else PLAN["width_step_large"]


# Devices

WIDE = {}


@dataclass
class Device:
    block: str
    names: str
    kind: str
    instances: list
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1
    units: int = 1
    reason: str = ""
    triode: bool = False
    factor: float = 1.0
    chosen: dict = field(default_factory=dict)
    target: str = ""
    bias: dict = field(default_factory=dict)
    shown: str = ""

    @property
    def mos(self):
        return self.kind in ("nmos", "pmos")

    @property
    def total(self):
        return self.width * self.units

    @property
    def finger(self):
        return self.width / self.fingers

    def table_finger(self):
        widest = LIBRARY.table(self.kind, NOMINAL).axes["finger"][-1]
        if self.finger > widest * (1 + 1e-9):
            WIDE[self.names] = (self.finger, widest)
            return float(widest)
        return self.finger

    def at(self, corner, vgs, vds, vsb=0.0, names=lut.QUANTITIES):
        table = LIBRARY.table(self.kind, corner)
        if self.triode:
            return table.at_small_vds(self.length, vgs, vds, vsb, self.table_finger(), names)
        return table.at(self.length, vgs, vds, vsb, self.table_finger(), names)

    def current(self, corner, vgs, vds, vsb=0.0):
        return self.at(corner, vgs, vds, vsb, ("id_w",))["id_w"] * self.total

    def bounded_current(self, corner, vgs, vds, vsb=0.0):
        """Current with the bias held inside the table, falling linearly to zero at Vds = 0.

        A solver can then step through biases where the device is off or in triode."""
        table = LIBRARY.table(self.kind, corner)
        axes = table.axes
        vgs = min(max(vgs, axes["vgs"][0]), axes["vgs"][-1])
        vsb = min(max(vsb, axes["vsb"][0]), axes["vsb"][-1])
        floor = 1e-3
        held = min(max(vds, floor), axes["vds"][-1])
        density = table.at_small_vds(self.length, vgs, held, vsb, self.table_finger(), ("id_w",))["id_w"]
        return density * self.total * (min(vds, floor) / floor if vds < floor else 1.0)

    def gate(self, corner, current, vds, vsb=0.0):
        table = LIBRARY.table(self.kind, corner)
        return table.vgs_for_current(self.length, current / self.total, vds, vsb, self.table_finger())

    def diode(self, corner, current, vsb=0.0):
        return settle(lambda vgs: self.gate(corner, current, vgs, vsb), 0.5,
                      f"{self.names} as a diode at {corner}")

    def point(self, corner):
        return self.at(corner, *self.bias[corner])

    def resistance(self, corner):
        return resistor_value(self.kind, self.length, self.width, corner) * self.factor

    def capacitance(self, corner):
        return cmim_value(self.width, self.length, corner)


def mos(block, names, netlist, cell, groups, reason, triode=False):
    """A group of devices, each made of the listed unit instances."""
    counts = {len(group) for group in groups}
    if len(counts) != 1:
        raise SizingError(f"{names}: devices with different unit counts")
    instances = [name for group in groups for name in group]
    entry = drawn(netlist, cell, instances)
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(entry["model"])
    if kind is None:
        raise SizingError(f"{entry['where']}: {entry['model']} is not an sg13_lv device")
    params = entry["params"]
    return Device(block, names, kind, instances, params["w"], params["l"], int(params.get("ng", 1)),
                  counts.pop(), reason=reason, triode=triode)


def passive(block, names, netlist, cell, instances, reason):
    entry = drawn(netlist, cell, instances)
    params = entry["params"]
    kind = entry["model"]
    if kind not in ("rppd", "rhigh", "cap_cmim"):
        raise SizingError(f"{entry['where']}: {kind} is not a kit resistor or cap_cmim")
    if kind != "cap_cmim" and params.get("b", 0) != 0:
        raise SizingError(f"{entry['where']}: bent resistors are not modelled here")
    return Device(block, names, kind, instances, params["w"], params["l"], reason=reason)


def build(netlist):
    d = {}

    # tap_input
    d["c_in"] = passive("tap_input", "Cinp Cinn", netlist, "tap_input", ["XCinp", "XCinn"], "AC coupling, 1 pF")
    d["r_in"] = passive("tap_input", "Rinp Rinn", netlist, "tap_input", ["XRinp", "XRinn"],
                        "bias to the data common mode, meant as 200 kohm, but the drawn length leaves out "
                        "the kit's width loss")

    # tap_core
    triode = [units(f"XMT{side}", "1234") for side in ("1a", "1b", "2a", "2b")]
    d["triode"] = mos("tap_core", "MT1a MT1b MT2a MT2b", netlist, "tap_core", triode,
                      "Kt 28 mA/V2 per device at 2.3 um2 a unit, L for the 2 nm length draw", triode=True)
    cascode = [units(f"XMC{side}", "1234") for side in ("1a", "1b", "2a", "2b")]
    d["cascode"] = mos("tap_core", "MC1a MC1b MC2a MC2b", netlist, "tap_core", cascode,
                       "gm/ID near 17 holds Vx against the triode gds, L 0.5 for low DIBL")
    d["replica_triode"] = mos("tap_core", "MTR1 MTR2", netlist, "tap_core", [["XMTR1"], ["XMTR2"]],
                              "one triode unit, K = 4 keeps the weight path matched to the core", triode=True)
    d["replica_cascode"] = mos("tap_core", "MCR1 MCR2", netlist, "tap_core", [["XMCR1"], ["XMCR2"]],
                               "one cascode unit at the core's current density")
    d["pair"] = mos("tap_core", "MW1 MW2", netlist, "tap_core", [units("XMW1", "ab"), units("XMW2", "ab")],
                    "long L for a low threshold, weak inversion keeps 2/gm under RS")
    d["rs"] = passive("tap_core", "RS", netlist, "tap_core", ["XRS"], "dI/I0 near 0.6 at full weight")
    d["tails"] = mos("tap_core", "MN1 MN2", netlist, "tap_core",
                     [units("XMN1", "abcdefgh"), units("XMN2", "abcdefgh")],
                     "iref unit, L 1 for output resistance at Vds near 0.15 V")
    d["tails"].shown = "MN2"
    d["weight_diode"] = mos("tap_core", "MPW1 MPW2", netlist, "tap_core", [["XMPW1"], ["XMPW2"]],
                            "wide for a low Vsg, keeps the weight pair saturated at 1.08 V")
    d["weight_copy"] = mos("tap_core", "MPR1 MPR2", netlist, "tap_core", [["XMPR1"], ["XMPR2"]],
                           "as MPW1, 1:1 into the replica stacks")
    d["c_g"] = passive("tap_core", "Cg1 Cg2", netlist, "tap_core", ["XCg1", "XCg2"],
                       "0.6 pF holds g1 against the cascodes' Cgs")

    # tap_bias
    d["unit_diode"] = mos("tap_bias", "MNB", netlist, "tap_bias", [units("XMNB", "12")],
                          "iref diode, long L so the tails copy it at low Vds")
    d["r_filter"] = passive("tap_bias", "RNB", netlist, "tap_bias", ["XRNB"],
                            "nbias filter, keeps iref noise off the tails")
    d["feed"] = mos("tap_bias", "MNR", netlist, "tap_bias", [units("XMNR", "12345678")],
                    "I0 = 4 iref for the replica stack")
    d["feed_diode"] = mos("tap_bias", "MPB", netlist, "tap_bias", [["XMPB"]], "PMOS mirror of the stack feed")
    d["feed_copy"] = mos("tap_bias", "MPT", netlist, "tap_bias", [["XMPT"]], "as MPB, into the stack top")
    d["diode"] = mos("tap_bias", "MD", netlist, "tap_bias", [["XMD"]],
                     "wide diode in weak inversion at the triode's L")
    d["rd"] = passive("tap_bias", "RD", netlist, "tap_bias", ["XRD"], "sets D and the replica Vx0")
    d["replica"] = mos("tap_bias", "MR", netlist, "tap_bias", [["XMR"]], "one triode unit, gate on vrg",
                       triode=True)
    d["ota_tail"] = mos("tap_bias", "MA5", netlist, "tap_bias", [units("XMA5", "abcd")], "OTA tail, 2 iref")
    d["ota_pair"] = mos("tap_bias", "MA1 MA2", netlist, "tap_bias", [["XMA1"], ["XMA2"]],
                        "long L for a low threshold at a 0.6 V input")
    d["ota_load"] = mos("tap_bias", "MA3 MA4", netlist, "tap_bias", [["XMA3"], ["XMA4"]], "PMOS mirror load")
    d["ota_load"].shown = "MA4"
    d["c_vcm"] = passive("tap_bias", "Cvcm", netlist, "tap_bias", ["XCvcm"],
                         "vcm decoupling, the loop's dominant pole")

    # tap_mirror
    reason = "gm/ID 6.9 for headroom, 47 um2 for the pair offset"
    d["mirror_diode"] = mos("tap_mirror", "MDP MDN", netlist, "tap_mirror",
                            [units("XMDP", "12345678"), units("XMDN", "12345678")], reason)
    d["mirror_output"] = mos("tap_mirror", "MOP MON", netlist, "tap_mirror",
                             [units("XMOP", "12345678"), units("XMON", "12345678")],
                             "same as the diode units for a 1:1 ratio")
    d["r_gate"] = passive("tap_mirror", "RGP RGN", netlist, "tap_mirror", ["XRGP", "XRGN"],
                          "1.4/gm, flattest pp transfer, peaking under 0.5 dB")

    # Loads made of unit resistors
    sides = {"outp": units("XRLP", "1234"), "outn": units("XRLN", "1234")}
    d["load"] = passive("tap_mirror", "RLP RLN", netlist, "tap_mirror", sides["outp"] + sides["outn"],
                        "0.35 V common mode, four units for 0.15% sigma")
    factors = {round(network(netlist, "tap_mirror", names, (net, "vss")), 9) for net, names in sides.items()}
    if len(factors) != 1:
        raise SizingError("cells/tap_mirror.spice: the two loads are not the same network")
    d["load"].factor = factors.pop()
    d["load"].units = len(sides["outp"])
    return d


def wire_loads(netlist):
    """Estimated wire capacitance on each net, summed over the cells."""
    loads = {}
    for instances in netlist.values():
        for entry in instances.values():
            if entry["model"] == "cparasitic":
                net = entry["nodes"][0]
                loads[net.lower()] = loads.get(net.lower(), 0.0) + entry["params"]["c"]
    return loads


def check_coverage(netlist, devices):
    claimed = {name for device in devices.values() for name in device.instances}
    for instances in netlist.values():
        for name, entry in instances.items():
            if entry["model"] != "cparasitic" and name not in claimed:
                raise SizingError(f"{entry['where']}: {name} belongs to no sized group")


# Solvers

def settle(update, start, what, count=80, tolerance=1e-7):
    value = start
    for _ in range(count):
        updated = update(value)
        if abs(updated - value) < tolerance:
            return updated
        value = updated
    raise SizingError(f"{what} did not settle in {count} steps")


def root(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-9, maxiter=200)
    except lut.OutsideTable:
        raise
    except ValueError:
        raise SizingError(f"no solution for {what} between {low:.3g} and {high:.3g}") from None


# Operating point

def solve_bias(d, corner):
    name, vdd, ref = corner.name, corner.vdd, PLAN["i_ref"]
    op = {}
    nbias = d["unit_diode"].diode(name, ref)

    # Stack feed through MNR and the PMOS mirror
    feed = settle(lambda i: d["feed"].current(name, nbias, vdd - d["feed_diode"].diode(name, i)),
                  4 * ref, f"stack feed at {name}", tolerance=1e-12)
    vsg_feed = d["feed_diode"].diode(name, feed)
    rd = d["rd"].resistance(corner)

    # Replica loop: vcm = Vx0 + I RD + Vgs(MD), with MR carrying I at Vgs = vcm
    def stack(vx, current):
        source = vx + current * rd
        vgs = d["diode"].diode(name, current, source)
        return d["replica"].current(name, source + vgs, vx) - current, source, vgs

    def delivered(current):
        vx = root(lambda v: stack(v, current)[0], 0.005, 0.3, f"bias replica Vx0 at {name}")
        _, source, vgs = stack(vx, current)
        op.update(vx0=vx, vcm=source + vgs, rd_source=source, vgs_diode=vgs)
        return d["feed_copy"].current(name, vsg_feed, vdd - op["vcm"])

    stack_current = settle(delivered, feed, f"bias loop at {name}", tolerance=1e-12)
    delivered(stack_current)
    vcm = op["vcm"]

    # OTA tail and its branches
    def tail_node(v):
        current = d["ota_tail"].current(name, nbias, v)
        vsg = d["ota_load"].diode(name, current / 2)
        return vcm - d["ota_pair"].gate(name, current / 2, vdd - vsg - v, v)
    tail = settle(tail_node, 0.2, f"OTA tail at {name}")
    i_ota = d["ota_tail"].current(name, nbias, tail)
    vsg_load = d["ota_load"].diode(name, i_ota / 2)

    op.update(nbias=nbias, i_feed=feed, i_stack=stack_current, feed_vds=vdd - vsg_feed, vsg_feed=vsg_feed,
              rd=rd, ota_tail=tail, i_ota=i_ota, vsg_ota_load=vsg_load)
    d["unit_diode"].bias[name] = (nbias, nbias, 0.0)
    d["feed"].bias[name] = (nbias, vdd - vsg_feed, 0.0)
    d["feed_diode"].bias[name] = (vsg_feed, vsg_feed, 0.0)
    d["feed_copy"].bias[name] = (vsg_feed, vdd - vcm, 0.0)
    d["diode"].bias[name] = (op["vgs_diode"], op["vgs_diode"], op["rd_source"])
    d["replica"].bias[name] = (vcm, op["vx0"], 0.0)
    d["ota_tail"].bias[name] = (nbias, tail, 0.0)
    d["ota_pair"].bias[name] = (vcm - tail, vdd - vsg_load - tail, tail)
    d["ota_load"].bias[name] = (vsg_load, vdd - vcm, 0.0)
    return op


def solve_weight(d, corner, nbias, weight, rs=None, diode=None):
    """Weight pair, split tails, RS and the PMOS diodes at one weight."""
    name, vdd = corner.name, corner.vdd
    rs = d["rs"].resistance(corner) if rs is None else rs
    diode = diode or d["weight_diode"]
    pair, tails = d["pair"], d["tails"]
    gates = (PLAN["weight_cm"] + weight / 2, PLAN["weight_cm"] - weight / 2)
    scale = 1e6

    def residual(x):
        s1, s2, d1, d2 = x
        i1 = pair.bounded_current(name, gates[0] - s1, d1 - s1, s1)
        i2 = pair.bounded_current(name, gates[1] - s2, d2 - s2, s2)
        across = (s1 - s2) / rs
        return [scale * (i1 - tails.bounded_current(name, nbias, s1) - across),
                scale * (i2 - tails.bounded_current(name, nbias, s2) + across),
                scale * (diode.bounded_current(name, vdd - d1, vdd - d1) - i1),
                scale * (diode.bounded_current(name, vdd - d2, vdd - d2) - i2)]

    start = [gates[0] - 0.33, gates[1] - 0.3, vdd - 0.55, vdd - 0.55]
    try:
        solution, info, status, message = fsolve(residual, start, full_output=True, xtol=1e-10)
    except (lut.OutsideTable, FloatingPointError) as error:
        raise SizingError(f"weight pair at {name}, weight {weight:+.2f} V: {error}") from None
    if status != 1 or max(abs(value) for value in info["fvec"]) > 1e-3:
        raise SizingError(f"weight pair at {name}, weight {weight:+.2f} V did not converge: {message}")
    s1, s2, d1, d2 = (float(value) for value in solution)
    i1 = pair.bounded_current(name, gates[0] - s1, d1 - s1, s1)
    i2 = pair.bounded_current(name, gates[1] - s2, d2 - s2, s2)
    return {"s1": s1, "s2": s2, "d1": d1, "d2": d2, "i1": i1, "i2": i2, "gates": gates, "rs": rs,
            "i_tail1": tails.bounded_current(name, nbias, s1), "i_tail2": tails.bounded_current(name, nbias, s2),
            "swing": (i1 - i2) / (i1 + i2)}


def solve_replica(d, corner, vcm, vsg):
    """Replica stack of one converter: Vx where the replica triode carries the injected current."""
    name, vdd = corner.name, corner.vdd
    state = {}

    def update(g):
        current = d["weight_copy"].current(name, vsg, vdd - g)
        vx = root(lambda x: d["replica_triode"].current(name, vcm, x) - current, 1e-4, 0.4,
                  f"replica Vx at {name} (replica out of triode)")
        state.update(current=current, vx=vx)
        return vx + d["replica_cascode"].diode(name, current, vx)

    g = settle(update, 0.45, f"replica stack at {name}")
    update(g)
    return {"g": g, "vx": state["vx"], "current": state["current"]}


def core_vx(d, corner, vcm, g, pp):
    name = corner.name

    def excess(x):
        return d["triode"].current(name, vcm, x) - d["cascode"].current(name, g - x, pp - x, x)
    return root(excess, 1e-4, min(g - 0.02, pp - 0.03), f"core Vx at {name}")


def solve_side(d, corner, vcm, g1, g2):
    """pp (and pn), the core currents into it and the output."""
    name, vdd = corner.name, corner.vdd
    state = {}

    def update(pp):
        x1, x2 = core_vx(d, corner, vcm, g1, pp), core_vx(d, corner, vcm, g2, pp)
        i1, i2 = d["triode"].current(name, vcm, x1), d["triode"].current(name, vcm, x2)
        state.update(x1=x1, x2=x2, i1=i1, i2=i2)
        return vdd - d["mirror_diode"].diode(name, i1 + i2)

    pp = settle(update, vdd - 0.6, f"pp at {name}")
    update(pp)
    return {"pp": pp, **state, "i_pp": state["i1"] + state["i2"]}


def solve_output(d, corner, pp, rl):
    name, vdd = corner.name, corner.vdd
    highest = float(LIBRARY.table("pmos", name).axes["vds"][-1])
    out = root(lambda v: d["mirror_output"].current(name, vdd - pp, vdd - v) * rl - v, max(0.01, vdd - highest),
               vdd - 0.03, f"output at {name}")
    return out, out / rl


def solve_weight_path(d, corner, bias, weight):
    vdd = corner.vdd
    pair = solve_weight(d, corner, bias["nbias"], weight)
    one = solve_replica(d, corner, bias["vcm"], vdd - pair["d1"])
    two = solve_replica(d, corner, bias["vcm"], vdd - pair["d2"])
    side = solve_side(d, corner, bias["vcm"], one["g"], two["g"])
    return pair, one, two, side


def solve(d, corner, wires):
    name, vdd = corner.name, corner.vdd
    op = solve_bias(d, corner)
    vcm = op["vcm"]
    rl = d["load"].resistance(corner)

    # Zero weight: replica and core Vx, side current, supply
    pair0, one0, two0, side0 = solve_weight_path(d, corner, op, 0.0)
    out0, i_out0 = solve_output(d, corner, side0["pp"], rl)
    supply = (2 * side0["i_pp"] + 2 * i_out0 + pair0["i1"] + pair0["i2"] + one0["current"] + two0["current"]
              + op["i_feed"] + op["i_stack"] + op["i_ota"] + PLAN["i_ref"])
    g0 = one0["g"]
    op["cascode_gm_id0"] = d["cascode"].at(name, g0 - side0["x1"], side0["pp"] - side0["x1"], side0["x1"])["gm_id"]
    op["pair_gm_id0"] = d["pair"].at(name, PLAN["weight_cm"] - pair0["s1"], pair0["d1"] - pair0["s1"],
                                     pair0["s1"])["gm_id"]
    op.update(rl=rl, vx0_core=side0["x1"], vx0_replica=one0["vx"], i_zero=(pair0["i_tail1"] + pair0["i_tail2"]) / 2,
              i_side0=side0["i_pp"], v_out0=out0, i_out0=i_out0, i_supply=supply, power=supply * vdd,
              pp0=side0["pp"], w_drain0=pair0["d1"], w_source0=pair0["s1"], i_pair0=pair0["i1"])

    # Full weight, converter 1 heavy
    pair, one, two, side = solve_weight_path(d, corner, op, PLAN["weight_full"])
    out, i_out = solve_output(d, corner, side["pp"], rl)
    op.update(swing=pair["swing"], i_heavy=one["current"], i_light=two["current"], vx1_replica=one["vx"],
              vx2_replica=two["vx"], g1=one["g"], g2=two["g"], vx1=side["x1"], vx2=side["x2"], pp=side["pp"],
              i_side=side["i_pp"], i_core1=side["i1"], i_core2=side["i2"], v_out=out, i_out=i_out,
              w_source_low=pair["s2"], w_source_high=pair["s1"], w_drain_high=pair["d1"],
              i_tail_low=pair["i_tail2"], i_pair_high=pair["i1"], i_pair_low=pair["i2"])

    # Device bias at full weight, heavy side where the margin is least
    g1 = one["g"]
    pair_high = (pair["gates"][0] - pair["s1"], pair["d1"] - pair["s1"], pair["s1"])
    d["pair"].bias[name] = pair_high
    d["tails"].bias[name] = (op["nbias"], pair["s2"], 0.0)
    d["weight_diode"].bias[name] = (vdd - pair["d1"], vdd - pair["d1"], 0.0)
    d["weight_copy"].bias[name] = (vdd - pair["d1"], vdd - g1, 0.0)
    d["replica_triode"].bias[name] = (vcm, one["vx"], 0.0)
    d["replica_cascode"].bias[name] = (g1 - one["vx"], g1 - one["vx"], one["vx"])
    d["triode"].bias[name] = (vcm, side["x1"], 0.0)
    d["cascode"].bias[name] = (g1 - side["x1"], side["pp"] - side["x1"], side["x1"])
    vsg = vdd - side["pp"]
    d["mirror_diode"].bias[name] = (vsg, vsg, 0.0)
    d["mirror_output"].bias[name] = (vsg, vdd - out, 0.0)

    # Margins
    point = d["pair"].point(name)
    op["pair_margin"] = pair_high[1] - point["vdsat"]
    op["pair_gm_gds"] = point["gm_gds"]
    op["tail_margin"] = pair["s2"] - d["tails"].point(name)["vdsat"]
    op["copy_margin"] = vdd - g1 - d["weight_copy"].point(name)["vdsat"]
    op["replica_margin"] = d["replica_triode"].point(name)["vdsat"] - one["vx"]
    op["ota_tail_margin"] = op["ota_tail"] - d["ota_tail"].point(name)["vdsat"]
    op["ota_load_margin"] = vdd - vcm - d["ota_load"].point(name)["vdsat"]
    op["feed_margin"] = vdd - vcm - d["feed_copy"].point(name)["vdsat"]
    op["feed_ratio"] = op["i_feed"] / (4 * PLAN["i_ref"])

    small_signal(d, corner, op, wires)
    return op


# Small signal at full weight

def small_signal(d, corner, op, wires):
    name = corner.name
    triode, cascode = d["triode"], d["cascode"]
    diode, output = d["mirror_diode"], d["mirror_output"]
    vcm = op["vcm"]

    # Triode devices and cascodes of both converters on pp
    branches = []
    for vx, g in ((op["vx1"], op["g1"]), (op["vx2"], op["g2"])):
        t = triode.at(name, vcm, vx)
        c = cascode.at(name, g - vx, op["pp"] - vx, vx)
        source = (c["gm_w"] + c["gmb_w"] + c["gds_w"]) * cascode.total
        c_x = (lut.drain_total(t, triode.width, triode.fingers) * triode.units
               + c["cgs_w"] * cascode.total + lut.drain_junction(c, cascode.width, cascode.fingers) * cascode.units)
        branches.append({"gm": t["gm_w"] * triode.total, "gds": t["gds_w"] * triode.total, "source": source,
                         "c_x": c_x, "c_gate": t["cgg_w"] * triode.total,
                         "c_drain": lut.drain_total(c, cascode.width, cascode.fingers) * cascode.units})
    op["a_cas_heavy"], op["a_cas_light"] = (b["source"] / (b["source"] + b["gds"]) for b in branches)

    # Input network
    c_couple = d["c_in"].capacitance(corner)
    r_bias = d["r_in"].resistance(corner)
    c_gate = branches[0]["c_gate"] + branches[1]["c_gate"] + wires.get("gp", 0.0)
    op["f_hp"] = 1 / (2 * math.pi * r_bias * (c_couple + c_gate))
    op["c_gate"] = c_gate

    # Split-gate mirror, pp and the output
    dp, oq = diode.point(name), output.point(name)
    gm_d, gds_d = dp["gm_w"] * diode.total, dp["gds_w"] * diode.total
    cgd_d, cgs_d = dp["cgd_w"] * diode.total, (dp["cgg_w"] - dp["cgd_w"]) * diode.total
    gm_o, gds_o = oq["gm_w"] * output.total, oq["gds_w"] * output.total
    cgd_o, cgs_o = oq["cgd_w"] * output.total, (oq["cgg_w"] - oq["cgd_w"]) * output.total
    drain_d = lut.drain_total(dp, diode.width, diode.fingers) * diode.units - cgd_d
    drain_o = lut.drain_total(oq, output.width, output.fingers) * output.units - cgd_o

    # The tables keep no transcapacitance. A saturated channel leaves 40% of its charge to the
    # drain, so Cdg is taken as -0.4 (Cgs - Cgd); without it the pp pole comes out 15% low.
    cdg_d = PARTITION * (dp["cgs_w"] - dp["cgd_w"]) * diode.total
    cdg_o = PARTITION * (oq["cgs_w"] - oq["cgd_w"]) * output.total
    c_pp = cgs_o + drain_d + branches[0]["c_drain"] + branches[1]["c_drain"] + wires.get("pp", 0.0)
    c_out = PLAN["c_load"] + drain_o + wires.get("outp", 0.0)
    rg = d["r_gate"].resistance(corner)
    rl = op["rl"]
    g_gate = cascode.at(name, op["g1"] - op["vx1"], op["pp"] - op["vx1"], op["vx1"])["cgs_w"] * cascode.total
    op.update(c_pp=c_pp, c_pp_gate=cgs_o + cgd_o, c_pp_cascodes=branches[0]["c_drain"] + branches[1]["c_drain"],
              c_out=c_out, rg_gm=rg * gm_d, gm_mirror=gm_d, c_g1_cascodes=2 * g_gate)

    def response(frequency):
        s = 2j * math.pi * frequency
        z_gate = 1 / (s * c_gate + 1 / r_bias)
        v_gate = z_gate / (z_gate + PLAN["r_source"] + 1 / (s * c_couple))
        core = sum(sign * b["gm"] * b["source"] / (b["source"] + b["gds"] + s * b["c_x"])
                   for sign, b in zip((1, -1), branches))
        matrix = np.array([
            [s * (c_pp + cgd_d + cgd_o) + 1 / rg + gds_d, gm_d - 1 / rg - s * (cgd_d + cdg_d), -s * cgd_o],
            [-1 / rg - s * cgd_d, 1 / rg + s * (cgs_d + cgd_d), 0],
            [gm_o - s * (cgd_o + cdg_o), 0, 1 / rl + gds_o + s * (c_out + cgd_o)],
        ], dtype=complex)
        # Each side takes half of the differential input, and the output is twice one side
        _, _, out = np.linalg.solve(matrix, np.array([core * v_gate, 0, 0], dtype=complex))
        return out

    low = abs(response(PLAN["f_gain"]))
    op["gain"] = low
    op["a_in"] = 1 / (1 + c_gate / c_couple)
    frequencies = np.logspace(math.log10(PLAN["f_gain"]), 10.5, 700)
    magnitudes = np.array([abs(response(f)) for f in frequencies]) / low
    op["peaking_db"] = 20 * math.log10(max(magnitudes.max(), 1.0))
    below = np.nonzero(magnitudes < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise SizingError(f"no -3 dB point under {frequencies[-1] / 1e9:.0f} GHz at {name}")
    index = below[0]
    f_low, f_high = frequencies[index - 1], frequencies[index]
    m_low, m_high = magnitudes[index - 1], magnitudes[index]
    fraction = (m_low - 1 / math.sqrt(2)) / (m_low - m_high)
    op["f_3db"] = f_low * (f_high / f_low) ** fraction

    # Cascode headroom at the data peak: the heavy side's pp falls by the signal swing
    peak = PLAN["data_pp"] / 2
    op["pp_swing"] = low * peak / 2 / (rl * gm_o)
    c_peak = cascode.at(name, op["g1"] - op["vx1"], op["pp"] - op["pp_swing"] - op["vx1"], op["vx1"])
    op["stack_margin"] = op["pp"] - op["pp_swing"] - op["vx1"] - c_peak["vdsat"]

    # Triode margin with the gate at its low data peak
    a_in = op["a_in"]
    t_peak = triode.at(name, vcm - a_in * PLAN["data_pp"] / 4, op["vx1"])
    op["triode_margin"] = t_peak["vdsat"] - op["vx1"]


# Sizes the tables choose

def fit_width(kind, corner, length, current, units, fingers, lookup, what, start):
    """Unit width that carries current at a density which depends on the finger width."""
    table = LIBRARY.table(kind, corner)
    narrowest, widest = float(table.axes["finger"][0]), float(table.axes["finger"][-1])
    finger = start
    for _ in range(20):
        point = lookup(min(max(finger, narrowest), widest))
        width = current / point["id_w"] / units
        updated = width / fingers
        if abs(updated - finger) < 1e-10:
            return width, point
        finger = updated
    raise SizingError(f"finger width of {what} did not settle")


def diode_lookup(kind, corner, length, gm_id, vsb, finger):
    vgs = settle(lambda vds: lut.lookup(kind, corner, length, vds, gm_id, vsb, finger, LIBRARY)["vgs"], 0.5,
                 f"{kind} diode at gm/ID {gm_id}")
    return lut.lookup(kind, corner, length, vgs, gm_id, vsb, finger, LIBRARY)


def choose(device, target, width=None, length=None, fingers=None, units=None):
    device.target = target
    device.chosen = {
        "width": device.width if width is None else snap(width, width_step(width)),
        "length": device.length if length is None else length,
        "fingers": device.fingers if fingers is None else fingers,
        "units": device.units if units is None else units,
    }


def choose_passive(device, target, length=None, width=None):
    device.target = target
    device.chosen = {"width": device.width if width is None else width,
                     "length": device.length if length is None else length}


def current_sigma(device, corner, bias):
    """Relative sigma of one device's current from the kit's per-instance draws."""
    draws = MISMATCH[device.kind]
    area = device.width * device.length * 1e12
    point = device.at(corner, *bias)
    longer = LIBRARY.table(device.kind, corner).at_small_vds(device.length * 1.02, *bias, device.table_finger(),
                                                             ("id_w",))["id_w"]
    length_sensitivity = (point["id_w"] - longer) / point["id_w"] / 0.02
    unit = math.sqrt((point["gm_id"] * draws["vt"] / math.sqrt(area)) ** 2 + (draws["beta"] / math.sqrt(area)) ** 2
                     + (length_sensitivity * draws["dl"] / device.length) ** 2
                     + (draws["dw"] / device.width) ** 2)
    return unit / math.sqrt(device.units)


def derive(d, corners, ops):
    tt = ops[NOMINAL]
    corner = corners[NOMINAL]
    name = NOMINAL
    k = PLAN["k_ratio"]

    # nbias unit as a diode at its own current
    unit = d["unit_diode"]
    width, _ = fit_width("nmos", name, PLAN["unit_l"], PLAN["i_unit"], 1, PLAN["unit_fingers"],
                         lambda f: diode_lookup("nmos", name, PLAN["unit_l"], PLAN["unit_gm_id"], 0.0, f),
                         "nbias unit", unit.finger)
    counts = {"unit_diode": PLAN["i_ref"], "tails": PLAN["i_zero"], "feed": PLAN["i_feed"],
              "ota_tail": PLAN["i_ota"]}
    for key, current in counts.items():
        choose(d[key], f"gm/ID {PLAN['unit_gm_id']} a unit at {PLAN['i_unit'] * 1e6:g} uA, "
                       f"{current * 1e6:g} uA in all",
               width, PLAN["unit_l"], PLAN["unit_fingers"], round(current / PLAN["i_unit"]))
    choose_passive(d["r_filter"], f"{PLAN['filter_r'] / 1e3:g} kohm",
                   snap(resistor_length("rppd", PLAN["filter_r"], PLAN["filter_width"]), PLAN["resistor_step"]),
                   PLAN["filter_width"])

    # Triode unit: shortest swept L that holds the length draw, then the area
    draw = MISMATCH["nmos"]["dl"] / (PLAN["length_error"] * math.sqrt(PLAN["triode_units"]))
    lengths = [float(value) for value in LIBRARY.table("nmos", name).axes["length"] if value >= draw - 1e-12]
    if not lengths:
        raise SizingError("no swept length holds the triode's length draw")
    triode_length = lengths[0]
    target = (f"{PLAN['triode_area'] * 1e12:g} um2 a unit, L for {MISMATCH['nmos']['dl'] * 1e9:g} nm "
              f"under {PLAN['length_error'] * 100:g}% a device")
    choose(d["triode"], target, PLAN["triode_area"] / triode_length, triode_length, PLAN["triode_fingers"],
           PLAN["triode_units"])
    for key in ("replica_triode", "replica"):
        choose(d[key], f"one triode unit, K = {k}", d["triode"].chosen["width"], triode_length,
               PLAN["triode_fingers"], PLAN["triode_units"] // k)

    # Cascode at its gm/ID with the core's zero-weight current and Vds
    vds = tt["pp0"] - tt["vx0_core"]
    width, _ = fit_width("nmos", name, PLAN["cascode_l"], tt["i_side0"] / 2, PLAN["cascode_units"],
                         PLAN["cascode_fingers"],
                         lambda f: lut.lookup("nmos", name, PLAN["cascode_l"], vds, PLAN["cascode_gm_id"],
                                              tt["vx0_core"], f, LIBRARY),
                         "cascode", d["cascode"].finger)
    choose(d["cascode"], f"gm/ID {PLAN['cascode_gm_id']} at {tt['i_side0'] / 2 * 1e6:.0f} uA", width,
           PLAN["cascode_l"], PLAN["cascode_fingers"], PLAN["cascode_units"])
    choose(d["replica_cascode"], f"one cascode unit, K = {k}", d["cascode"].chosen["width"], PLAN["cascode_l"],
           PLAN["cascode_fingers"], PLAN["cascode_units"] // k)

    # Weight pair at I0 and zero weight
    vds = tt["w_drain0"] - tt["w_source0"]
    width, _ = fit_width("nmos", name, PLAN["weight_l"], tt["i_pair0"], PLAN["weight_units"], PLAN["weight_fingers"],
                         lambda f: lut.lookup("nmos", name, PLAN["weight_l"], vds, PLAN["weight_gm_id"],
                                              tt["w_source0"], f, LIBRARY),
                         "weight pair", d["pair"].finger)
    choose(d["pair"], f"gm/ID {PLAN['weight_gm_id']} at I0 = {tt['i_pair0'] * 1e6:.0f} uA", width,
           PLAN["weight_l"], PLAN["weight_fingers"], PLAN["weight_units"])

    # Largest RS whose weight swing holds at every corner, with the sheet resistance of each
    def least_swing(length):
        swings = []
        for corner_name, other in corners.items():
            rs = resistor_value("rppd", length, PLAN["rs_width"], other)
            swings.append(solve_weight(d, other, ops[corner_name]["nbias"], PLAN["weight_full"], rs)["swing"])
        return min(swings) - PLAN["swing"]
    rs_length = root(least_swing, d["rs"].length / 2, d["rs"].length * 2, "RS")
    rs = resistor_value("rppd", rs_length, PLAN["rs_width"], corner)
    choose_passive(d["rs"], f"dI/I0 of {PLAN['swing']:g} at full weight at every corner, {rs / 1e3:.2f} kohm at tt",
                   snap(rs_length, PLAN["resistor_step"]), PLAN["rs_width"])

    # Narrowest weight-path PMOS that keeps the heavy weight device saturated at every corner
    chosen = None
    for width in PLAN["weight_mirror_widths"]:
        fingers = max(1, round(width / PLAN["weight_mirror_finger"]))
        trial = Device("tap_core", d["weight_diode"].names, "pmos", [], width, PLAN["weight_mirror_l"], fingers, 1)
        gains = []
        for corner_name, other in corners.items():
            result = solve_weight(d, other, ops[corner_name]["nbias"], PLAN["weight_full"], diode=trial)
            gains.append(d["pair"].at(corner_name, result["gates"][0] - result["s1"], result["d1"] - result["s1"],
                                      result["s1"])["gm_gds"])
        if min(gains) >= PLAN["weight_gm_gds"]:
            chosen = (width, fingers)
            break
    if chosen is None:
        raise SizingError("no weight-path PMOS width in the plan keeps the weight pair saturated")
    for key in ("weight_diode", "weight_copy"):
        choose(d[key], f"narrowest with the heavy weight device at gm/gds {PLAN['weight_gm_gds']:g} "
                       "at every corner", chosen[0], PLAN["weight_mirror_l"], chosen[1], 1)
    choose_passive(d["c_g"], f"{PLAN['c_g'] * 1e12:g} pF", snap(cmim_side(PLAN["c_g"]), PLAN["cap_step"]),
                   snap(cmim_side(PLAN["c_g"]), PLAN["cap_step"]))

    # Bias replica: PMOS feed, diode and RD
    width, _ = fit_width("pmos", name, PLAN["feed_l"], tt["i_feed"], 1, PLAN["feed_fingers"],
                         lambda f: diode_lookup("pmos", name, PLAN["feed_l"], PLAN["feed_gm_id"], 0.0, f),
                         "stack feed mirror", d["feed_diode"].finger)
    for key in ("feed_diode", "feed_copy"):
        choose(d[key], f"gm/ID {PLAN['feed_gm_id']} at {tt['i_feed'] * 1e6:.0f} uA", width, PLAN["feed_l"],
               PLAN["feed_fingers"], 1)
    width, _ = fit_width("nmos", name, triode_length, tt["i_stack"], 1, PLAN["diode_fingers"],
                         lambda f: diode_lookup("nmos", name, triode_length, PLAN["diode_gm_id"], tt["rd_source"], f),
                         "replica diode", d["diode"].finger)
    choose(d["diode"], f"gm/ID {PLAN['diode_gm_id']} at {tt['i_stack'] * 1e6:.0f} uA, L of the triode", width,
           triode_length, PLAN["diode_fingers"], 1)

    def replica_vx(rd):
        saved = d["rd"].length
        d["rd"].length = resistor_length("rppd", rd, d["rd"].width)
        try:
            return solve_bias(d, corner)["vx0"] - PLAN["vx0"]
        finally:
            d["rd"].length = saved
    drawn_rd = d["rd"].resistance(corner)
    rd = root(replica_vx, drawn_rd / 2, drawn_rd * 2, "RD")
    solve_bias(d, corner)
    choose_passive(d["rd"], f"Vx0 = {PLAN['vx0'] * 1e3:.0f} mV at tt, {rd / 1e3:.2f} kohm",
                   snap(resistor_length("rppd", rd, PLAN["rd_width"]), PLAN["resistor_step"]), PLAN["rd_width"])

    # OTA
    half = tt["i_ota"] / 2
    _, vds, vsb = d["ota_pair"].bias[name]
    width, _ = fit_width("nmos", name, PLAN["ota_input_l"], half, 1, PLAN["ota_input_fingers"],
                         lambda f: lut.lookup("nmos", name, PLAN["ota_input_l"], vds, PLAN["ota_input_gm_id"], vsb, f,
                                              LIBRARY),
                         "OTA pair", d["ota_pair"].finger)
    choose(d["ota_pair"], f"gm/ID {PLAN['ota_input_gm_id']} at {half * 1e6:.0f} uA", width, PLAN["ota_input_l"],
           PLAN["ota_input_fingers"], 1)
    width, _ = fit_width("pmos", name, PLAN["ota_load_l"], half, 1, PLAN["ota_load_fingers"],
                         lambda f: diode_lookup("pmos", name, PLAN["ota_load_l"], PLAN["ota_load_gm_id"], 0.0, f),
                         "OTA load", d["ota_load"].finger)
    choose(d["ota_load"], f"gm/ID {PLAN['ota_load_gm_id']} at {half * 1e6:.0f} uA", width, PLAN["ota_load_l"],
           PLAN["ota_load_fingers"], 1)
    side = snap(cmim_side(PLAN["c_vcm"]), PLAN["cap_step"])
    choose_passive(d["c_vcm"], f"{PLAN['c_vcm'] * 1e12:g} pF", side, side)

    # Output mirror: L where the gm/ID width meets the area
    current = tt["i_side0"]

    def area(length):
        width, _ = fit_width("pmos", name, length, current, PLAN["mirror_units"], PLAN["mirror_fingers"],
                             lambda f: diode_lookup("pmos", name, length, PLAN["mirror_gm_id"], 0.0, f),
                             "mirror", d["mirror_diode"].finger)
        return width * PLAN["mirror_units"] * length - PLAN["mirror_area"]
    pmos_lengths = LIBRARY.table("pmos", name).axes["length"]
    length = snap(root(area, float(pmos_lengths[0]), float(pmos_lengths[-1]), "mirror length"), PLAN["length_step"])
    width, _ = fit_width("pmos", name, length, current, PLAN["mirror_units"], PLAN["mirror_fingers"],
                         lambda f: diode_lookup("pmos", name, length, PLAN["mirror_gm_id"], 0.0, f),
                         "mirror", d["mirror_diode"].finger)
    for key in ("mirror_diode", "mirror_output"):
        choose(d[key], f"gm/ID {PLAN['mirror_gm_id']} at {current * 1e3:.2f} mA, "
                       f"{PLAN['mirror_area'] * 1e12:g} um2 a device", width, length, PLAN["mirror_fingers"],
               PLAN["mirror_units"])
    rg = PLAN["gate_resistor_gm"] / tt["gm_mirror"]
    choose_passive(d["r_gate"], f"{PLAN['gate_resistor_gm']:g}/gm = {rg:.0f} ohm",
                   snap(resistor_length("rppd", rg, PLAN["gate_resistor_width"]), PLAN["resistor_step"]),
                   PLAN["gate_resistor_width"])
    rl = PLAN["v_out_cm"] / tt["i_out0"]
    choose_passive(d["load"], f"{PLAN['v_out_cm']:g} V at {tt['i_out0'] * 1e3:.3f} mA, {rl:.0f} ohm",
                   snap(resistor_length("rppd", rl / d["load"].factor, PLAN["load_width"]), PLAN["resistor_step"]),
                   PLAN["load_width"])

    # Input network
    side = snap(cmim_side(PLAN["c_couple"]), PLAN["cap_step"])
    choose_passive(d["c_in"], f"{PLAN['c_couple'] * 1e12:g} pF", side, side)
    choose_passive(d["r_in"], f"{PLAN['r_bias'] / 1e3:g} kohm",
                   snap(resistor_length("rhigh", PLAN["r_bias"], PLAN["rhigh_width"]), PLAN["resistor_step"]),
                   PLAN["rhigh_width"])


def differs(device, corner):
    chosen = device.chosen
    if device.mos:
        return (abs(chosen["width"] - device.width) > PLAN["tolerance"] * device.width
                or abs(chosen["length"] - device.length) > 1e-9
                or chosen["fingers"] != device.fingers or chosen["units"] != device.units)
    if device.kind == "cap_cmim":
        value = cmim_value(chosen["width"], chosen["length"], corner)
        return abs(device.capacitance(corner) / value - 1) > PLAN["tolerance"]
    value = resistor_value(device.kind, chosen["length"], chosen["width"], corner)
    return abs(device.resistance(corner) / (value * device.factor) - 1) > PLAN["tolerance"]


# Report

def print_table(headers, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(header), *(len(row[i]) for row in rows)) for i, header in enumerate(headers)]
    print("  ".join(f"{header:<{width}}" for header, width in zip(headers, widths)).rstrip())
    print("  ".join("-" * width for width in widths))
    for row in rows:
        print("  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip())
    print()


def describe(device, size):
    if device.mos:
        return (f"{size['width'] * 1e6:.2f}", f"{size['length'] * 1e6:.2f}", size["fingers"], size["units"])
    if device.kind == "cap_cmim":
        return (f"{size['width'] * 1e6:.1f}", f"{size['length'] * 1e6:.1f}", "", 1)
    return (f"{size['width'] * 1e6:g}", f"{size['length'] * 1e6:.1f}", "", device.units)


def value_text(device, size, corner):
    if device.mos:
        return ""
    if device.kind == "cap_cmim":
        return f"{cmim_value(size['width'], size['length'], corner) * 1e12:.3f} pF"
    value = resistor_value(device.kind, size["length"], size["width"], corner) * device.factor
    return f"{value / 1e3:.3f} kohm"


def justification(key, device, ops, corners):
    """The figure that sets a size, at tt and at its worst corner.

    The worst corner is the one of least value for a margin and the one farthest from tt otherwise."""
    def gm_id(op, name):
        return device.point(name)["gm_id"]

    def headroom(op, name):
        return (device.bias[name][1] - device.point(name)["vdsat"]) * 1e3

    figures = {
        "triode": ("Kt mA/V2", lambda op, name: device.at(name, op["vcm"], op["vx0_core"])["gm_w"] * device.total
                   / op["vx0_core"] * 1e3, "low", 1),
        "replica_triode": ("Vdsat - Vx1 mV", lambda op, name: op["replica_margin"] * 1e3, "low", 0),
        "replica": ("Vx0 mV", lambda op, name: op["vx0"] * 1e3, "far", 1),
        "cascode": ("gm/ID at zero weight", lambda op, name: op["cascode_gm_id0"], "far", 1),
        "replica_cascode": ("gm/ID at zero weight", lambda op, name: op["cascode_gm_id0"], "far", 1),
        "pair": ("gm/ID at zero weight", lambda op, name: op["pair_gm_id0"], "far", 1),
        "tails": ("I0 uA", lambda op, name: op["i_zero"] * 1e6, "far", 1),
        "unit_diode": ("gm/ID", gm_id, "far", 1),
        "feed": ("feed uA", lambda op, name: op["i_feed"] * 1e6, "far", 1),
        "ota_tail": ("tail uA", lambda op, name: op["i_ota"] * 1e6, "far", 1),
        "weight_diode": ("weight device gm/gds", lambda op, name: op["pair_gm_gds"], "low", 1),
        "weight_copy": ("Vsd - Vdsat mV", headroom, "low", 0),
        "feed_diode": ("gm/ID", gm_id, "far", 1),
        "feed_copy": ("Vsd - Vdsat mV", headroom, "low", 0),
        "diode": ("gm/ID", gm_id, "far", 1),
        "ota_pair": ("gm/ID", gm_id, "far", 1),
        "ota_load": ("gm/ID", gm_id, "far", 1),
        "mirror_diode": ("gm/ID", gm_id, "far", 2),
        "mirror_output": ("Vsd - Vdsat mV", headroom, "low", 0),
        "rs": ("dI/I0", lambda op, name: op["swing"], "low", 3),
        "rd": ("Vx0 mV", lambda op, name: op["vx0"] * 1e3, "far", 1),
        "r_filter": ("kohm", lambda op, name: device.resistance(corners[name]) / 1e3, "far", 2),
        "r_gate": ("RG gm", lambda op, name: op["rg_gm"], "far", 2),
        "load": ("out CM V", lambda op, name: op["v_out0"], "far", 3),
        "c_g": ("Cg / Cgs of the cascodes", lambda op, name: device.capacitance(corners[name]) / op["c_g1_cascodes"],
                "low", 2),
        "c_vcm": ("pF", lambda op, name: device.capacitance(corners[name]) * 1e12, "far", 3),
        "c_in": ("a_in", lambda op, name: op["a_in"], "low", 3),
        "r_in": ("high-pass MHz", lambda op, name: op["f_hp"] / 1e6, "far", 2),
    }
    label, function, direction, digits = figures[key]
    values = {name: function(op, name) for name, op in ops.items()}
    if direction == "low":
        worst = min(values, key=values.get)
    else:
        worst = max(values, key=lambda name: abs(values[name] - values[NOMINAL]))
    return label, f"{values[NOMINAL]:.{digits}f}", f"{values[worst]:.{digits}f} {worst}"


def report(d, corners, spec, ops):
    tt = corners[NOMINAL]
    order = ["tap_input", "tap_core", "tap_bias", "tap_mirror"]
    keys = sorted(d, key=lambda key: order.index(d[key].block))

    print("Sizes as drawn (W and ng are per unit, and every unit is its own instance)\n")
    rows, reasons, notes = [], [], []
    for key in keys:
        device = d[key]
        w, l, ng, count = describe(device, device.__dict__)
        if differs(device, tt):
            cw, cl, cng, ccount = describe(device, device.chosen)
            tables = f"W {cw} L {cl}" + (f" ng {cng} x{ccount}" if device.mos else "")
            tables = f"{tables} {value_text(device, device.chosen, tt)}".rstrip()
            notes.append((device.names, tables, device.reason))
        else:
            tables = "same"
        rows.append([device.block, device.names, device.kind, w, l, ng, count, value_text(device, device.__dict__, tt),
                     tables])
        reasons.append([device.names, device.target, *justification(key, device, ops, corners)])
    print_table(["block", "devices", "type", "W um", "L um", "ng", "units", "value at tt", "tables"], rows)
    if notes:
        print("Where the tables choose another size, the netlist's is used:")
        for names, tables, reason in notes:
            print(f"  {names}: tables {tables}; {reason}")
        if WIDE:
            print("  (the devices listed at the end have fingers wider than the tables, which moves these choices)")
        print()

    print("What sets each size (a drawn value within 5% of the tables' counts as the same)\n")
    print_table(["devices", "target at tt", "figure", "tt", "worst corner"], reasons)

    print("Figures of one device at tt and at its corner of least margin")
    print("(margin is Vds - Vdsat, or Vdsat - Vds in triode; core at full weight, heavy side, "
          "and the weight tail on the low side)\n")
    rows = []
    for key in keys:
        device = d[key]
        if not device.mos:
            continue
        per_corner = {}
        for name in corners:
            vgs, vds, vsb = device.bias[name]
            point = device.point(name)
            margin = point["vdsat"] - vds if device.triode else vds - point["vdsat"]
            per_corner[name] = (point, vgs, vds, vsb, margin)
        worst = min(per_corner, key=lambda name: per_corner[name][4])
        for name in dict.fromkeys([NOMINAL, worst]):
            point, vgs, vds, vsb, margin = per_corner[name]
            rows.append([device.shown or device.names.split()[0], name, f"{point['id_w'] * device.total * 1e6:.1f}",
                         f"{vgs:.3f}", f"{vds:.3f}", f"{vsb:.3f}", f"{point['gm_id']:.1f}", f"{margin * 1e3:+.0f}",
                         f"{point['ft'] / 1e9:.2f}", f"{point['gm_gds']:.1f}",
                         f"{point['cgg_w'] * device.total * 1e15:.0f}"])
    print_table(["device", "corner", "ID uA", "Vgs", "Vds", "Vsb", "gm/ID", "margin mV", "fT GHz", "gm/gds",
                 "Cgg fF"], rows)

    name = NOMINAL
    op = ops[name]
    mirror = current_sigma(d["mirror_diode"], name, d["mirror_diode"].bias[name])
    triode = current_sigma(d["triode"], name, (op["vcm"], op["vx0_core"], 0.0))
    print(f"Current mismatch from the kit's draws at tt, one sigma: mirror pair {mirror * math.sqrt(2) * 100:.2f}%, "
          f"one triode device at zero weight {triode * 100:.2f}%\n")

    def volts(key, scale=1.0, digits=3):
        return lambda op, corner: f"{op[key] * scale:.{digits}f}"

    checks = [
        ("vdd V", lambda op, corner: f"{corner.vdd:.2f}", None, 1),
        ("nbias V", volts("nbias"), None, 1),
        ("stack feed MNR uA (4 iref = 80)", volts("i_feed", 1e6, 1), None, 1),
        ("MNR Vds V", volts("feed_vds"), None, 1),
        ("stack feed / 4 iref", volts("feed_ratio", 1, 3), None, 1),
        ("bias replica stack uA", volts("i_stack", 1e6, 1), None, 1),
        ("vcm V", volts("vcm"), None, 1),
        ("bias replica Vx0 mV", volts("vx0", 1e3, 1), None, 1),
        ("RD source V", volts("rd_source"), None, 1),
        ("OTA tail V", volts("ota_tail"), None, 1),
        ("OTA tail current uA", volts("i_ota", 1e6, 1), None, 1),
        ("OTA tail Vds - Vdsat mV", "ota_tail_margin", 0.0, 1e3),
        ("OTA load Vsd - Vdsat mV", "ota_load_margin", 0.0, 1e3),
        ("stack feed MPT Vsd - Vdsat mV", "feed_margin", 0.0, 1e3),
        ("I0 at zero weight uA", volts("i_zero", 1e6, 1), None, 1),
        ("dI/I0 at full weight", volts("swing"), None, 1),
        ("weight pair heavy Vds / Vdsat mV",
         lambda op, corner: f"{(op['w_drain_high'] - op['w_source_high']) * 1e3:.0f} / "
                            f"{(op['w_drain_high'] - op['w_source_high'] - op['pair_margin']) * 1e3:.0f}", None, 1),
        ("weight pair heavy gm/gds", "pair_gm_gds", PLAN["weight_gm_gds"], 1),
        ("weight low source mV", volts("w_source_low", 1e3, 0), None, 1),
        ("weight tail Vds - Vdsat mV", "tail_margin", 0.0, 1e3),
        ("replica current heavy / light uA",
         lambda op, corner: f"{op['i_heavy'] * 1e6:.1f} / {op['i_light'] * 1e6:.1f}", None, 1),
        ("replica Vx1 / Vx2 mV",
         lambda op, corner: f"{op['vx1_replica'] * 1e3:.1f} / {op['vx2_replica'] * 1e3:.1f}", None, 1),
        ("core Vx1 / Vx2 mV", lambda op, corner: f"{op['vx1'] * 1e3:.1f} / {op['vx2'] * 1e3:.1f}", None, 1),
        ("core / replica Vx0 mV",
         lambda op, corner: f"{op['vx0_core'] * 1e3:.1f} / {op['vx0_replica'] * 1e3:.1f}", None, 1),
        ("replica Vdsat - Vx1 mV", "replica_margin", 0.0, 1e3),
        ("triode Vdsat - Vx1 at data peak mV", "triode_margin", 0.0, 1e3),
        ("g1 / g2 V", lambda op, corner: f"{op['g1']:.3f} / {op['g2']:.3f}", None, 1),
        ("MPR Vsd - Vdsat mV", "copy_margin", 0.0, 1e3),
        ("pp V", volts("pp"), None, 1),
        ("cascode Vds - Vdsat at data peak mV", "stack_margin", 0.0, 1e3),
        ("side current zero / full weight mA",
         lambda op, corner: f"{op['i_side0'] * 1e3:.3f} / {op['i_side'] * 1e3:.3f}", None, 1),
        ("output common mode V", volts("v_out0"), None, 1),
        ("a_in", volts("a_in"), None, 1),
        ("a_cas heavy / light", lambda op, corner: f"{op['a_cas_heavy']:.2f} / {op['a_cas_light']:.2f}", None, 1),
        ("C(pp) total / cascode drains fF",
         lambda op, corner: f"{op['c_pp'] * 1e15:.0f} / {op['c_pp_cascodes'] * 1e15:.0f}", None, 1),
        ("RG gm", volts("rg_gm", 1, 2), None, 1),
        ("gain estimate V/V", "gain", spec["gain"], 1),
        ("-3 dB estimate MHz", "f_3db", spec["bandwidth"], 1e-6),
        ("peaking dB", volts("peaking_db", 1, 2), None, 1),
        ("high-pass corner MHz", volts("f_hp", 1e-6, 2), None, 1),
        ("supply current mA", volts("i_supply", 1e3, 2), None, 1),
        ("power mW (row at tt only)", "power", (0.0, spec["power"]), 1e3),
    ]
    print("Bias and budget checks (LOW or OUT marks a figure under or outside its target)\n")
    rows, low = [], []
    for label, source, target, scale in checks:
        row = [label]
        for name, corner in corners.items():
            op = ops[name]
            if target is None:
                row.append(source(op, corner))
                continue
            value = op[source]
            text = f"{value * scale:.3g}"
            low_limit, high_limit = target if isinstance(target, tuple) else (target, math.inf)
            if label.startswith("power") and name != NOMINAL:
                row.append(text)
                continue
            if not low_limit <= value <= high_limit:
                text += " OUT" if isinstance(target, tuple) else " LOW"
                bound = (f"{low_limit * scale:.3g} to {high_limit * scale:.3g}" if isinstance(target, tuple)
                         else f"{low_limit * scale:.3g}")
                low.append(f"{label} at {name}: {value * scale:.3g} against {bound}")
            row.append(text)
        rows.append(row)
    print_table(["check", *corners], rows)

    op = ops[NOMINAL]
    rows = [
        ("vcm V", f"{SCHEMATIC['vcm']:.3f}", f"{op['vcm']:.3f}"),
        ("bias replica Vx0 mV", f"{SCHEMATIC['vx0'] * 1e3:.0f}", f"{op['vx0'] * 1e3:.1f}"),
        ("core replica Vx at full weight mV", f"{SCHEMATIC['vx1'] * 1e3:.0f} / {SCHEMATIC['vx2'] * 1e3:.0f}",
         f"{op['vx1_replica'] * 1e3:.1f} / {op['vx2_replica'] * 1e3:.1f}"),
        ("output common mode V", f"{SCHEMATIC['v_out']:.2f}", f"{op['v_out0']:.3f}"),
        ("supply current mA", f"{SCHEMATIC['i_supply'] * 1e3:.1f}", f"{op['i_supply'] * 1e3:.2f}"),
        ("gain at full weight V/V", f"{SCHEMATIC['gain']:.2f}", f"{op['gain']:.3f}"),
        ("-3 dB bandwidth MHz", f"{SCHEMATIC['f_3db'] / 1e6:.0f}", f"{op['f_3db'] / 1e6:.0f}"),
    ]
    print("Whole-tap schematic at tt against the tables\n")
    print_table(["quantity", "schematic", "tables"], rows)
    return low


def main(argv):
    global LIBRARY
    parser = argparse.ArgumentParser(description="Size the tap from the gm/ID tables and check it at every corner.")
    parser.add_argument("--tables", type=Path, help=f"table directory (default {lut.TABLES.relative_to(ROOT)})")
    arguments = parser.parse_args(argv)
    if arguments.tables:
        LIBRARY = lut.Library(arguments.tables)
    try:
        corners, spec = read_limits()
        location = LIBRARY.directory.resolve()
        shown = location.relative_to(ROOT) if location.is_relative_to(ROOT) else location
        print(f"Sizing from {shown} at {NOMINAL}, checked at {', '.join(corners)}\n", flush=True)

        print("reading the drawn cells", flush=True)
        netlist = {cell: read_cell(cell) for cell in ("tap_input", "tap_core", "tap_bias", "tap_mirror")}
        devices = build(netlist)
        check_coverage(netlist, devices)
        wires = wire_loads(netlist)

        print("solving the operating point at every corner", flush=True)
        ops = {}
        for name, corner in corners.items():
            ops[name] = solve(devices, corner, wires)

        print("sizing from the tables at tt\n", flush=True)
        derive(devices, corners, ops)
        low = report(devices, corners, spec, ops)
    except (lut.TableError, lut.OutsideTable, SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if WIDE:
        print("Fingers wider than the tables (taken at the widest swept finger):")
        for device in devices.values():
            if device.names in WIDE:
                finger, widest = WIDE[device.names]
                print(f"  {device.names}: {finger * 1e6:.2f} um against {widest * 1e6:.2f} um")
        print()
    if low:
        print("Outside target:")
        for line in low:
            print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
