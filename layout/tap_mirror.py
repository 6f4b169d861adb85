# Tap output mirror layout

import os
import sys

import gdstk

import kit

UNIT_PITCH = 3.9
ROW_PITCH = 4.8
OUT_STEP = 0.8
DRAIN_Y = 1.2
TIE_Y = -0.7
STUB = 0.2
BUS = 0.2
RISER = 0.3

# Unit rows, with a vdd dummy added at both ends of each
PATTERN = ["ABCDDCBA", "CDABBADC", "ABCDDCBA", "CDABBADC"]

# Drain, gate and half of each unit
UNITS = {
    "A": ("pp", "diodep", "p"),
    "B": ("outp", "pp", "p"),
    "C": ("pn", "dioden", "n"),
    "D": ("outn", "pn", "n"),
}

# Track order of the outer rows, the inner rows reverse it.
# The inner rows are spread apart where their anti-phase output tracks meet.
MIDDLE_GAP = 0.8
TRACKS = ["outn", "pp", "diodep", "dioden", "pn", "outp"]
TRACK_Y = [0.0, 0.9, 1.5, 2.5, 3.1, 4.0]

# Riser columns on the left, mirrored on the right by the partner nets.
# Every net on one side moves in phase, so neighbouring lines carry no Miller charge.
RISERS = {"pp": -20.3, "diodep": -20.95, "outn": -21.6}
PARTNER = {"pp": "pn", "diodep": "dioden", "outn": "outp"}

# Load units left to right between the dummies, as (top head, bottom head)
LOADS = [
    ("vss", "midp1"), ("vss", "midn1"), ("outn", "midn1"), ("outp", "midp1"),
    ("outp", "midp2"), ("outn", "midn2"), ("vss", "midn2"), ("vss", "midp2"),
]
LOAD_PITCH = 4.9
LOAD_Y = -10.7

RING_X = 25.0
RING_BOTTOM = -11.9
RING_TOP = 20.5
SPLIT_Y = -2.1
GATE_RES_X = -24.0
GATE_RES_Y = 8.3
GATE_RES_PITCH = 3.72
SUPPLY_X = 17.5


def riser_x(net):
    if net in RISERS:
        return RISERS[net]
    partner = next(p for p, n in PARTNER.items() if n == net)
    return -RISERS[partner]


def row_base(row):
    return row * ROW_PITCH + (MIDDLE_GAP if row >= len(PATTERN) // 2 else 0)


def row_tracks(row):
    order = TRACKS[::-1] if 0 < row < len(PATTERN) - 1 else TRACKS
    return dict(zip(order, TRACK_Y))


def heads(cell):
    """Centres of a resistor's two heads, bottom first."""
    boxes = kit.shapes(cell, "Metal1")
    low = min(boxes, key=lambda b: b[1])
    high = max(boxes, key=lambda b: b[1])
    return [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in (low, high)]


def build():
    top = gdstk.Cell("tap_mirror")
    mos = kit.Mos("pmos", 13, 0.45, 4, gate="top")
    strips = [(a + b) / 2 for a, b in mos.strips]
    columns = len(PATTERN[0]) + 2
    left = -columns * UNIT_PITCH / 2 + (UNIT_PITCH - mos.width) / 2
    rows = len(PATTERN)

    # Stub ends on the buses, per row and net
    stubs = {}

    print("placing the PMOS rows")
    for row, pattern in enumerate(PATTERN):
        base = row_base(row)
        tracks = row_tracks(row)
        for column, unit in enumerate("-" + pattern + "-"):
            x = left + column * UNIT_PITCH
            top.add(gdstk.Reference(mos.cell, (x, base)))

            # Sources down to the well tie
            for index in (0, 2, 4):
                x0, x1 = mos.strips[index]
                kit.rect(top, "Metal1", x + x0, base + TIE_Y, x + x1, base)

            # Tie a dummy to vdd on Metal1
            if unit == "-":
                for x0, x1 in mos.strips:
                    kit.rect(top, "Metal1", x + x0, base + TIE_Y, x + x1, base + mos.gate_y)
                continue

            drain, gate, half = UNITS[unit]
            gate_x = x + (strips[1] if half == "p" else strips[3])
            drain_x = x + strips[2]

            # Drain strap on Metal2
            for index in (1, 3):
                kit.via(top, 1, x + strips[index], base + DRAIN_Y)
            kit.rect(top, "Metal2", x + strips[1], base + DRAIN_Y - 0.15, x + strips[3], base + DRAIN_Y + 0.15)
            kit.via(top, 2, drain_x, base + DRAIN_Y)

            # Drain and gate stubs down or up to their tracks.
            # A short stub is drawn as wide as its pads, to leave no notch between them.
            kit.stack(top, 1, 3, gate_x, base + mos.gate_y)
            for net, sx, sy in ((drain, drain_x, base + DRAIN_Y), (gate, gate_x, base + mos.gate_y)):
                ty = base + tracks[net]
                width = STUB if abs(ty - sy) > 2 * kit.PAD else kit.PAD
                kit.rect(top, "Metal3", sx - width / 2, sy, sx + width / 2, ty)
                kit.via(top, 3, sx, ty)
                stubs.setdefault((row, net), []).append(sx)

    print("drawing well ties and the well")
    tie_left = left - 0.14
    tie_right = -tie_left
    tie_rows = [row_base(row) + TIE_Y for row in range(rows)] + [row_base(rows - 1) + ROW_PITCH + TIE_Y]
    for y in tie_rows:
        kit.tie(top, tie_left, tie_right, y, "n")
    tie_bottom = tie_rows[0] - 0.25
    tie_top = tie_rows[-1] + 0.25
    for x in (tie_left, tie_right - 0.3):
        kit.rect(top, "Metal1", x, tie_rows[0], x + 0.3, tie_rows[-1])
    well_x = tie_right + 0.4
    kit.rect(top, "NWell", -well_x, tie_bottom - 0.4, well_x, tie_top + 0.4)
    kit.label(top, "Metal1", "vdd", 0, TIE_Y)

    print("drawing the row buses")
    reach = {}
    for (row, net), xs in sorted(stubs.items()):
        y = row_base(row) + row_tracks(row)[net]
        rx = riser_x(net)
        end = max(xs) + 0.2 if rx < 0 else min(xs) - 0.2
        kit.rect(top, "Metal4", rx, y - BUS / 2, end, y + BUS / 2)
        kit.via(top, 3, rx, y)
        low, high = reach.get(net, (y, y))
        reach[net] = (min(low, y), max(high, y))

    print("placing the loads")
    load_left = -(len(LOADS) + 2) * LOAD_PITCH / 2 + (LOAD_PITCH - 4.0) / 2
    load = kit.device("rppd", "rppd_w4_l7p3", w="4u", l="7.3u", b=0)
    (head_x, head_bottom), (_, head_top) = heads(load)
    head_bottom += LOAD_Y
    head_top += LOAD_Y
    out_y = {"outp": head_top + OUT_STEP, "outn": head_top - OUT_STEP}
    row = [("vss", "vss")] + LOADS + [("vss", "vss")]
    centres = []
    for column, (upper, lower) in enumerate(row):
        x = load_left + column * LOAD_PITCH
        centre = x + head_x
        centres.append(centre)
        top.add(gdstk.Reference(load, (x, LOAD_Y)))

        # Ground heads to the tie rows on Metal1
        if upper == "vss":
            kit.rect(top, "Metal1", centre - 0.5, head_top, centre + 0.5, SPLIT_Y)
        if lower == "vss":
            kit.rect(top, "Metal1", centre - 0.5, head_bottom, centre + 0.5, RING_BOTTOM)

        # Output heads up or down to their bus
        if upper in out_y:
            kit.stack(top, 1, 3, centre, head_top)
            kit.rect(top, "Metal3", centre - STUB / 2, head_top, centre + STUB / 2, out_y[upper])
            kit.via(top, 3, centre, out_y[upper])

    # Bridge neighbouring ground heads
    for column in range(len(row) - 1):
        if row[column][0] == row[column + 1][0] == "vss":
            kit.rect(top, "Metal1", centres[column], head_top - 0.15, centres[column + 1], head_top + 0.15)

    # Middle nodes, n on Metal1 and p on Metal2
    for net in ("midp1", "midp2", "midn1", "midn2"):
        ends = [centres[c] for c, (_, lower) in enumerate(row) if lower == net]
        x0, x1 = min(ends), max(ends)
        if net.startswith("midn"):
            kit.rect(top, "Metal1", x0, head_bottom - 0.15, x1, head_bottom + 0.15)
            kit.label(top, "Metal1", net, (x0 + x1) / 2, head_bottom)
        else:
            for x in (x0, x1):
                kit.via(top, 1, x, head_bottom)
            kit.rect(top, "Metal2", x0, head_bottom - 0.15, x1, head_bottom + 0.15)
            kit.label(top, "Metal2", net, (x0 + x1) / 2, head_bottom)

    # Output buses, the shorter runs on so that both have one length
    length = 0
    for net in out_y:
        rx = riser_x(net)
        length = max(length, max(abs(centres[c] - rx) for c, (upper, _) in enumerate(row) if upper == net))
    for net in out_y:
        rx = riser_x(net)
        end = rx + (length + 0.2) * (1 if rx < 0 else -1)
        kit.rect(top, "Metal4", rx, out_y[net] - BUS / 2, end, out_y[net] + BUS / 2)
        kit.via(top, 3, rx, out_y[net])
        low, high = reach[net]
        reach[net] = (min(low, out_y[net]), high)

    print("placing the gate resistors")
    gate_res = kit.device("rppd", "rppd_w2_l2", w="2u", l="2u", b=0)
    (head_x, head_bottom), (_, head_top) = heads(gate_res)
    for sign, upper, lower in ((-1, "pp", "diodep"), (1, "pn", "dioden")):
        x = GATE_RES_X if sign < 0 else -GATE_RES_X - 2 * head_x
        centre = x + head_x
        ring_edge = sign * (RING_X - 0.15)
        for step in (-1, 0, 1):
            y = GATE_RES_Y + step * GATE_RES_PITCH
            top.add(gdstk.Reference(gate_res, (x, y)))
            for net, hy in ((upper, y + head_top), (lower, y + head_bottom)):
                if step:
                    kit.rect(top, "Metal1", ring_edge, hy - 0.15, centre, hy + 0.15)
                    continue
                rx = riser_x(net)
                kit.stack(top, 1, 2, centre, hy)
                kit.rect(top, "Metal2", centre, hy - 0.15, rx, hy + 0.15)
                kit.via(top, 2, rx, hy)
                low, high = reach[net]
                reach[net] = (min(low, hy), max(high, hy))

    print("drawing the risers")
    for net, (low, high) in reach.items():
        rx = riser_x(net)
        kit.rect(top, "Metal3", rx - RISER / 2, low, rx + RISER / 2, high)
        kit.label(top, "Metal3", net, rx, (low + high) / 2)

    print("drawing the substrate ring")
    for y in (RING_BOTTOM, RING_TOP):
        kit.tie(top, -RING_X - 0.25, RING_X + 0.25, y, "p")
    for x in (-RING_X, RING_X):
        kit.tie(top, RING_BOTTOM + 0.25, RING_TOP - 0.25, x, "p", vertical=True)
        kit.rect(top, "Metal1", x - 0.15, RING_BOTTOM, x + 0.15, RING_TOP)
    kit.tie(top, -RING_X + 0.25, RING_X - 0.25, SPLIT_Y, "p")
    kit.rect(top, "Metal1", -RING_X, SPLIT_Y - 0.15, RING_X, SPLIT_Y + 0.15)
    kit.label(top, "Metal1", "vss", 0, RING_BOTTOM)

    print("adding the supply pads")
    supply_pads(top, tie_rows[2])
    return top


def supply_pads(top, vdd_y):
    """Metal4 pads for the assembly: vdd on a well tie between the rows, where no bus runs, and vss
    on the ring above the rows and below the loads."""
    for net, x, y in (("vdd", -SUPPLY_X, vdd_y), ("vdd", SUPPLY_X, vdd_y), ("vss", 0, RING_TOP),
                      ("vss", 0, RING_BOTTOM)):
        kit.stack(top, 1, 4, x, y, columns=3)
        kit.rect(top, "Metal4", x - 0.6, y - 0.3, x + 0.6, y + 0.3)
        kit.label(top, "Metal4", net, x, y)


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "gds", "tap_mirror.gds")
    kit.write(build(), path)


if __name__ == "__main__":
    main()
