# Operating point from the gm/ID tables

import math

import numpy as np
from scipy.optimize import brentq, fsolve

from sizing import lut
from sizing.netlist import SizingError, library, settle
from sizing.plan import PARTITION, PLAN


def root(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-9, maxiter=200)
    except lut.OutsideTable:
        raise
    except ValueError:
        raise SizingError(f"no solution for {what} between {low:.3g} and {high:.3g}") from None


# Bias cell (tap_bias)

def solve_bias(d, corner):
    name, vdd, ref = corner.name, corner.vdd, PLAN["i_ref"]
    op = {}

    # Reference, two stacked diodes
    nbias = d["unit_diode"].diode(name, ref)
    vgs_cascode = d["ref_cascode"].diode(name, ref, nbias)
    cascode_gate = nbias + vgs_cascode

    # Feed bottom units under their cascodes, into the PMOS diode
    def feed_excess(node):
        current = d["feed"].bounded_current(name, nbias, node)
        pb = vdd - d["feed_diode"].diode(name, current)
        return d["feed_cascode"].bounded_current(name, cascode_gate - node, pb - node, node) - current

    feed_node = root(feed_excess, 0.03, cascode_gate - 0.05, f"feed cascode source at {name}")
    feed = d["feed"].current(name, nbias, feed_node)
    vsg_feed = d["feed_diode"].diode(name, feed)
    pb = vdd - vsg_feed
    rd = d["rd"].resistance(corner)

    # Replica loop: vcm = Vx0 + I RD + Vgs(MD), with MR carrying I at Vgs = vcm
    def stack(vx, current):
        source = vx + current * rd
        vgs = d["diode"].diode(name, current, source)
        return d["replica"].current(name, source + vgs, vx) - current, source, vgs

    # Search Vx0 only where the diode's source stays inside the swept Vsb
    highest = float(library().table("nmos", name).axes["vsb"][-1])

    # MPT copies MPB at Vsd = vdd - vcm, not at the diode's own Vsg
    def delivered(current):
        vx = root(lambda v: stack(v, current)[0], 0.005, min(0.3, highest - current * rd),
                  f"bias replica Vx0 at {name}")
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

    op.update(nbias=nbias, ref_vds=nbias, cascode_gate=cascode_gate, i_feed=feed, feed_vds=feed_node,
              feed_drain=pb, vsg_feed=vsg_feed, i_stack=stack_current, feed_ratio=stack_current / (4 * ref),
              rd=rd, ota_tail=tail, i_ota=i_ota, vsg_ota_load=vsg_load)
    d["unit_diode"].bias[name] = (nbias, nbias, 0.0)
    d["ref_cascode"].bias[name] = (vgs_cascode, vgs_cascode, nbias)
    d["feed"].bias[name] = (nbias, feed_node, 0.0)
    d["feed_cascode"].bias[name] = (cascode_gate - feed_node, pb - feed_node, feed_node)
    d["feed_diode"].bias[name] = (vsg_feed, vsg_feed, 0.0)
    d["feed_copy"].bias[name] = (vsg_feed, vdd - vcm, 0.0)
    d["diode"].bias[name] = (op["vgs_diode"], op["vgs_diode"], op["rd_source"])
    d["replica"].bias[name] = (vcm, op["vx0"], 0.0)
    d["ota_tail"].bias[name] = (nbias, tail, 0.0)
    d["ota_pair"].bias[name] = (vcm - tail, vdd - vsg_load - tail, tail)
    d["ota_load"].bias[name] = (vsg_load, vdd - vcm, 0.0)
    return op


def bias_margins(d, corner, op):
    name, vdd, vcm = corner.name, corner.vdd, op["vcm"]
    replica = d["replica"].point(name)
    return {"ota_tail_margin": op["ota_tail"] - d["ota_tail"].point(name)["vdsat"],
            "ota_load_margin": vdd - vcm - d["ota_load"].point(name)["vdsat"],
            "feed_margin": vdd - vcm - d["feed_copy"].point(name)["vdsat"],
            "feed_bottom_margin": op["feed_vds"] - d["feed"].point(name)["vdsat"],
            "feed_cascode_margin": d["feed_cascode"].bias[name][1] - d["feed_cascode"].point(name)["vdsat"],
            "feed_bottom_ratio": op["i_feed"] / (4 * PLAN["i_ref"]),
            "d_replica": vcm - replica["vth"] - op["vx0"]}


# Weight path and core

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
    highest = float(library().table("pmos", name).axes["vds"][-1])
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


# Whole tap

def solve(d, corner, wires):
    op = solve_bias(d, corner)
    op["rl"] = d["load"].resistance(corner)
    zero_weight(d, corner, op)
    pair, one, side, out = full_weight(d, corner, op)
    set_core_bias(d, corner, op, pair, one, side, out)
    op.update(core_margins(d, corner, pair, one))
    op.update(bias_margins(d, corner, op))
    small_signal(d, corner, op, wires)
    return op


def zero_weight(d, corner, op):
    """Replica and core Vx, side current and supply at zero weight."""
    name, vdd = corner.name, corner.vdd
    pair, one, two, side = solve_weight_path(d, corner, op, 0.0)
    out, i_out = solve_output(d, corner, side["pp"], op["rl"])
    supply = (2 * side["i_pp"] + 2 * i_out + pair["i1"] + pair["i2"] + one["current"] + two["current"]
              + op["i_feed"] + op["i_stack"] + op["i_ota"] + PLAN["i_ref"])
    g = one["g"]
    op["cascode_gm_id0"] = d["cascode"].at(name, g - side["x1"], side["pp"] - side["x1"], side["x1"])["gm_id"]
    op["pair_gm_id0"] = d["pair"].at(name, PLAN["weight_cm"] - pair["s1"], pair["d1"] - pair["s1"],
                                     pair["s1"])["gm_id"]
    op.update(vx0_core=side["x1"], vx0_replica=one["vx"], i_zero=(pair["i_tail1"] + pair["i_tail2"]) / 2,
              i_side0=side["i_pp"], v_out0=out, i_out0=i_out, i_supply=supply, power=supply * vdd,
              pp0=side["pp"], w_drain0=pair["d1"], w_source0=pair["s1"], i_pair0=pair["i1"])


def full_weight(d, corner, op):
    """Both converters at full weight, converter 1 heavy."""
    pair, one, two, side = solve_weight_path(d, corner, op, PLAN["weight_full"])
    out, i_out = solve_output(d, corner, side["pp"], op["rl"])
    op.update(swing=pair["swing"], i_heavy=one["current"], i_light=two["current"], vx1_replica=one["vx"],
              vx2_replica=two["vx"], g1=one["g"], g2=two["g"], vx1=side["x1"], vx2=side["x2"], pp=side["pp"],
              i_side=side["i_pp"], i_core1=side["i1"], i_core2=side["i2"], v_out=out, i_out=i_out,
              w_source_low=pair["s2"], w_source_high=pair["s1"], w_drain_high=pair["d1"],
              i_tail_low=pair["i_tail2"], i_pair_high=pair["i1"], i_pair_low=pair["i2"])
    return pair, one, side, out


def set_core_bias(d, corner, op, pair, one, side, out):
    """Device bias at full weight, on the heavy side where the margin is least."""
    name, vdd, vcm = corner.name, corner.vdd, op["vcm"]
    g1 = one["g"]
    d["pair"].bias[name] = (pair["gates"][0] - pair["s1"], pair["d1"] - pair["s1"], pair["s1"])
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


def core_margins(d, corner, pair, one):
    name, vdd = corner.name, corner.vdd
    point = d["pair"].point(name)
    return {"pair_margin": d["pair"].bias[name][1] - point["vdsat"],
            "pair_gm_gds": point["gm_gds"],
            "tail_margin": pair["s2"] - d["tails"].point(name)["vdsat"],
            "copy_margin": vdd - one["g"] - d["weight_copy"].point(name)["vdsat"],
            "replica_margin": d["replica_triode"].point(name)["vdsat"] - one["vx"]}


# Small signal at full weight

def cascode_branches(d, name, op):
    """Triode device and cascode of each converter, as they load pp."""
    triode, cascode = d["triode"], d["cascode"]
    branches = []
    for vx, g in ((op["vx1"], op["g1"]), (op["vx2"], op["g2"])):
        t = triode.at(name, op["vcm"], vx)
        c = cascode.at(name, g - vx, op["pp"] - vx, vx)
        source = (c["gm_w"] + c["gmb_w"] + c["gds_w"]) * cascode.total
        c_x = (lut.drain_total(t, triode.width, triode.fingers) * triode.units
               + c["cgs_w"] * cascode.total + lut.drain_junction(c, cascode.width, cascode.fingers) * cascode.units)
        branches.append({"gm": t["gm_w"] * triode.total, "gds": t["gds_w"] * triode.total, "source": source,
                         "c_x": c_x, "c_gate": t["cgg_w"] * triode.total,
                         "c_drain": lut.drain_total(c, cascode.width, cascode.fingers) * cascode.units})
    return branches


def small_signal(d, corner, op, wires):
    name = corner.name
    cascode = d["cascode"]
    diode, output = d["mirror_diode"], d["mirror_output"]

    branches = cascode_branches(d, name, op)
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

    op["gain"] = abs(response(PLAN["f_gain"]))
    op["a_in"] = 1 / (1 + c_gate / c_couple)
    op["peaking_db"], op["f_3db"] = bandwidth(response, op["gain"], name)
    peak_margins(d, name, op, gm_o)


def bandwidth(response, low, name):
    """Peaking and the -3 dB frequency, interpolated in log frequency."""
    frequencies = np.logspace(math.log10(PLAN["f_gain"]), 10.5, 700)
    magnitudes = np.array([abs(response(f)) for f in frequencies]) / low
    peaking = 20 * math.log10(max(magnitudes.max(), 1.0))
    below = np.nonzero(magnitudes < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise SizingError(f"no -3 dB point under {frequencies[-1] / 1e9:.0f} GHz at {name}")
    index = below[0]
    f_low, f_high = frequencies[index - 1], frequencies[index]
    m_low, m_high = magnitudes[index - 1], magnitudes[index]
    fraction = (m_low - 1 / math.sqrt(2)) / (m_low - m_high)
    return peaking, f_low * (f_high / f_low) ** fraction


def peak_margins(d, name, op, gm_output):
    triode, cascode = d["triode"], d["cascode"]

    # Cascode headroom at the data peak: the heavy side's pp falls by the signal swing
    peak = PLAN["data_pp"] / 2
    op["pp_swing"] = op["gain"] * peak / 2 / (op["rl"] * gm_output)
    c_peak = cascode.at(name, op["g1"] - op["vx1"], op["pp"] - op["pp_swing"] - op["vx1"], op["vx1"])
    op["stack_margin"] = op["pp"] - op["pp_swing"] - op["vx1"] - c_peak["vdsat"]

    # Triode margin with the gate at its low data peak
    t_peak = triode.at(name, op["vcm"] - op["a_in"] * PLAN["data_pp"] / 4, op["vx1"])
    op["triode_margin"] = t_peak["vdsat"] - op["vx1"]
