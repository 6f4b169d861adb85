# Sizes the tables choose

import math

from sizing import lut
from sizing.netlist import (Device, SizingError, cmim_side, cmim_value, library, resistor_length, resistor_value,
                            settle)
from sizing.plan import MISMATCH, NOMINAL, PLAN
from sizing.solve import root, solve_bias, solve_weight


def snap(value, step):
    return round(value / step) * step


def width_step(width):
    return PLAN["width_step_small"] if width < 10e-6 - 1e-12 else PLAN["width_step_large"]


def fit_width(kind, corner, length, current, units, fingers, lookup, what, start):
    """Unit width that carries current at a density which depends on the finger width."""
    table = library().table(kind, corner)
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
    vgs = settle(lambda vds: lut.lookup(kind, corner, length, vds, gm_id, vsb, finger, library())["vgs"], 0.5,
                 f"{kind} diode at gm/ID {gm_id}")
    return lut.lookup(kind, corner, length, vgs, gm_id, vsb, finger, library())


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


def derive(d, corners, ops):
    tt = ops[NOMINAL]
    size_units(d, tt)
    triode_length = size_triode(d)
    size_cascode(d, tt)
    size_pair(d, tt)
    size_rs(d, corners, ops)
    size_weight_mirror(d, corners, ops)
    size_bias_replica(d, corners[NOMINAL], tt, triode_length)
    size_ota(d, tt)
    size_output_mirror(d, tt)
    size_input(d)


def size_units(d, tt):
    """nbias unit as a diode at its own current, every group made of it, and the cascodes over it."""
    name = NOMINAL
    width, _ = fit_width("nmos", name, PLAN["unit_l"], PLAN["i_unit"], 1, PLAN["unit_fingers"],
                         lambda f: diode_lookup("nmos", name, PLAN["unit_l"], PLAN["unit_gm_id"], 0.0, f),
                         "nbias unit", d["unit_diode"].finger)
    counts = {"unit_diode": PLAN["i_ref"], "tails": PLAN["i_zero"], "feed": PLAN["i_feed"],
              "ota_tail": PLAN["i_ota"]}
    for key, current in counts.items():
        choose(d[key], f"gm/ID {PLAN['unit_gm_id']} a unit at {PLAN['i_unit'] * 1e6:g} uA, "
                       f"{current * 1e6:g} uA in all",
               width, PLAN["unit_l"], PLAN["unit_fingers"], round(current / PLAN["i_unit"]))

    # Reference cascode as a diode over nref, and the feed cascode at its current density
    length, gm_id = PLAN["ref_cascode_l"], PLAN["ref_cascode_gm_id"]
    width, _ = fit_width("nmos", name, length, PLAN["i_unit"], 1, PLAN["ref_cascode_fingers"],
                         lambda f: diode_lookup("nmos", name, length, gm_id, tt["ref_vds"], f),
                         "reference cascode", d["ref_cascode"].finger)
    for key, current in (("ref_cascode", PLAN["i_ref"]), ("feed_cascode", PLAN["i_feed"])):
        choose(d[key], f"gm/ID {gm_id} a unit at {PLAN['i_unit'] * 1e6:g} uA over nref, "
                       f"{current * 1e6:g} uA in all",
               width, length, PLAN["ref_cascode_fingers"], round(current / PLAN["i_unit"]))

    choose_passive(d["r_filter"], f"{PLAN['filter_r'] / 1e3:g} kohm",
                   snap(resistor_length("rppd", PLAN["filter_r"], PLAN["filter_width"]), PLAN["resistor_step"]),
                   PLAN["filter_width"])


def size_triode(d):
    """Shortest L on the drawing grid that holds the length draw, then the area."""
    k = PLAN["k_ratio"]
    draw = MISMATCH["nmos"]["dl"] / (PLAN["length_error"] * math.sqrt(PLAN["triode_units"]))
    triode_length = math.ceil(draw / PLAN["length_step"] - 1e-6) * PLAN["length_step"]

    # An L between the swept ones is interpolated linearly, which reads the current a few percent high
    lengths = library().table("nmos", NOMINAL).axes["length"]
    if not lengths[0] <= triode_length <= lengths[-1]:
        raise SizingError(f"triode L of {triode_length * 1e6:.2f} um is outside the swept lengths")
    target = (f"{PLAN['triode_area'] * 1e12:g} um2 a unit, L for {MISMATCH['nmos']['dl'] * 1e9:g} nm "
              f"under {PLAN['length_error'] * 100:g}% a device")
    choose(d["triode"], target, PLAN["triode_area"] / triode_length, triode_length, PLAN["triode_fingers"],
           PLAN["triode_units"])
    for key in ("replica_triode", "replica"):
        choose(d[key], f"one triode unit, K = {k}", d["triode"].chosen["width"], triode_length,
               PLAN["triode_fingers"], PLAN["triode_units"] // k)
    return triode_length


def size_cascode(d, tt):
    """Cascode at its gm/ID with the core's zero-weight current and Vds."""
    name, k = NOMINAL, PLAN["k_ratio"]
    vds = tt["pp0"] - tt["vx0_core"]
    width, _ = fit_width("nmos", name, PLAN["cascode_l"], tt["i_side0"] / 2, PLAN["cascode_units"],
                         PLAN["cascode_fingers"],
                         lambda f: lut.lookup("nmos", name, PLAN["cascode_l"], vds, PLAN["cascode_gm_id"],
                                              tt["vx0_core"], f, library()),
                         "cascode", d["cascode"].finger)
    choose(d["cascode"], f"gm/ID {PLAN['cascode_gm_id']} at {tt['i_side0'] / 2 * 1e6:.0f} uA", width,
           PLAN["cascode_l"], PLAN["cascode_fingers"], PLAN["cascode_units"])
    choose(d["replica_cascode"], f"one cascode unit, K = {k}", d["cascode"].chosen["width"], PLAN["cascode_l"],
           PLAN["cascode_fingers"], PLAN["cascode_units"] // k)


def size_pair(d, tt):
    """Weight pair at I0 and zero weight."""
    name = NOMINAL
    vds = tt["w_drain0"] - tt["w_source0"]
    width, _ = fit_width("nmos", name, PLAN["weight_l"], tt["i_pair0"], PLAN["weight_units"], PLAN["weight_fingers"],
                         lambda f: lut.lookup("nmos", name, PLAN["weight_l"], vds, PLAN["weight_gm_id"],
                                              tt["w_source0"], f, library()),
                         "weight pair", d["pair"].finger)
    choose(d["pair"], f"gm/ID {PLAN['weight_gm_id']} at I0 = {tt['i_pair0'] * 1e6:.0f} uA", width,
           PLAN["weight_l"], PLAN["weight_fingers"], PLAN["weight_units"])


def size_rs(d, corners, ops):
    """Largest RS whose weight swing holds at every corner, with the sheet resistance of each."""
    def least_swing(length):
        swings = []
        for corner_name, other in corners.items():
            rs = resistor_value("rppd", length, PLAN["rs_width"], other)
            swings.append(solve_weight(d, other, ops[corner_name]["nbias"], PLAN["weight_full"], rs)["swing"])
        return min(swings) - PLAN["swing"]

    rs_length = root(least_swing, d["rs"].length / 2, d["rs"].length * 2, "RS")
    rs = resistor_value("rppd", rs_length, PLAN["rs_width"], corners[NOMINAL])
    choose_passive(d["rs"], f"dI/I0 of {PLAN['swing']:g} at full weight at every corner, {rs / 1e3:.2f} kohm at tt",
                   snap(rs_length, PLAN["resistor_step"]), PLAN["rs_width"])


def size_weight_mirror(d, corners, ops):
    """Narrowest weight-path PMOS that keeps the heavy weight device saturated at every corner, and Cg."""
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


def size_bias_replica(d, corner, tt, triode_length):
    """PMOS feed, diode and RD of the bias replica."""
    name = NOMINAL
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

    # Solve for RD with its length swapped in, then solve again as drawn to restore the bias points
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


def size_ota(d, tt):
    name = NOMINAL
    half = tt["i_ota"] / 2
    _, vds, vsb = d["ota_pair"].bias[name]
    width, _ = fit_width("nmos", name, PLAN["ota_input_l"], half, 1, PLAN["ota_input_fingers"],
                         lambda f: lut.lookup("nmos", name, PLAN["ota_input_l"], vds, PLAN["ota_input_gm_id"], vsb, f,
                                              library()),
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


def size_output_mirror(d, tt):
    """Output mirror at the L where the gm/ID width meets the area, then RG and the loads."""
    name = NOMINAL
    current = tt["i_side0"]

    def area(length):
        width, _ = fit_width("pmos", name, length, current, PLAN["mirror_units"], PLAN["mirror_fingers"],
                             lambda f: diode_lookup("pmos", name, length, PLAN["mirror_gm_id"], 0.0, f),
                             "mirror", d["mirror_diode"].finger)
        return width * PLAN["mirror_units"] * length - PLAN["mirror_area"]

    pmos_lengths = library().table("pmos", name).axes["length"]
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


def size_input(d):
    side = snap(cmim_side(PLAN["c_couple"]), PLAN["cap_step"])
    choose_passive(d["c_in"], f"{PLAN['c_couple'] * 1e12:g} pF", side, side)
    choose_passive(d["r_in"], f"{PLAN['r_bias'] / 1e3:g} kohm",
                   snap(resistor_length("rhigh", PLAN["r_bias"], PLAN["rhigh_width"]), PLAN["resistor_step"]),
                   PLAN["rhigh_width"])
