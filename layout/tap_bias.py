# Replica bias layout

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import Mos, Unit, label, line, rect, stack, tie, via  # noqa: E402

# iref units in a two-dimensional common centroid: T the OTA tail, R the feed, B the reference, X a dummy.
# Every unit keeps the 5 um fingers of the core's tails, which copy nbias. Refolded into 20 um
# fingers, a unit carries twice the current at the same weak-inversion gate voltage.
ARRAY_ROWS = ["TRRT", "RBXR", "RXBR", "TRRT"]
ARRAY_NETS = {"T": "tail", "R": "feed1", "B": "nref"}

# Cascode row over the array, the reference cascodes in the middle as the reference units are
CASCODE_ROW = "FFFFCCFFFF"
CASCODE_NETS = {"F": ("feed1", "pb"), "C": ("nref", "iref")}

# OTA pair ABBA, and the PMOS copy ABABBABA with B the diode MPB and T the copy MPT
PAIR_ROW = ["MA1", "MA2", "MA2", "MA1"]
COPY_ROW = "BTBTTBTB"

ROW_PITCH = 7.2
TRUNK = 1.0
GAP = 0.8
WIDE_GAP = 1.6

# Metal4 lines above each band's base
ARRAY_Y = {"tail": 2.0, "nref": 2.0, "feed1": 2.7, "nbias": 4.0}
CASCODE_Y = {"feed1": 0.9, "nref": 1.6, "vcm": 2.2, "pb": 3.0, "iref": 3.7}
PAIR_Y = {"tail": 0.8, "oa": 1.6, "vcm": 2.4, "rtop": 3.3, "vrg": 4.1}
COPY_Y = {"rtop": 2.0}
LOAD_Y = {"vcm": 2.0}

# Bands
CASCODE_BASE = 4 * ROW_PITCH
PAIR_BASE = CASCODE_BASE + ROW_PITCH
COPY_BASE = PAIR_BASE + 8.6
LOAD_BASE = COPY_BASE + 5.0
WELL_TIE = COPY_BASE + 10.9

QUARTER = math.pi / 2


def place_resistor(cell, resistor, x, y):
    """Place a resistor PCell turned a quarter, its first head at x, y; return the other head's x."""
    boxes = kit.shapes(resistor, "Metal1")
    low, high = (min(boxes, key=lambda b: b[1]), max(boxes, key=lambda b: b[1]))
    centre_x = (low[0] + low[2]) / 2
    low_y, high_y = (low[1] + low[3]) / 2, (high[1] + high[3]) / 2
    cell.add(gdstk.Reference(resistor, (x + low_y, y - centre_x), rotation=QUARTER))
    return kit.snap(x - (high_y - low_y))


class Bias:
    def __init__(self):
        self.cell = gdstk.Cell("tap_bias")
        self.unit = Mos("nmos", 40, 2, 8, "top")
        self.unit_dummy = Mos("nmos", 5, 2, 1, "top")
        self.cascode = Mos("nmos", 20, 1, 4, "top")
        self.cascode_dummy = Mos("nmos", 5, 1, 1, "top")
        self.pair = Mos("nmos", 20, 2, 4, "top")
        self.pair_dummy = self.unit_dummy
        self.diode = Mos("nmos", 160, 0.4, 32, "top")
        self.replica = Mos("nmos", 6.25, 0.4, 1, "top")
        self.copy = Mos("pmos", 20, 2, 2, "bottom")
        self.copy_dummy = Mos("pmos", 10, 2, 1, "bottom")
        self.load = Mos("pmos", 4, 0.5, 1, "bottom")

        # Array spans x 0 to width; side trunks lie outside it
        self.width = 2 * (self.unit_dummy.width + GAP) + 4 * self.unit.width + 2 * GAP + WIDE_GAP
        self.trunk = {}
        for i, net in enumerate(["tail", "feed1", "nref", "pb", "vss"]):
            self.trunk[net] = -(i + 1) * TRUNK
        for i, net in enumerate(["nbias", "vss_e"]):
            self.trunk[net] = self.width + (i + 1) * TRUNK
        self.edge = (self.trunk["vss"] - 0.6, self.trunk["vss_e"] + 0.6)
        self.pad_x = {"west": self.edge[0] - 1.1, "east": self.edge[1] + 1.5}
        self.spans = {}

    def reach(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def bus(self, net, y, x0, x1):
        """Draw a Metal4 line from x0 to x1 at height y, on to its side trunk."""
        x = self.trunk[net]
        x0, x1 = min(x0, x1, x - 0.2), max(x0, x1, x + 0.2)
        via(self.cell, 3, x, y)
        self.reach(net, y)
        line(self.cell, "Metal4", x0, y, x1, y)

    def ground(self, y):
        """Draw a substrate tie row at height y, tied to both vss trunks."""
        tie(self.cell, self.edge[0] + 0.3, self.edge[1] - 0.3, y, "p")
        for name in ("vss", "vss_e"):
            stack(self.cell, 1, 3, self.trunk[name], y)
            self.reach(name, y)

    def pad(self, net, x, y):
        """Draw a 1 um Metal4 landing pad with the port's name at its centre."""
        rect(self.cell, "Metal4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        label(self.cell, "Metal4", net, x, y)

    def row(self, count, x, y, mos, dummy, gaps=None):
        """Place a row of units from x with a dummy at each end; return the units."""
        gaps = gaps or [GAP] * (count - 1)
        placed = [Unit(self.cell, dummy, x, y)]
        x += dummy.width + GAP
        for i in range(count):
            placed.append(Unit(self.cell, mos, x, y))
            x += mos.width + (gaps[i] if i < len(gaps) else GAP)
        placed.append(Unit(self.cell, dummy, x, y))
        return placed

    def ground_dummies(self, units, tie_y):
        for dummy in (units[0], units[-1]):
            dummy.extend(range(dummy.count), tie_y)
            dummy.tie_gate(0)

    # iref units, four rows of four
    def array(self):
        for r, pattern in enumerate(ARRAY_ROWS):
            yr = r * ROW_PITCH
            self.ground(yr - 0.9)
            units = self.row(4, 0.0, yr, self.unit, self.unit_dummy, gaps=[GAP, WIDE_GAP, GAP])
            self.ground_dummies(units, yr - 0.9)
            spans = {}
            for kind, unit in zip(pattern, units[1:-1]):
                unit.extend(unit.sources(), yr - 0.9)
                if kind == "X":
                    unit.extend(unit.drains(), yr - 0.9)
                    unit.tie_gate(0)
                    continue
                net = ARRAY_NETS[kind]
                unit.strap(unit.drains(), yr + ARRAY_Y[net], up_to=4, at=1)
                spans.setdefault(net, []).append(unit.sx(1))
                if kind == "B":
                    unit.extend(unit.drains(), unit.gate_y)
                else:
                    unit.gate_drop(unit.sx(8), yr + ARRAY_Y["nbias"])
                    spans.setdefault("nbias", []).append(unit.sx(8))
            for net, xs in spans.items():
                self.bus(net, yr + ARRAY_Y[net], min(xs), max(xs))

        # nbias leaves east on the top row's gate line, level with the core's
        y = 3 * ROW_PITCH + ARRAY_Y["nbias"]
        line(self.cell, "Metal4", self.trunk["nbias"], y, self.pad_x["east"], y)
        self.pad("nbias", self.pad_x["east"], y)

    # Cascode row of the reference and the feed
    def cascodes(self):
        yc = CASCODE_BASE
        self.ground(yc - 0.9)
        units = self.row(len(CASCODE_ROW), 0.0, yc, self.cascode, self.cascode_dummy)
        self.ground_dummies(units, yc - 0.9)
        spans = {}
        for kind, unit in zip(CASCODE_ROW, units[1:-1]):
            source, drain = CASCODE_NETS[kind]
            unit.strap(unit.sources(), yc + CASCODE_Y[source], up_to=4, at=0)
            unit.strap(unit.drains(), yc + CASCODE_Y[drain], up_to=4, at=1)
            unit.gate_drop(unit.sx(4), yc + CASCODE_Y["iref"])
            spans.setdefault(source, []).append(unit.sx(0))
            spans.setdefault(drain, []).append(unit.sx(1))
            spans.setdefault("iref", []).append(unit.sx(4))
        for net in ("feed1", "pb"):
            self.bus(net, yc + CASCODE_Y[net], min(spans[net]), max(spans[net]))
        self.cascode_units = units

        # iref comes in from the west edge
        y = yc + CASCODE_Y["iref"]
        line(self.cell, "Metal4", self.pad_x["west"], y, max(spans["iref"]), y)
        self.pad("iref", self.pad_x["west"], y)

        # nbias filter east of the row, nref at its west head
        resistor = kit.device("rppd", "rppd_w0p5_l10", w="0.5u", l="10u", b=0)
        head_y = yc + CASCODE_Y["nref"]
        east = self.trunk["nbias"] - 2.5
        west = place_resistor(self.cell, resistor, east, head_y)
        for x in (west, east):
            stack(self.cell, 1, 4, x, head_y)
        self.bus("nref", head_y, min(spans["nref"]), west)
        self.bus("nbias", head_y, east, east)

    # OTA pair, replica diode and replica triode
    def pair_band(self):
        yp = PAIR_BASE
        self.ground(yp - 0.9)
        units = self.row(len(PAIR_ROW), 0.0, yp, self.pair, self.pair_dummy)
        self.ground_dummies(units, yp - 0.9)
        spans = {}
        for name, unit in zip(PAIR_ROW, units[1:-1]):
            drain, gate = ("oa", "rtop") if name == "MA1" else ("vcm", "vrg")
            unit.strap(unit.sources(), yp + PAIR_Y["tail"], up_to=4, at=0)
            unit.strap(unit.drains(), yp + PAIR_Y[drain], up_to=4, at=1)
            unit.gate_drop(unit.sx(4), yp + PAIR_Y[gate])
            spans.setdefault("tail", []).append(unit.sx(0))
            spans.setdefault(drain, []).append(unit.sx(1))
            spans.setdefault(gate, []).append(unit.sx(4))
        self.bus("tail", yp + PAIR_Y["tail"], min(spans["tail"]), max(spans["tail"]))
        self.pair_end = units[-1].x + units[-1].mos.width

        # Replica diode: drains on the gate bar, sources on Metal2 to RD
        diode = Unit(self.cell, self.diode, self.pair_end + WIDE_GAP, yp)
        diode.extend(diode.drains(), diode.gate_y)
        diode.strap(diode.sources(), yp + PAIR_Y["tail"])
        diode.strap(diode.drains(), yp + PAIR_Y["rtop"], up_to=4, at=1)
        spans["rtop"].append(diode.sx(1))

        # Replica triode under RD's east head
        self.rd_east = self.width - 2.6
        replica = Unit(self.cell, self.replica, self.rd_east - self.replica.strip_x(1), yp)
        replica.extend([0], yp - 0.9)
        replica.gate_drop(replica.sx(0), yp + PAIR_Y["vrg"])
        stack(self.cell, 1, 3, replica.sx(1), yp + 3.0)
        self.rx_low = yp + 3.0

        # Keep the pair-band spans for the lines drawn once the risers are placed
        self.riser = {"rtop": self.pair_end + WIDE_GAP / 2}
        self.spans_pair = spans
        self.yp = yp

    # PMOS copy and OTA load in one well
    def copy_band(self):
        ym = COPY_BASE
        units = self.row(len(COPY_ROW), 0.0, ym, self.copy, self.copy_dummy)
        for dummy in (units[0], units[-1]):
            dummy.extend(range(dummy.count), WELL_TIE)
            dummy.tie_gate(0)
        mpt = []
        for kind, unit in zip(COPY_ROW, units[1:-1]):
            unit.extend(unit.sources(), WELL_TIE)
            if kind == "B":
                unit.extend(unit.drains(), unit.gate_y)
            else:
                unit.strap(unit.drains(), ym + COPY_Y["rtop"], up_to=4, at=1)
                mpt.append(unit.sx(1))
        first, last = units[1], units[-2]
        rect(self.cell, "Metal1", first.x + first.mos.strips[0][0], first.gate_y - 0.13,
             last.x + last.mos.strips[-1][1], first.gate_y + 0.13)

        # pb out west to its trunk on Metal2
        stack(self.cell, 1, 2, first.sx(0), first.gate_y)
        rect(self.cell, "Metal2", self.trunk["pb"], first.gate_y - 0.15, first.sx(0), first.gate_y + 0.15)
        via(self.cell, 2, self.trunk["pb"], first.gate_y)
        self.reach("pb", first.gate_y)

        # rtop from the copies down to the pair band
        x = self.riser["rtop"]
        line(self.cell, "Metal4", min(mpt), ym + COPY_Y["rtop"], x, ym + COPY_Y["rtop"])
        via(self.cell, 3, x, ym + COPY_Y["rtop"])
        line(self.cell, "Metal3", x, self.yp + PAIR_Y["rtop"], x, ym + COPY_Y["rtop"])
        via(self.cell, 3, x, self.yp + PAIR_Y["rtop"])

        # OTA load: d MA3 MA4 d, gates joined, MA3 a diode
        yl = LOAD_BASE
        copy_end = units[-1].x + units[-1].mos.width
        loads = self.row(2, copy_end + WIDE_GAP, yl, self.load, self.load)
        for dummy in (loads[0], loads[-1]):
            dummy.extend(range(dummy.count), WELL_TIE)
            dummy.tie_gate(0)
        ma3, ma4 = loads[1], loads[2]
        for unit in (ma3, ma4):
            unit.extend(unit.sources(), WELL_TIE)
        ma3.extend(ma3.drains(), ma3.gate_y)
        rect(self.cell, "Metal1", ma3.x + ma3.mos.strips[0][0], ma3.gate_y - 0.13,
             ma4.x + ma4.mos.strips[-1][1], ma3.gate_y + 0.13)
        ma4.strap(ma4.drains(), yl + LOAD_Y["vcm"], up_to=4, at=1)
        self.riser["oa"] = ma3.x + ma3.mos.width + GAP / 2
        self.riser["vcm"] = ma4.sx(1)
        self.vcm_load_y = yl + LOAD_Y["vcm"]

        # oa riser from the pair band up to the load gates
        x = self.riser["oa"]
        stack(self.cell, 1, 3, x, ma3.gate_y)
        line(self.cell, "Metal3", x, self.yp + PAIR_Y["oa"], x, ma3.gate_y)
        via(self.cell, 3, x, self.yp + PAIR_Y["oa"])

        # Well and its tie
        right = loads[-1].x + loads[-1].mos.width
        tie(self.cell, -0.3, right + 0.3, WELL_TIE, "n")
        rect(self.cell, "NWell", -0.7, ym - 0.7, right + 0.7, WELL_TIE + 0.6)
        self.well_right = right + 0.7

    # Pair-band lines, RD and the vcm and vrg ports
    def stack_lines(self):
        yp, spans = self.yp, self.spans_pair
        line(self.cell, "Metal4", min(spans["oa"]), yp + PAIR_Y["oa"], self.riser["oa"], yp + PAIR_Y["oa"])
        line(self.cell, "Metal4", min(spans["vcm"]), yp + PAIR_Y["vcm"], self.riser["vcm"], yp + PAIR_Y["vcm"])
        line(self.cell, "Metal4", min(spans["rtop"]), yp + PAIR_Y["rtop"], max(spans["rtop"]), yp + PAIR_Y["rtop"])
        vrg_y = yp + PAIR_Y["vrg"]
        line(self.cell, "Metal4", min(spans["vrg"]), vrg_y, self.pad_x["east"], vrg_y)
        self.pad("vrg", self.pad_x["east"], vrg_y)

        # vcm riser from the pair band past the load to the north edge
        x = self.riser["vcm"]
        top = WELL_TIE + 1.8
        via(self.cell, 3, x, yp + PAIR_Y["vcm"])
        line(self.cell, "Metal3", x, yp + PAIR_Y["vcm"], x, top)
        via(self.cell, 3, x, top)
        self.pad("vcm", x, top)
        y = self.vcm_load_y
        line(self.cell, "Metal4", x, y, self.pad_x["east"], y)
        self.pad("vcm", self.pad_x["east"], y)

        # RD above the replica, rd on its west head and rx on its east head
        resistor = kit.device("rppd", "rppd_w2_l16", w="2u", l="16u", b=0)
        east = self.rd_east
        head_y = COPY_BASE + 3.4
        west = place_resistor(self.cell, resistor, east, head_y)
        for x in (west, east):
            stack(self.cell, 1, 3, x, head_y)
        via(self.cell, 2, west, yp + PAIR_Y["tail"])
        line(self.cell, "Metal3", west, yp + PAIR_Y["tail"], west, head_y)
        line(self.cell, "Metal3", east, self.rx_low, east, head_y)

    # vcm capacitor over the array, bottom plate on the west vss trunk
    def capacitor(self):
        capacitor = kit.device("cmim", "cmim_w30_l30", w="30u", l="30u")
        x, y = 0.0, -0.4
        self.cell.add(gdstk.Reference(capacitor, (x, y)))
        trunk_x = self.trunk["vss"]
        rect(self.cell, "Metal5", trunk_x - 0.5, y - 0.6, x - 0.6, y + 30.6)
        for yv in (5.6, 12.8, 20.0):
            stack(self.cell, 3, 5, trunk_x, yv)
            self.reach("vss", yv)

        # Top plate out past the bottom plate's north edge, then up to the pair band's vcm line
        strip_x = self.cascode_units[3].sx(2)
        island_y = CASCODE_BASE + CASCODE_Y["vcm"]
        rect(self.cell, "TopMetal1", strip_x - 0.82, y + 28.0, strip_x + 0.82, island_y + 0.82)
        rect(self.cell, "TopVia1", strip_x - 0.21, island_y - 0.21, strip_x + 0.21, island_y + 0.21)
        rect(self.cell, "Metal5", strip_x - 0.5, island_y - 0.5, strip_x + 0.5, island_y + 0.5)
        via(self.cell, 4, strip_x, island_y)
        via(self.cell, 3, strip_x, island_y)
        line(self.cell, "Metal3", strip_x, island_y, strip_x, self.yp + PAIR_Y["vcm"])
        via(self.cell, 3, strip_x, self.yp + PAIR_Y["vcm"])

    # Supply pads and names
    def supplies(self):
        for net, x, y in (("vss", kit.snap(self.width * 0.7, 0.5), -0.9), ("vdd", 30.0, WELL_TIE)):
            stack(self.cell, 1, 4, x, y, columns=3)
            self.pad(net, x, y)
            label(self.cell, "Metal1", net, x + 3.0, y)

    def trunks(self):
        for net, (low, high) in self.spans.items():
            line(self.cell, "Metal3", self.trunk[net], low - 0.2, self.trunk[net], high + 0.2)

    def build(self):
        print("placing the iref units")
        self.array()
        print("placing the cascode row and the nbias filter")
        self.cascodes()
        print("placing the OTA pair and the replica stack")
        self.pair_band()
        print("placing the PMOS copy and the OTA load")
        self.copy_band()
        self.stack_lines()
        print("placing the vcm capacitor")
        self.capacitor()
        self.supplies()
        self.trunks()
        return self.cell


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tap_bias.gds"
    kit.write(Bias().build(), output)


if __name__ == "__main__":
    main()
