# Data input network layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import label, line, rect, stack, tie, via  # noqa: E402

# Coupling capacitor and bias resistor of each side, as in the schematic
CAP_W = 25.8
CAP_L = 25.8
RES_W = 0.5
RES_L = 61.7

# Heights above the axis of the n half; the p half is its mirror image below
PAD = 1.0            # gp and gn pads
RES = 2.5            # bias resistor bar
PLATE = 5.0          # near edge of the bottom plate
ISLAND = 0.8         # top plate island, short of the near edge
HALF = 33.0          # substrate ring

# Columns
RING_WEST = 0.3
RES_WEST = RING_WEST + 1.55    # west end of a resistor's implants
RING_GAP = 1.2                 # bottom plate to the east ring
DATA_PAD_X = RING_WEST + 4.2
VSS_PAD_X = RING_WEST + 20.0

# Middle of the cell, so that its lower-left corner sits at the origin
MID = HALF + 0.3

# Layers that the resistor needs for Magic to extract it with its drawn length
RESISTOR_LAYERS = {"EXTBlock": (111, 0), "nSD": (7, 0)}


def heads(cell):
    """Centres of a resistor's two Metal1 heads, in the PCell's own frame, bottom first."""
    boxes = kit.shapes(cell, "Metal1")
    low = min(boxes, key=lambda b: b[1])
    high = max(boxes, key=lambda b: b[1])
    return [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in (low, high)]


def check_resistor(cell):
    """Stop if the kit's rhigh PCell no longer draws the layers that Magic's own GDS would lack."""
    drawn = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    missing = [name for name, layer in RESISTOR_LAYERS.items() if layer not in drawn]
    if missing:
        raise RuntimeError(f"the rhigh PCell draws no {', '.join(missing)}; draw them over the bar")


def pad(cell, net, x, y):
    """Draw a 1 um Metal4 landing pad with the port's name at its centre."""
    rect(cell, "Metal4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    label(cell, "Metal4", net, x, y)


def build():
    top = gdstk.Cell("tap_input")
    resistor = kit.device("rhigh", "rhigh_w0p5_l61p7", w=f"{RES_W}u", l=f"{RES_L}u", b=0)
    check_resistor(resistor)

    # Resistor turned to run along x, its low head at the east end on the gate
    implant = kit.shapes(resistor, "nSD")
    (head_x, head_low), (_, head_high) = heads(resistor)
    res_x = RES_WEST + max(b[3] for b in implant)
    gate_x = res_x - head_low
    common_x = res_x - head_high

    ring_east = res_x - min(b[1] for b in implant) + 1.5

    for name, sign in (("p", -1), ("n", 1)):
        def y(offset):
            return MID + sign * offset

        print(f"drawing the {name} half")
        top.add(gdstk.Reference(resistor, (res_x, y(RES) - head_x), rotation=1.5707963267948966))

        # Capacitor under the gate spine, its top metal reaching 0.82 um east of the spine
        width, length = CAP_W, CAP_L
        tag = f"cmim_w{width:g}_l{length:g}".replace(".", "p")
        capacitor = kit.device("cmim", tag, w=f"{width}u", l=f"{length}u")
        plate = kit.shapes(capacitor, "Metal5")[0]
        top_metal = kit.shapes(capacitor, "TopMetal1")[0]
        cap_x = gate_x + 0.82 - top_metal[2]
        plate_west = cap_x + plate[0]
        ring_east = max(ring_east, cap_x + plate[2] + RING_GAP)

        # The bottom plate (Metal5) carries most of the capacitor's substrate capacitance, so it goes
        # on the data input, where the 100 ohm driver absorbs it. The top plate (MIM, through Vmim to
        # TopMetal1) goes on the gate, because every fF there lowers a_in.
        cap_y = y(PLATE) - (plate[3] if sign < 0 else plate[1])
        top.add(gdstk.Reference(capacitor, (cap_x, cap_y)))

        # Top plate out past the bottom plate's near edge to a Metal5 island
        island = y(PLATE - ISLAND)
        rect(top, "TopMetal1", gate_x - 0.82, y(PLATE + 2.0), gate_x + 0.82, island - sign * 0.82)
        rect(top, "TopVia1", gate_x - 0.21, island - 0.21, gate_x + 0.21, island + 0.21)
        rect(top, "Metal5", gate_x - 0.5, island - 0.5, gate_x + 0.5, island + 0.5)
        via(top, 4, gate_x, island)

        # Gate spine from the island over the resistor's gate end to the pad
        stack(top, 1, 4, gate_x, y(RES))
        line(top, "Metal4", gate_x, island, gate_x, y(PAD))
        pad(top, "g" + name, gate_x, y(PAD))

        # Bottom plate out west on a Metal5 tab, down to Metal4 and on to the data pad
        middle = cap_y + (plate[1] + plate[3]) / 2
        tab_x = plate_west - 1.25
        rect(top, "Metal5", tab_x - 1.25, middle - 1.0, plate_west, middle + 1.0)
        via(top, 4, tab_x, middle, columns=3, rows=3)
        line(top, "Metal4", DATA_PAD_X, middle, tab_x, middle)
        pad(top, "din" + name, DATA_PAD_X, middle)

        # Common end up to the vcm spine
        stack(top, 1, 3, common_x, y(RES))

    # vcm spine along the west side, the pad at its south end facing the bias cell
    print("drawing the vcm spine")
    spine = MID - HALF + 2.3
    line(top, "Metal3", common_x, spine, common_x, 2 * MID - spine)
    via(top, 3, common_x, spine)
    pad(top, "vcm", common_x, spine)

    print("drawing the substrate ring")
    bottom, upper = MID - HALF, MID + HALF
    for ring_y in (bottom, upper):
        tie(top, RING_WEST - 0.25, ring_east + 0.25, ring_y, "p")
    for ring_x in (RING_WEST, ring_east):
        tie(top, bottom + 0.25, upper - 0.25, ring_x, "p", vertical=True)
        rect(top, "Metal1", ring_x - 0.15, bottom, ring_x + 0.15, upper)
    label(top, "Metal1", "vss", VSS_PAD_X, bottom)
    stack(top, 1, 4, VSS_PAD_X, bottom)
    pad(top, "vss", VSS_PAD_X, bottom)
    return top


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tap_input.gds"
    kit.write(build(), output)


if __name__ == "__main__":
    main()
