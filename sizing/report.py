# Sizing report

import math

from sizing.derive import differs
from sizing.netlist import WIDE, cmim_value, library, resistor_value
from sizing.plan import MISMATCH, NOMINAL, PLAN, SCHEMATIC

BLOCKS = ["tap_input", "tap_core", "tap_bias", "tap_mirror"]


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


def current_sigma(device, corner, bias):
    """Relative sigma of one device's current from the kit's per-instance draws."""
    draws = MISMATCH[device.kind]
    area = device.width * device.length * 1e12
    point = device.at(corner, *bias)
    longer = library().table(device.kind, corner).at_small_vds(device.length * 1.02, *bias, device.table_finger(),
                                                               ("id_w",))["id_w"]
    length_sensitivity = (point["id_w"] - longer) / point["id_w"] / 0.02
    unit = math.sqrt((point["gm_id"] * draws["vt"] / math.sqrt(area)) ** 2 + (draws["beta"] / math.sqrt(area)) ** 2
                     + (length_sensitivity * draws["dl"] / device.length) ** 2
                     + (draws["dw"] / device.width) ** 2)
    return unit / math.sqrt(device.units)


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
        "ref_cascode": ("gm/ID", gm_id, "far", 1),
        "feed": ("feed uA", lambda op, name: op["i_feed"] * 1e6, "far", 1),
        "feed_cascode": ("Vds - Vdsat mV", headroom, "low", 0),
        "ota_tail": ("tail uA", lambda op, name: op["i_ota"] * 1e6, "far", 1),
        "weight_diode": ("weight device gm/gds", lambda op, name: op["pair_gm_gds"], "low", 1),
        "weight_copy": ("Vsd - Vdsat mV", headroom, "low", 0),
        "feed_diode": ("stack feed / 4 iref", lambda op, name: op["feed_ratio"], "far", 3),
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
    keys = sorted(d, key=lambda key: BLOCKS.index(d[key].block))
    print_sizes(d, keys, corners, ops)
    print_figures(d, keys, corners)
    print_mismatch(d, ops)
    low = print_checks(corners, spec, ops)
    print_schematic(ops)
    return low


def print_sizes(d, keys, corners, ops):
    """Drawn sizes, the tables' choices where they differ, and what sets each size."""
    tt = corners[NOMINAL]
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


def print_figures(d, keys, corners):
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


def print_mismatch(d, ops):
    name = NOMINAL
    op = ops[name]
    mirror = current_sigma(d["mirror_diode"], name, d["mirror_diode"].bias[name])
    triode = current_sigma(d["triode"], name, (op["vcm"], op["vx0_core"], 0.0))
    print(f"Current mismatch from the kit's draws at tt, one sigma: mirror pair {mirror * math.sqrt(2) * 100:.2f}%, "
          f"one triode device at zero weight {triode * 100:.2f}%\n")


def volts(key, scale=1.0, digits=3):
    return lambda op, corner: f"{op[key] * scale:.{digits}f}"


def checks(spec):
    """Rows of the bias and budget table as label, figure, target and scale.

    A row without a target formats its own text. A row with one names an operating-point figure and
    checks it against a lower limit or a (low, high) range."""
    return [
        ("vdd V", lambda op, corner: f"{corner.vdd:.2f}", None, 1),
        ("reference MNB Vds = nbias V", volts("ref_vds"), None, 1),
        ("reference cascode gate V", volts("cascode_gate"), None, 1),
        ("feed MNR Vds V", volts("feed_vds"), None, 1),
        ("feed MNR uA (4 iref = 80)", volts("i_feed", 1e6, 1), None, 1),
        ("feed MNR / 4 iref", volts("feed_bottom_ratio", 1, 3), None, 1),
        ("feed MNR Vds - Vdsat mV", "feed_bottom_margin", 0.0, 1e3),
        ("feed MNF Vds - Vdsat mV", "feed_cascode_margin", 0.0, 1e3),
        ("feed drain pb V", volts("feed_drain"), None, 1),
        ("stack feed MPT uA", volts("i_stack", 1e6, 1), None, 1),
        ("stack feed / 4 iref", volts("feed_ratio", 1, 3), None, 1),
        ("stack feed MPT Vsd - Vdsat mV", "feed_margin", 0.0, 1e3),
        ("vcm V", volts("vcm"), None, 1),
        ("bias replica Vx0 mV", volts("vx0", 1e3, 1), None, 1),
        ("bias replica D = Vov - Vx0 mV", volts("d_replica", 1e3, 1), None, 1),
        ("RD source V", volts("rd_source"), None, 1),
        ("OTA tail V", volts("ota_tail"), None, 1),
        ("OTA tail current uA", volts("i_ota", 1e6, 1), None, 1),
        ("OTA tail Vds - Vdsat mV", "ota_tail_margin", 0.0, 1e3),
        ("OTA load Vsd - Vdsat mV", "ota_load_margin", 0.0, 1e3),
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


def print_checks(corners, spec, ops):
    """Bias and budget table, returning a line for each figure outside its target."""
    print("Bias and budget checks (LOW or OUT marks a figure under or outside its target)\n")
    rows, low = [], []
    for label, source, target, scale in checks(spec):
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
    return low


def print_schematic(ops):
    op = ops[NOMINAL]
    rows = [
        ("vcm V", f"{SCHEMATIC['vcm']:.3f}", f"{op['vcm']:.3f}"),
        ("bias replica Vx0 mV", f"{SCHEMATIC['vx0'] * 1e3:.1f}", f"{op['vx0'] * 1e3:.1f}"),
        ("bias replica D mV", f"{SCHEMATIC['d'] * 1e3:.0f}", f"{op['d_replica'] * 1e3:.0f}"),
        ("feed MNR / 4 iref", f"{SCHEMATIC['feed_bottom_ratio']:.4f}", f"{op['feed_bottom_ratio']:.4f}"),
        ("stack feed / 4 iref", f"{SCHEMATIC['feed_ratio']:.4f}", f"{op['feed_ratio']:.4f}"),
        ("reference / feed bottom Vds mV", f"{SCHEMATIC['ref_vds'] * 1e3:.0f} / {SCHEMATIC['feed_vds'] * 1e3:.0f}",
         f"{op['ref_vds'] * 1e3:.0f} / {op['feed_vds'] * 1e3:.0f}"),
        ("dI/I0 at full weight", f"{SCHEMATIC['swing']:.3f}", f"{op['swing']:.3f}"),
        ("core replica Vx1 - Vx2 at full weight mV", f"{SCHEMATIC['vx_split'] * 1e3:.1f}",
         f"{(op['vx1_replica'] - op['vx2_replica']) * 1e3:.1f}"),
        ("side current at full weight mA", f"{SCHEMATIC['i_side'] * 1e3:.3f}", f"{op['i_side'] * 1e3:.3f}"),
        ("output common mode at full weight V", f"{SCHEMATIC['v_out']:.3f}", f"{op['v_out']:.3f}"),
        ("a_in", f"{SCHEMATIC['a_in']:.3f}", f"{op['a_in']:.3f}"),
        ("supply current at zero weight mA", f"{SCHEMATIC['i_supply'] * 1e3:.2f}", f"{op['i_supply'] * 1e3:.2f}"),
        ("gain at full weight V/V", f"{SCHEMATIC['gain']:.3f}", f"{op['gain']:.3f}"),
        ("-3 dB bandwidth MHz", f"{SCHEMATIC['f_3db'] / 1e6:.0f}", f"{op['f_3db'] / 1e6:.0f}"),
    ]
    print("Whole-tap schematic at tt against the tables\n")
    print_table(["quantity", "schematic", "tables"], rows)


def print_wide(devices):
    if not WIDE:
        return
    print("Fingers wider than the tables (taken at the widest swept finger):")
    for device in devices.values():
        if device.names in WIDE:
            finger, widest = WIDE[device.names]
            print(f"  {device.names}: {finger * 1e6:.2f} um against {widest * 1e6:.2f} um")
    print()


def print_outside(low):
    if not low:
        return
    print("Outside target:")
    for line in low:
        print(f"  {line}")
