#!/usr/bin/env python3
# Tap device sizing from the gm/ID tables

import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sizing import lut

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tap.limits.toml"
NOMINAL = "tt"

PLAN = {
    # currents
    "i_side": 0.7e-3,
    "i_ref": 20e-6,
    "i_unit": 5e-6,
    "i_ota": 20e-6,
    "k_ratio": 10,

    # triode devices; unit counts are minimums, raised until K divides the finger count
    "vx0": 0.08,
    "vov": 0.26,
    "triode_area": 6e-12,
    "triode_lmin": 0.27e-6,
    "triode_units": 4,

    # cascodes, gm/ID searched upward for the stack margin
    "cascode_l": 0.5e-6,
    "cascode_gm_id": range(10, 23),
    "cascode_units": 4,

    # weight pair, gm/ID searched upward for the tail headroom
    "weight_full": 0.3,
    "weight_cm": 0.6,
    "weight_swing": 0.45,
    "weight_l": 1.0e-6,
    "weight_gm_id": range(12, 27),
    "weight_units": 2,
    "rs_width": 1e-6,
    "tail_vds_min": 0.1,
    "injector_l": 1.0e-6,
    "injector_gm_id": 8,
    "injector_units": 2,

    # nbias unit and replica bias
    "unit_l": 2.0e-6,
    "unit_gm_id": 18,
    "diode_gm_id": 15,
    "rd_width": 1e-6,
    "ota_input_l": 0.5e-6,
    "ota_input_gm_id": 15,
    "ota_load_l": 1.0e-6,
    "ota_load_gm_id": 8,
    "feed_l": 1.0e-6,
    "feed_gm_id": 8,

    # output mirror and loads
    "mirror_gm_id": 7,
    "mirror_area": 25e-12,
    "mirror_units": 8,
    "v_out_cm": 0.35,
    "load_width": 4e-6,
    "gate_resistor_width": 2e-6,
    "c_load": 200e-15,
    "c_wire": 15e-15,

    # input network
    "c_couple": 1e-12,
    "r_bias": 200e3,
    "rhigh_width": 0.5e-6,
    "cmim_density": 1.5e-3,

    # signal swings and margins
    "data_pp": 0.3,
    "pp_swing": 0.025,
    "vx_swing": 0.015,
    "stack_margin": 0.05,
    "triode_margin": 0.02,
    "replica_margin": 0.10,
    "copy_error": 0.05,
    "finger_min": 1e-6,
    "finger_max": 5e-6,
    "grid": 10e-9,
}

# Hand estimates of the plan, set against the tables at the end
EXPECTED = {
    "vcm_tt": 0.75,
    "ota_input_cm": (0.65, 0.85),
    "g1": (0.45, 0.55),
    "cascode_vdsat": 0.10,
    "mirror_vsg_ss_cold": 0.76,
    "triode_cgg": 100e-15,
    "a_in": (0.83, 0.85),
    "weight_source_ss_cold": 0.13,
    "pp_cap_ss_hot": 0.45e-12,
    "pp_pole_ss_hot": 1.5e9,
    "out_pole_ss_hot": 1.1e9,
    "bandwidth_ss_hot": 0.78e9,
    "gain_ss_hot": 0.75,
    "supply_current": 3.1e-3,
}

# Kit rppd and rhigh: sheet (ohm/sq) by corner, end resistance (ohm m), width bias (m),
# body temperature coefficients about 27 C
RESISTORS = {
    "rppd": {"sheet": {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}, "end": 35e-6, "dw": 0.006e-6,
             "tc": (170e-6, 0.4e-6)},
    "rhigh": {"sheet": {"typ": 1360.0, "wcs": 1700.0, "bcs": 1020.0}, "end": 80e-6, "dw": -0.04e-6,
              "tc": (-2300e-6, 2.1e-6)},
}
TNOM = 27.0


class SizingError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    res: str


@dataclass
class Device:
    block: str
    group: str
    name: str
    kind: str
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1
    units: int = 1
    region: str = ""
    reason: str = ""
    triode: bool = False
    bias: dict = field(default_factory=dict)

    @property
    def unit_width(self):
        return self.width / self.units

    @property
    def finger(self):
        return self.unit_width / self.fingers

    def at(self, corner, vgs, vds, vsb=0.0):
        return lut.bias(self.kind, corner, self.length, vgs, vds, vsb, self.finger)

    def point(self, corner):
        return self.at(corner, *self.bias[corner])

    def gate(self, corner, current, vds, vsb=0.0):
        return lut.vgs_for_current(self.kind, corner, self.length, current / self.width, vds, vsb, self.finger)

    def diode(self, corner, current, vsb=0.0):
        return settle(lambda vgs: self.gate(corner, current, vgs, vsb), 0.5, f"{self.name} as a diode at {corner}")


def read_limits():
    if not LIMITS.is_file():
        raise SizingError(f"limits file {LIMITS} is missing")
    with LIMITS.open("rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]),
                                        entry.get("res", "typ"))
    if NOMINAL not in corners:
        raise SizingError(f"{LIMITS} has no {NOMINAL} corner")
    rows = {entry["name"]: entry for entry in limits.get("spec", [])}
    try:
        spec = {"gain": float(rows["gain"]["min"]), "bandwidth": float(rows["bandwidth"]["min"]) * 1e6}
    except KeyError as error:
        raise SizingError(f"{LIMITS} lacks the {error} row or its min") from None
    return corners, spec


# Geometry

def resistor_length(kind, resistance, width):
    data = RESISTORS[kind]
    body = resistance - 2 * data["end"] / width
    return body * (width + data["dw"]) / data["sheet"]["typ"]


def resistor_value(kind, length, width, corner):
    data = RESISTORS[kind]
    rise = corner.temp - TNOM
    tc1, tc2 = data["tc"]
    body = data["sheet"][corner.res] * length / (width + data["dw"])
    return (body + 2 * data["end"] / width) * (1 + tc1 * rise + tc2 * rise ** 2)


def resistor(block, group, name, kind, value, width, reason):
    length = resistor_length(kind, value, width)
    region = f"{value / 1e3:.3g} kohm, w {width * 1e6:g} um, l {length * 1e6:.2f} um"
    return Device(block, group, name, kind, width, length, region=region, reason=reason)


def snap(value):
    grid = PLAN["grid"]
    return max(grid, round(value / grid) * grid)


def layout(total_width, units, what, ratio=1):
    """Units and fingers per unit with every finger inside the swept widths.

    With ratio above 1 the finger count is a multiple of it, so a 1/ratio replica
    can be drawn from the same fingers. Otherwise an even count is kept so that
    the drains are shared."""
    for count in range(units, units + 16):
        for fingers in range(1, 65):
            finger = total_width / (count * fingers)
            if finger > PLAN["finger_max"] * (1 + 1e-9):
                continue
            if finger < PLAN["finger_min"] * (1 - 1e-9):
                break
            if (count * fingers) % ratio:
                continue
            if ratio == 1 and fingers > 1 and fingers % 2:
                continue
            return count, fingers
    raise SizingError(f"{what}: no layout of {total_width * 1e6:.2f} um in {units} or more units "
                      f"with fingers of {PLAN['finger_min'] * 1e6:g} to {PLAN['finger_max'] * 1e6:g} um")


def fit(current, units, point_at, what, ratio=1, count=12):
    """Width that carries current at a density which depends on the finger width."""
    finger = PLAN["finger_max"]
    for _ in range(count):
        point = point_at(finger)
        total = current / point["id_w"]

        # Retry at the narrowest finger before giving up on a small device
        if total < PLAN["finger_min"] * units and finger > PLAN["finger_min"]:
            finger = PLAN["finger_min"]
            continue
        units_used, fingers = layout(total, units, what, ratio)
        updated = snap(total / (units_used * fingers))
        if abs(updated - finger) <= PLAN["grid"] / 2:
            return point, units_used, fingers, updated
        finger = updated
    raise SizingError(f"finger width of {what} did not settle in {count} steps")


def transistor(block, group, name, kind, length, units, fingers, finger, **extra):
    return Device(block, group, name, kind, finger * fingers * units, length, fingers, units, **extra)


# Solvers over the tables

def settle(update, start, what, count=60):
    value = start
    for _ in range(count):
        updated = update(value)
        if abs(updated - value) < 1e-7:
            return updated
        value = updated
    raise SizingError(f"{what} did not settle in {count} steps")


def bisect(function, low, high, what, count=60):
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise SizingError(f"no solution for {what} between {low:.3g} and {high:.3g}")
    for _ in range(count):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return 0.5 * (low + high)


def diode_lookup(kind, corner, length, gm_id, vsb=0.0, finger=None):
    vgs = settle(lambda vds: lut.lookup(kind, corner, length, vds, gm_id, vsb, finger)["vgs"], 0.5,
                 f"{kind} diode at gm/ID {gm_id}")
    return lut.lookup(kind, corner, length, vgs, gm_id, vsb, finger)


def triode_vds(device, corner, vgs, current):
    def excess(vds):
        return device.at(corner, vgs, vds)["id_w"] * device.width - current
    return bisect(excess, 0.025, 0.4, f"{device.name} Vds at {current * 1e6:.1f} uA ({corner})")


def linear_vt(device, corner, vds=0.05):
    """Threshold from the maximum-gm tangent of ID(Vgs) at small Vds."""
    gates = lut.DEFAULT.table(device.kind, corner).axes["vgs"]
    points = [device.at(corner, float(vgs), vds) for vgs in gates[1:-1]]
    best = max(points, key=lambda point: point["gm_w"])
    return best["vgs"] - best["id_w"] / best["gm_w"] - vds / 2


def grid_lengths(kind, minimum=0.0):
    return [float(length) for length in lut.DEFAULT.table(kind, NOMINAL).axes["length"]
            if length >= minimum - 1e-12]


# tap_mirror

def size_mirror(plan, corners):
    choices = []
    for length in grid_lengths("pmos"):
        point, units, fingers, finger = fit(
            plan["i_side"], plan["mirror_units"],
            lambda f, length=length: diode_lookup("pmos", NOMINAL, length, plan["mirror_gm_id"], 0.0, f),
            "mirror")
        width = finger * fingers * units
        choices.append((abs(width * length - plan["mirror_area"]), length, units, fingers, finger, point))
    _, length, units, fingers, finger, point = min(choices)

    region = f"gm/ID {plan['mirror_gm_id']}"
    diode = transistor("tap_mirror", "split-gate mirror", "MPD1 MPD2", "pmos", length, units, fingers, finger,
                       region=region,
                       reason=f"diode side, W*L nearest {plan['mirror_area'] * 1e12:.0f} um2 on the L grid")
    output = transistor("tap_mirror", "split-gate mirror", "MPO1 MPO2", "pmos", length, units, fingers, finger,
                        region=region, reason="output side, gate on pp, matched to the diode")
    gate = resistor("tap_mirror", "split-gate mirror", "RG1 RG2", "rppd", 1 / (point["gm_w"] * diode.width),
                    plan["gate_resistor_width"], "feeds the diode's gate from pp, near 1/gm")
    load = resistor("tap_mirror", "loads", "RL1 RL2", "rppd", plan["v_out_cm"] / plan["i_side"],
                    plan["load_width"], "output load to vss at the 0.35 V common mode")

    ops = {}
    for corner in corners.values():
        vsg = diode.diode(corner.name, plan["i_side"])
        rl = resistor_value("rppd", load.length, load.width, corner)
        vout = plan["i_side"] * rl
        ops[corner.name] = {"vsg": vsg, "pp": corner.vdd - vsg, "rl": rl, "vout": vout}
        diode.bias[corner.name] = (vsg, vsg, 0.0)
        output.bias[corner.name] = (vsg, corner.vdd - vout, 0.0)
    return {"diode_p": diode, "output": output, "gate": gate, "load_r": load}, ops


# Core triode devices

def size_triode(plan):
    """Triode device at gm/ID = 1/(Vov - Vx0/2) and Vds = Vx0, so that Kt = gm/Vx0."""
    current = plan["i_side"] / 2
    gm_id = 1 / (plan["vov"] - plan["vx0"] / 2)
    choices = []
    for length in grid_lengths("nmos", plan["triode_lmin"]):
        point, units, fingers, finger = fit(
            current, plan["triode_units"],
            lambda f, length=length: lut.lookup("nmos", NOMINAL, length, plan["vx0"], gm_id, 0.0, f),
            "triode device", ratio=plan["k_ratio"])
        width = finger * fingers * units
        choices.append((abs(width * length - plan["triode_area"]), length, units, fingers, finger, point))
    _, length, units, fingers, finger, point = min(choices)
    kt = point["gm_w"] * finger * fingers * units / plan["vx0"]
    return transistor("tap_core", "triode devices", "MT1a MT1b MT2a MT2b", "nmos", length, units, fingers, finger,
                      triode=True, region=f"triode, Vds {plan['vx0']:.2f} V, Vov {plan['vov']:.2f} V",
                      reason=f"{current * 1e3:.2f} mA at Kt {kt * 1e3:.1f} mA/V2, W*L nearest "
                             f"{plan['triode_area'] * 1e12:.0f} um2, {units} units so 1/K is whole fingers"), point


# tap_bias


def feed_current(plan, corner, vcm, copy, feed):
    """Current that MNF and MPF deliver into the stack top at vcm."""
    name = corner.name
    vnb = copy.diode(name, plan["i_ref"])

    def copied(current):
        vsg = feed.diode(name, current)
        return copy.at(name, vnb, corner.vdd - vsg)["id_w"] * copy.width
    current = settle(copied, plan["i_ref"], f"stack feed copy at {name}")
    vsg = feed.diode(name, current)
    delivered = feed.at(name, vsg, corner.vdd - vcm)["id_w"] * feed.width
    return delivered, vsg, vnb


def size_bias(plan, corners, triode, point_t):
    ref = plan["i_ref"]
    typical = corners[NOMINAL]
    vcm = point_t["vgs"]
    length_t = triode.length

    # nbias unit current source, repeated for every mirror
    point_u, _, unit_fingers, unit_finger = fit(
        plan["i_unit"], 1, lambda f: diode_lookup("nmos", NOMINAL, plan["unit_l"], plan["unit_gm_id"], 0.0, f),
        "nbias unit")

    def unit_group(block, group, name, current, reason):
        units = round(current / plan["i_unit"])
        if abs(units * plan["i_unit"] - current) > 1e-12:
            raise SizingError(f"{name}: {current * 1e6:.2f} uA is no multiple of the "
                              f"{plan['i_unit'] * 1e6:g} uA unit")
        return transistor(block, group, name, "nmos", plan["unit_l"], units, unit_fingers, unit_finger,
                          region=f"gm/ID {plan['unit_gm_id']}", reason=reason)

    reference = unit_group("tap_bias", "iref mirrors", "MNB", ref,
                           f"diode on iref making nbias, {plan['i_unit'] * 1e6:g} uA units")
    copy = unit_group("tap_bias", "iref mirrors", "MNF", ref, "copy of iref for the stack feed")
    ota_tail = unit_group("tap_bias", "OTA", "MNT", plan["i_ota"],
                          f"OTA tail of {plan['i_ota'] * 1e6:.0f} uA from nbias")
    i_zero = plan["i_side"] / 2 / plan["k_ratio"]
    tails = unit_group("tap_core", "weight pair", "MWT1 MWT2", i_zero, f"split tails of I0 = {i_zero * 1e6:.0f} uA")
    _, units, fingers, finger = fit(ref, 1, lambda f: diode_lookup("pmos", NOMINAL, plan["feed_l"],
                                                                   plan["feed_gm_id"], 0.0, f), "feed")
    feed = transistor("tap_bias", "iref mirrors", "MPF1 MPF2", "pmos", plan["feed_l"], units, fingers, finger,
                      region=f"gm/ID {plan['feed_gm_id']}", reason="PMOS 1:1 sourcing the iref copy into the stack top")

    # Replica triode at the core's operating point, narrow-width effect included
    _, units, fingers, finger = fit(ref, 1, lambda f: lut.bias("nmos", NOMINAL, length_t, vcm, plan["vx0"], 0.0, f),
                                    "bias replica")
    replica = transistor("tap_bias", "replica stack", "MTB", "nmos", length_t, units, fingers, finger, triode=True,
                         region="triode, Vds = Vx0",
                         reason=f"carries {ref * 1e6:.0f} uA at the core's Vgs and Vx0 at tt")

    # Near-threshold diode at the triode's L, then RD closes vcm = Vx0 + iref RD + Vgs
    def diode_fit(source):
        return fit(ref, 1, lambda f: diode_lookup("nmos", NOMINAL, length_t, plan["diode_gm_id"], source, f),
                   "bias diode")
    source = settle(lambda s: vcm - diode_fit(s)[0]["vgs"], plan["vx0"] + 0.18, "bias diode source")
    _, units, fingers, finger = diode_fit(source)
    diode = transistor("tap_bias", "replica stack", "MDB", "nmos", length_t, units, fingers, finger,
                       region=f"gm/ID {plan['diode_gm_id']}",
                       reason="diode at the triode's L, so its threshold tracks the triode's")
    rd_value = (source - plan["vx0"]) / ref
    if rd_value <= 0:
        raise SizingError(f"RD comes out at {rd_value:.0f} ohm, the diode's Vgs exceeds vcm - Vx0")
    rd = resistor("tap_bias", "replica stack", "RD", "rppd", rd_value, plan["rd_width"],
                  f"D = iref RD + Vgs(MDB) - Vt near {plan['vov'] - plan['vx0']:.2f} V at tt")

    # Five-transistor OTA with its inputs at vcm
    point_l, units, fingers, finger = fit(plan["i_ota"] / 2, 1, lambda f: diode_lookup(
        "pmos", NOMINAL, plan["ota_load_l"], plan["ota_load_gm_id"], 0.0, f), "OTA load")
    load = transistor("tap_bias", "OTA", "ML1 ML2", "pmos", plan["ota_load_l"], units, fingers, finger,
                      region=f"gm/ID {plan['ota_load_gm_id']}", reason="PMOS mirror load")
    drain = typical.vdd - point_l["vgs"]

    def pair_fit(tail):
        return fit(plan["i_ota"] / 2, 1, lambda f: lut.lookup("nmos", NOMINAL, plan["ota_input_l"], drain - tail,
                                                              plan["ota_input_gm_id"], tail, f), "OTA input")
    tail = settle(lambda t: vcm - pair_fit(t)[0]["vgs"], 0.25, "OTA tail")
    _, units, fingers, finger = pair_fit(tail)
    pair = transistor("tap_bias", "OTA", "MI1 MI2", "nmos", plan["ota_input_l"], units, fingers, finger,
                      region=f"gm/ID {plan['ota_input_gm_id']}", reason="NMOS input pair, both inputs at vcm")

    # Solve the replica loop at every corner: vcm = Vx0 + iref RD + Vgs(MDB). The stack takes
    # exactly iref here, as the plan draws it, and the MNF/MPF copy error is reported apart.
    ops = {}
    for name, corner in corners.items():
        rd_corner = resistor_value("rppd", rd.length, rd.width, corner)

        def stack(vx, name=name, rd_corner=rd_corner):
            source = vx + ref * rd_corner
            vgs = diode.diode(name, ref, source)
            current = replica.at(name, source + vgs, vx)["id_w"] * replica.width
            return current - ref, source, vgs

        vx0 = bisect(lambda vx: stack(vx)[0], 0.03, 0.25, f"bias loop at {name}")
        _, source, vgs_d = stack(vx0)
        vcm_corner = source + vgs_d
        delivered, vsg_feed, vnb = feed_current(plan, corner, vcm_corner, copy, feed)
        vt = linear_vt(triode, name)
        vsg_load = load.diode(name, plan["i_ota"] / 2)

        def tail_voltage(tail, name=name, corner=corner, vcm_corner=vcm_corner, vsg_load=vsg_load):
            return vcm_corner - pair.gate(name, plan["i_ota"] / 2, corner.vdd - vsg_load - tail, tail)
        tail = settle(tail_voltage, 0.25, f"OTA tail at {name}")

        ops[name] = {"vx0": vx0, "vcm": vcm_corner, "vt": vt, "vov": vcm_corner - vt, "d": vcm_corner - vt - vx0,
                     "rd": rd_corner, "vnb": vnb, "ota_tail": tail, "i_feed": delivered,
                     "feed_error": delivered / ref - 1}
        replica.bias[name] = (vcm_corner, vx0, 0.0)
        diode.bias[name] = (vgs_d, vgs_d, source)
        reference.bias[name] = (vnb, vnb, 0.0)
        copy.bias[name] = (vnb, corner.vdd - vsg_feed, 0.0)
        feed.bias[name] = (vsg_feed, corner.vdd - vcm_corner, 0.0)
        pair.bias[name] = (vcm_corner - tail, corner.vdd - vsg_load - tail, tail)
        load.bias[name] = (vsg_load, corner.vdd - vcm_corner, 0.0)
        ota_tail.bias[name] = (vnb, tail, 0.0)

    devices = {"replica": replica, "diode": diode, "rd": rd, "ota_pair": pair, "ota_load": load, "ota_tail": ota_tail,
               "reference": reference, "copy": copy, "feed": feed, "tails": tails}
    return devices, ops


# tap_core

def weight_corner(plan, corner, bias_op, pair, rs_length, injector, tails, i_zero):
    name = corner.name
    rs = resistor_value("rppd", rs_length, plan["rs_width"], corner)
    gate_low = plan["weight_cm"] - plan["weight_full"] / 2

    # Zero weight: both devices at I0 with the gate at the weight common mode
    drain = corner.vdd - injector.diode(name, i_zero)
    source = settle(lambda s: plan["weight_cm"] - pair.gate(name, i_zero, drain - s, s), 0.2,
                    f"weight source at {name}")
    gm = pair.at(name, plan["weight_cm"] - source, drain - source, source)["gm_w"] * pair.width
    delta = plan["weight_full"] / (2 * rs + 2 / gm)

    # Full weight: the low side carries I0 - dI with its gate 150 mV down
    vsg_heavy = injector.diode(name, i_zero + delta)
    drain_low = corner.vdd - injector.diode(name, i_zero - delta)
    low = settle(lambda s: gate_low - pair.gate(name, i_zero - delta, drain_low - s, s), 0.15,
                 f"weight low source at {name}")
    tail = tails.at(name, bias_op["vnb"], low)
    return {"rs": rs, "delta": delta, "swing": delta / i_zero, "w_source_low": low, "w_gate_low": gate_low,
            "i_tail_zero": tails.at(name, bias_op["vnb"], source)["id_w"] * tails.width,
            "i_tail_low": tail["id_w"] * tails.width, "w_drain_low": drain_low, "vsg_heavy": vsg_heavy,
            "tail_margin": low - tail["vdsat"]}


def size_core(plan, corners, triode, tails, bias_ops, mirror_ops):
    k = plan["k_ratio"]
    i_core = plan["i_side"] / 2
    i_zero = i_core / k

    _, units, fingers, finger = fit(i_zero, plan["injector_units"], lambda f: diode_lookup(
        "pmos", NOMINAL, plan["injector_l"], plan["injector_gm_id"], 0.0, f), "injector")
    injector = transistor("tap_core", "weight injectors", "MPI1d MPI1o MPI2d MPI2o", "pmos", plan["injector_l"],
                          units, fingers, finger, region=f"gm/ID {plan['injector_gm_id']}",
                          reason="1:1 mirrors of the weight currents into the replica stacks")

    # Weight pair: lowest gm/ID whose low-side source clears the tail at every corner
    drain_tt = corners[NOMINAL].vdd - injector.diode(NOMINAL, i_zero)
    chosen = None
    for gm_id in plan["weight_gm_id"]:
        def pair_fit(source, gm_id=gm_id):
            return fit(i_zero, plan["weight_units"], lambda f: lut.lookup(
                "nmos", NOMINAL, plan["weight_l"], drain_tt - source, gm_id, source, f), "weight pair")
        try:
            source = settle(lambda s: plan["weight_cm"] - pair_fit(s)[0]["vgs"], 0.25, "weight source")
            point, units, fingers, finger = pair_fit(source)
        except lut.OutsideTable:
            continue
        pair = transistor("tap_core", "weight pair", "MW1 MW2", "nmos", plan["weight_l"], units, fingers, finger,
                          region=f"gm/ID {gm_id}", reason=f"lowest gm/ID whose low source stays >= "
                                                          f"{plan['tail_vds_min']:.2f} V at every corner")
        rs_value = (plan["weight_full"] / (plan["weight_swing"] * i_zero) - 2 / (point["gm_w"] * pair.width)) / 2
        rs_length = resistor_length("rppd", rs_value, plan["rs_width"])
        results = {name: weight_corner(plan, corner, bias_ops[name], pair, rs_length, injector, tails, i_zero)
                   for name, corner in corners.items()}
        chosen = (pair, rs_value, results)
        if min(result["w_source_low"] for result in results.values()) >= plan["tail_vds_min"]:
            break
    if chosen is None:
        raise SizingError("no weight-pair gm/ID in the plan's range lies inside the tables")
    pair, rs_value, weight_ops = chosen
    rs = resistor("tap_core", "weight pair", "RS1 RS2", "rppd", rs_value, plan["rs_width"],
                  f"in series between the sources, dI/I0 = {plan['weight_swing']:.2f} at full weight")

    # Replicas share the core's fingers, so K holds whatever the narrow-width effect
    replica_t = Device("tap_core", "replica stacks", "MTR1 MTR2", "nmos", triode.width / k, triode.length,
                       triode.units * triode.fingers // k, 1, triode=True, region="triode, gate at vcm",
                       reason=f"1/K of a core triode device from the same fingers, K = {k}")

    # Replica currents and drain voltages at full weight
    ops = {}
    for name in corners:
        op = {**bias_ops[name], **mirror_ops[name], **weight_ops[name]}
        op["i_heavy"] = i_zero * (1 + op["swing"])
        op["i_light"] = i_zero * (1 - op["swing"])
        op["vx1"] = triode_vds(replica_t, name, op["vcm"], op["i_heavy"])
        op["vx2"] = triode_vds(replica_t, name, op["vcm"], op["i_light"])
        kt = replica_t.at(name, op["vcm"], op["vx0"])["gm_w"] * replica_t.width / op["vx0"]
        op["replica_margin"] = 1 - op["i_heavy"] / (kt * op["vov"] ** 2 / 2)
        ops[name] = op

    # Cascodes: lowest gm/ID that keeps the stack margin at the data peak at every corner
    trail = []
    vds_tt = mirror_ops[NOMINAL]["pp"] - plan["vx0"]
    for gm_id in plan["cascode_gm_id"]:
        point, units, fingers, finger = fit(i_core, plan["cascode_units"], lambda f, gm_id=gm_id: lut.lookup(
            "nmos", NOMINAL, plan["cascode_l"], vds_tt, gm_id, plan["vx0"], f), "cascode", ratio=k)
        cascode = transistor("tap_core", "cascodes", "MC1a MC1b MC2a MC2b", "nmos", plan["cascode_l"], units,
                             fingers, finger, region=f"gm/ID {gm_id}",
                             reason=f"lowest gm/ID with {plan['stack_margin'] * 1e3:.0f} mV stack margin "
                                    "at every corner, 1/K is whole fingers")
        margins = {}
        for name in corners:
            op = ops[name]
            vds = op["pp"] - plan["pp_swing"] - op["vx1"] - plan["vx_swing"]
            vgs = cascode.gate(name, k * op["i_heavy"], vds, op["vx1"])
            margins[name] = vds - cascode.at(name, vgs, vds, op["vx1"])["vdsat"]
        drain = lut.drain_total(point, cascode.unit_width, cascode.fingers) * cascode.units
        trail.append((gm_id, cascode, point["vdsat"], drain, margins))
        if min(margins.values()) >= plan["stack_margin"]:
            break
    gm_id_c, cascode, _, _, margins_c = trail[-1]
    replica_c = Device("tap_core", "replica stacks", "MCR1 MCR2", "nmos", cascode.width / k, cascode.length,
                       cascode.units * cascode.fingers // k, 1, region=f"diode, gm/ID {gm_id_c}",
                       reason="1/K of a core cascode from the same fingers, diode on g1/g2")

    # Device operating points, heavy side at full weight
    for name, corner in corners.items():
        op = ops[name]
        op["stack_margin"] = margins_c[name]
        vds_c = op["pp"] - op["vx1"]
        vgs_c = cascode.gate(name, k * op["i_heavy"], vds_c, op["vx1"])
        vgs_r = replica_c.diode(name, op["i_heavy"], op["vx1"])
        op["g1"] = op["vx1"] + vgs_r
        op["pp_g1"] = op["pp"] - op["g1"]
        triode.bias[name] = (op["vcm"], op["vx1"], 0.0)
        cascode.bias[name] = (vgs_c, vds_c, op["vx1"])
        replica_t.bias[name] = (op["vcm"], op["vx1"], 0.0)
        replica_c.bias[name] = (vgs_r, vgs_r, op["vx1"])
        pair.bias[name] = (op["w_gate_low"] - op["w_source_low"], op["w_drain_low"] - op["w_source_low"],
                           op["w_source_low"])
        tails.bias[name] = (op["vnb"], op["w_source_low"], 0.0)
        injector.bias[name] = (op["vsg_heavy"], corner.vdd - op["g1"], 0.0)
        op["injector_margin"] = corner.vdd - op["g1"] - injector.point(name)["vdsat"]

    devices = {"triode": triode, "cascode": cascode, "pair": pair, "rs": rs, "injector": injector,
               "replica_t": replica_t, "replica_c": replica_c}
    return devices, ops, trail


# tap_input

def size_input(plan):
    side = math.sqrt(plan["c_couple"] / plan["cmim_density"])
    cap = Device("tap_input", "coupling", "C1 C2", "cap_cmim", side, side, 1, 1,
                 region=f"{plan['c_couple'] * 1e12:g} pF, {side * 1e6:.2f} x {side * 1e6:.2f} um",
                 reason="AC coupling of the data")
    bias = resistor("tap_input", "coupling", "R1 R2", "rhigh", plan["r_bias"], plan["rhigh_width"],
                    "data bias from vcm, high-pass corner near 0.8 MHz")
    return {"cap": cap, "bias": bias}


# Budgets across the blocks

def budget(plan, corners, devices, ops):
    triode, cascode = devices["triode"], devices["cascode"]
    diode, output = devices["diode_p"], devices["output"]
    for name, corner in corners.items():
        op = ops[name]
        vcm = op["vcm"]

        # Input divider against two triode gates on each data input
        gate = sum(triode.at(name, vcm, vx)["cgg_w"] * triode.width for vx in (op["vx1"], op["vx2"]))
        op["a_in"] = plan["c_couple"] / (plan["c_couple"] + gate)
        op["triode_margin"] = op["vov"] - plan["data_pp"] / 4 * op["a_in"] - op["vx1"]
        r_bias = resistor_value("rhigh", devices["bias"].length, devices["bias"].width, corner)
        op["f_hp"] = 1 / (2 * math.pi * r_bias * plan["c_couple"])

        # Gain: each side takes one heavy and one light triode device, each behind its cascode
        transconductance, c_cascode = 0.0, 0.0
        sides = ((1, op["vx1"], op["i_heavy"], "heavy"), (-1, op["vx2"], op["i_light"], "light"))
        for sign, vx, current, label in sides:
            t = triode.at(name, vcm, vx)
            vds = op["pp"] - vx
            c = cascode.at(name, cascode.gate(name, plan["k_ratio"] * current, vds, vx), vds, vx)
            a_cas = 1 / (1 + t["gds_w"] * triode.width / ((c["gm_w"] + c["gmb_w"]) * cascode.width))
            op[f"a_cas_{label}"] = a_cas
            transconductance += sign * t["gm_w"] * triode.width * a_cas
            c_cascode += lut.drain_total(c, cascode.unit_width, cascode.fingers) * cascode.units
        op["gain"] = op["a_in"] * op["rl"] * transconductance

        # Poles at pp and at the output
        d, o = diode.point(name), output.point(name)
        miller = o["cgd_w"] * output.width * o["gm_w"] * output.width * op["rl"]
        op["c_pp_gate"] = o["cgg_w"] * output.width + miller
        op["c_pp_cascode"] = c_cascode
        op["c_pp_diode"] = lut.drain_total(d, diode.unit_width, diode.fingers) * diode.units
        op["c_pp"] = op["c_pp_gate"] + op["c_pp_cascode"] + op["c_pp_diode"] + plan["c_wire"]
        op["f_pp"] = d["gm_w"] * diode.width / (2 * math.pi * op["c_pp"])
        op["c_out"] = (plan["c_load"] + plan["c_wire"]
                       + lut.drain_total(o, output.unit_width, output.fingers) * output.units)
        op["f_out"] = 1 / (2 * math.pi * op["rl"] * op["c_out"])
        a, b = op["f_pp"] ** 2, op["f_out"] ** 2
        op["f_3db"] = math.sqrt((-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b)) / 2)

        # Currents that the mirrors actually deliver at their own Vds
        op["i_ota"] = devices["ota_tail"].point(name)["id_w"] * devices["ota_tail"].width
        op["i_supply"] = (2 * (plan["i_side"] + o["id_w"] * output.width) + 4 * op["i_tail_zero"]
                          + 2 * op["i_feed"] + op["i_ota"])


# Report

def figures(device, corner):
    vgs, vds, vsb = device.bias[corner]
    point = device.point(corner)
    margin = point["vdsat"] - vds if device.triode else vds - point["vdsat"]
    return {"id": point["id_w"] * device.width,
            "vgs": vgs, "vds": vds, "vsb": vsb, "gm_id": point["gm_id"], "margin": margin,
            "ft": point["ft"], "gm_gds": point["gm_gds"], "cgg": point["cgg_w"] * device.width}


def print_table(headers, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(header), *(len(row[i]) for row in rows)) for i, header in enumerate(headers)]
    print("  ".join(f"{header:<{width}}" for header, width in zip(headers, widths)).rstrip())
    print("  ".join("-" * width for width in widths))
    for row in rows:
        print("  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip())
    print()


def report(plan, corners, spec, devices, ops, trail):
    print("Sizes (W and ng are per unit, and every unit is its own instance)\n")
    order = ["tap_input", "tap_core", "tap_bias", "tap_mirror"]
    devices = dict(sorted(devices.items(), key=lambda item: order.index(item[1].block)))
    rows = []
    for device in devices.values():
        if device.kind in ("nmos", "pmos"):
            rows.append([device.block, device.group, device.name, device.kind, f"{device.unit_width * 1e6:.2f}",
                         f"{device.length * 1e6:.2f}", device.fingers, device.units, device.region, device.reason])
        else:
            rows.append([device.block, device.group, device.name, device.kind, "", "", "", device.units,
                         device.region, device.reason])
    print_table(["block", "group", "device", "type", "W um", "L um", "ng", "units", "region", "reason"], rows)

    print("Figures of one device at tt and at its corner of least margin")
    print("(margin is Vds - Vdsat, or Vdsat - Vds in triode; core devices at full weight, heavy side)\n")
    rows = []
    for device in devices.values():
        if device.kind not in ("nmos", "pmos"):
            continue
        per_corner = {name: figures(device, name) for name in corners}
        worst = min(per_corner, key=lambda name: per_corner[name]["margin"])
        for name in dict.fromkeys([NOMINAL, worst]):
            f = per_corner[name]
            rows.append([device.name.split()[0], name, f"{f['id'] * 1e6:.1f}", f"{f['vgs']:.3f}", f"{f['vds']:.3f}",
                         f"{f['vsb']:.3f}", f"{f['gm_id']:.1f}", f"{f['margin'] * 1e3:+.0f}",
                         f"{f['ft'] / 1e9:.2f}", f"{f['gm_gds']:.1f}", f"{f['cgg'] * 1e15:.0f}"])
    print_table(["device", "corner", "ID uA", "Vgs", "Vds", "Vsb", "gm/ID", "margin mV", "fT GHz", "gm/gds",
                 "Cgg fF"], rows)

    print("Cascode search at tt (stack margin at the data peak, every corner)\n")
    rows = [[gm_id, f"{cascode.width * 1e6:.0f}", f"{vdsat:.3f}", f"{drain * 1e15:.0f}",
             *(f"{margins[name] * 1e3:+.0f}" for name in corners)]
            for gm_id, cascode, vdsat, drain, margins in trail]
    print_table(["gm/ID", "W um", "Vdsat tt", "Cdd fF", *(f"{name} mV" for name in corners)], rows)

    def volts(key, scale=1.0, digits=3):
        return lambda op, corner: f"{op[key] * scale:.{digits}f}"

    checks = [
        ("vdd V", lambda op, corner: f"{corner.vdd:.2f}", None, 1),
        ("vcm V", volts("vcm"), None, 1),
        ("Vx0 mV", volts("vx0", 1e3, 1), None, 1),
        ("Vt linear V", volts("vt"), None, 1),
        ("D = vcm - Vt - Vx0 mV", volts("d", 1e3, 0), None, 1),
        ("dI/I0 at full weight", volts("swing"), None, 1),
        ("Vx1 / Vx2 mV", lambda op, corner: f"{op['vx1'] * 1e3:.0f} / {op['vx2'] * 1e3:.0f}", None, 1),
        ("triode margin mV", "triode_margin", plan["triode_margin"], 1e3),
        ("replica margin", "replica_margin", plan["replica_margin"], 1),
        ("pp V", volts("pp"), None, 1),
        ("g1 V", volts("g1"), None, 1),
        ("pp - g1 mV", volts("pp_g1", 1e3, 0), None, 1),
        ("stack margin mV", "stack_margin", plan["stack_margin"], 1e3),
        ("injector Vsd - Vdsat mV", "injector_margin", 0.0, 1e3),
        ("weight low source mV", "w_source_low", plan["tail_vds_min"], 1e3),
        ("weight tail Vds - Vdsat mV", "tail_margin", 0.0, 1e3),
        ("weight tail current zero / low uA",
         lambda op, corner: f"{op['i_tail_zero'] * 1e6:.1f} / {op['i_tail_low'] * 1e6:.1f}", None, 1),
        ("stack feed copy error %", "feed_error", (-plan["copy_error"], plan["copy_error"]), 100),
        ("OTA tail V", volts("ota_tail"), None, 1),
        ("OTA tail current uA", volts("i_ota", 1e6, 1), None, 1),
        ("a_in", volts("a_in"), None, 1),
        ("a_cas heavy / light", lambda op, corner: f"{op['a_cas_heavy']:.2f} / {op['a_cas_light']:.2f}", None, 1),
        ("gain estimate V/V", "gain", spec["gain"], 1),
        ("C(pp) gate+Miller / cascodes / diode fF",
         lambda op, corner: " / ".join(f"{op[key] * 1e15:.0f}" for key in ("c_pp_gate", "c_pp_cascode", "c_pp_diode")),
         None, 1),
        ("C(pp) total with wiring fF", volts("c_pp", 1e15, 0), None, 1),
        ("pp pole GHz", volts("f_pp", 1e-9, 2), None, 1),
        ("output pole GHz", volts("f_out", 1e-9, 2), None, 1),
        ("two-pole -3 dB MHz", "f_3db", spec["bandwidth"], 1e-6),
        ("high-pass corner MHz", volts("f_hp", 1e-6, 2), None, 1),
        ("supply current mA", volts("i_supply", 1e3, 2), None, 1),
    ]
    print("Bias and budget checks (full weight; LOW or OUT marks a figure under or outside its target)\n")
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
            if not low_limit <= value <= high_limit:
                text += " OUT" if isinstance(target, tuple) else " LOW"
                bound = (f"{low_limit * scale:.3g} to {high_limit * scale:.3g}" if isinstance(target, tuple)
                         else f"{low_limit * scale:.3g}")
                low.append(f"{label} at {name}: {value * scale:.3g} against {bound}")
            row.append(text)
        rows.append(row)
    print_table(["check", *corners], rows)
    return low


def compare(devices, ops):
    tt = ops[NOMINAL]
    cascode = devices["cascode"]

    def spread(key):
        values = [op[key] for op in ops.values()]
        return f"{min(values):.3f} to {max(values):.3f}"

    rows = [
        ("vcm at tt V", EXPECTED["vcm_tt"], f"{tt['vcm']:.3f}"),
        ("OTA input common mode V", "%.2f to %.2f" % EXPECTED["ota_input_cm"], spread("vcm")),
        ("g1 V", "%.2f to %.2f" % EXPECTED["g1"], spread("g1")),
        ("cascode Vdsat at tt V", EXPECTED["cascode_vdsat"], f"{cascode.point(NOMINAL)['vdsat']:.3f}"),
        ("triode Cgg fF", f"{EXPECTED['triode_cgg'] * 1e15:.0f}",
         f"{figures(devices['triode'], NOMINAL)['cgg'] * 1e15:.0f}"),
        ("a_in at tt", "%.2f to %.2f" % EXPECTED["a_in"], f"{tt['a_in']:.3f}"),
        ("supply current at tt mA", f"{EXPECTED['supply_current'] * 1e3:.1f}", f"{tt['i_supply'] * 1e3:.2f}"),
    ]
    if "ss_cold" in ops:
        cold = ops["ss_cold"]
        rows += [("mirror Vsg at ss_cold V", EXPECTED["mirror_vsg_ss_cold"], f"{cold['vsg']:.3f}"),
                 ("weight low source at ss_cold V", EXPECTED["weight_source_ss_cold"], f"{cold['w_source_low']:.3f}")]
    if "ss_hot" in ops:
        hot = ops["ss_hot"]
        rows += [("C(pp) at ss_hot fF", f"{EXPECTED['pp_cap_ss_hot'] * 1e15:.0f}", f"{hot['c_pp'] * 1e15:.0f}"),
                 ("pp pole at ss_hot GHz", EXPECTED["pp_pole_ss_hot"] / 1e9, f"{hot['f_pp'] / 1e9:.2f}"),
                 ("output pole at ss_hot GHz", EXPECTED["out_pole_ss_hot"] / 1e9, f"{hot['f_out'] / 1e9:.2f}"),
                 ("two-pole bandwidth at ss_hot GHz", EXPECTED["bandwidth_ss_hot"] / 1e9, f"{hot['f_3db'] / 1e9:.2f}"),
                 ("gain at ss_hot V/V", EXPECTED["gain_ss_hot"], f"{hot['gain']:.3f}")]
    print("Plan estimates against the tables\n")
    print_table(["quantity", "plan", "tables"], rows)


def main():
    try:
        corners, spec = read_limits()
        print(f"Sizing from {lut.TABLES.relative_to(ROOT)} at {NOMINAL}, checked at {', '.join(corners)}\n",
              flush=True)
        print("sizing tap_mirror", flush=True)
        mirror, mirror_ops = size_mirror(PLAN, corners)
        print("sizing core triode devices and tap_bias", flush=True)
        triode, point_t = size_triode(PLAN)
        bias, bias_ops = size_bias(PLAN, corners, triode, point_t)
        print("sizing tap_core", flush=True)
        core, ops, trail = size_core(PLAN, corners, triode, bias["tails"], bias_ops, mirror_ops)
        print("sizing tap_input and the budgets\n", flush=True)
        network = size_input(PLAN)
        devices = {}
        for group in (network, core, bias, mirror):
            if set(group) & set(devices):
                raise SizingError(f"device keys used twice: {sorted(set(group) & set(devices))}")
            devices.update(group)
        budget(PLAN, corners, devices, ops)
    except (lut.TableError, lut.OutsideTable, SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    low = report(PLAN, corners, spec, devices, ops, trail)
    compare(devices, ops)
    if low:
        print("Outside target:")
        for line in low:
            print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
