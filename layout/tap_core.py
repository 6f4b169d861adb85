# Multiplier core layout

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import Mos, Unit, line, rect, stack, tie, via, label  # noqa: E402

# Unit order of the core rows: each converter, each data side and each group centred on the middle
CORE_ORDER = ["1a", "2b", "1b", "2a", "2a", "1b", "2b", "1a"] * 2
# Group: triode gate, cascode gate, cascode drain, triode drain net
GROUPS = {
    "1a": ("gp", "g1", "pp", "xa1"),
    "1b": ("gn", "g1", "pn", "xb1"),
    "2a": ("gp", "g2", "pn", "xa2"),
    "2b": ("gn", "g2", "pp", "xb2"),
}
# Tail rows, A on s1 and B on s2, common centroid in two dimensions
TAIL_ROWS = ["ABBA", "BAAB", "BAAB", "ABBA"]

PITCH = 4.7          # core column, a cascode unit and its gap
TRUNK = 1.0          # pitch of the side trunks


class Core:
    def __init__(self):
        self.cell = gdstk.Cell("tap_core")
        self.triode = Mos("nmos", 6.25, 0.4, 1, "top")
        self.cascode = Mos("nmos", 48, 0.5, 4, "top")

        # End dummies are one finger of the unit they stand beside, every terminal on a rail
        self.triode_dummy = self.triode
        self.cascode_dummy = Mos("nmos", 12, 0.5, 1, "top")
        self.weight = Mos("nmos", 10, 1, 8, "bottom")
        self.weight_dummy = Mos("nmos", 1.25, 1, 1, "bottom")
        self.tail = Mos("nmos", 40, 2, 8, "top")
        self.tail_dummy = Mos("nmos", 5, 2, 1, "top")
        self.pmos = Mos("pmos", 80, 1, 8, "bottom")
        self.pmos_dummy = Mos("pmos", 10, 1, 1, "bottom")

        # Core array spans x 0 to width; side trunks lie outside it
        self.width = 2 * (self.cascode_dummy.width + 0.9) + 18 * PITCH - (PITCH - self.cascode.width)
        self.left = -1.0
        self.right = self.width + 1.0
        self.trunk = {}
        for i, (west, east) in enumerate([("d1", "d2"), ("g1", "g2"), ("s1", "s2"), ("vss", "vss_e")]):
            self.trunk[west] = self.left - i * TRUNK
            self.trunk[east] = self.right + i * TRUNK
        self.edge = (self.trunk["vss"] - 0.6, self.trunk["vss_e"] + 0.6)
        self.spans = {}

    def reach(self, net, y):
        """Note that a trunk must reach height y."""
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def bus(self, net, y, x0=None, x1=None):
        """Draw a Metal4 bus across the array at height y, joined to its side trunk if it has one."""
        x0 = 0 if x0 is None else x0
        x1 = self.width if x1 is None else x1
        if net in self.trunk:
            x0 = min(x0, self.trunk[net] - 0.2)
            via(self.cell, 3, self.trunk[net], y)
            self.reach(net, y)
        line(self.cell, "Metal4", x0, y, x1, y)

    def bus_east(self, net, y):
        """Draw a Metal4 bus across the array, joined to its trunk on the east side."""
        x0 = 0
        x1 = self.trunk[net] + 0.2
        via(self.cell, 3, self.trunk[net], y)
        self.reach(net, y)
        line(self.cell, "Metal4", x0, y, x1, y)

    def shield(self, y):
        """Draw a Metal4 vss line across the array, tied to both vss trunks."""
        line(self.cell, "Metal4", self.trunk["vss"] - 0.2, y, self.trunk["vss_e"] + 0.2, y)
        for name in ("vss", "vss_e"):
            via(self.cell, 3, self.trunk[name], y)
            self.reach(name, y)

    def ground(self, y):
        """Draw a substrate tie row at height y, tied to both vss trunks."""
        tie(self.cell, self.edge[0] + 0.3, self.edge[1] - 0.3, y, "p")
        for name in ("vss", "vss_e"):
            stack(self.cell, 1, 3, self.trunk[name], y)
            self.reach(name, y)

    # Core array: triode row, cascode row and replica stacks
    def array(self, y):
        bus_y = {"gp": 1.0, "gn": 1.7, "xa1": 3.6, "xb1": 4.3, "xa2": 5.0, "xb2": 5.7, "vcm": 6.4,
                 "pp": 13.0, "pn": 13.7, "g1": 17.5, "g2": 18.2}
        bus_y = {net: y + offset for net, offset in bus_y.items()}
        yc = y + 8.0
        self.ground(y - 0.9)
        self.ground(yc + 13.2)

        # Columns: dummy, replica 1, 16 core units, replica 2, dummy
        dummy_width = self.cascode_dummy.width
        first = dummy_width + 0.9
        columns = [("r1", first)]
        columns += [(group, first + (k + 1) * PITCH) for k, group in enumerate(CORE_ORDER)]
        columns += [("r2", first + 17 * PITCH)]
        for group, x in columns:
            triode = Unit(self.cell, self.triode, x, y)
            cascode = Unit(self.cell, self.cascode, x, yc)
            triode.extend([0], y - 0.9)
            if group in GROUPS:
                gate, cascode_gate, drain, node = GROUPS[group]
                triode.gate_drop(triode.sx(0), bus_y[gate])
                stack(self.cell, 1, 4, triode.sx(1), bus_y[node])
                cascode.strap(cascode.drains(), bus_y[drain], up_to=4, at=3)
            else:
                side = group[1]
                node = "xr" + side
                cascode_gate = "g" + side
                triode.gate_drop(triode.sx(0), bus_y["vcm"])
                stack(self.cell, 1, 3, triode.sx(1), bus_y["xa1"])
                label(self.cell, "Metal3", node, triode.sx(1), bus_y["xa1"])
                cascode.strap(cascode.drains(), bus_y[cascode_gate], up_to=4, at=3)

            # Triode drain up to the cascode sources
            x_line = triode.sx(1)
            cascode.strap(cascode.sources(), yc + 0.5)
            via(self.cell, 2, x_line, yc + 0.5)
            line(self.cell, "Metal3", x_line, bus_y["xa1"] if group not in GROUPS else bus_y[node],
                 x_line, yc + 0.5)
            cascode.gate_drop(cascode.sx(4), bus_y[cascode_gate])

        # End dummies, every terminal on vss
        for x in (0, self.width - dummy_width):
            triode = Unit(self.cell, self.triode_dummy, x, y)
            triode.extend([0, 1], y - 0.9)
            triode.tie_gate(0)
            cascode = Unit(self.cell, self.cascode_dummy, x, yc)
            cascode.extend([0, 1], yc + 13.2)

        # Buses and their names, the data pair 1.6 um clear of the others so gp and gn see the same
        for net in ("gp", "gn", "xa1", "xb1", "xa2", "xb2", "vcm", "pp", "pn"):
            self.bus(net, bus_y[net])
            label(self.cell, "Metal4", net, self.width / 2, bus_y[net])
        self.bus("g1", bus_y["g1"])
        self.bus_east("g2", bus_y["g2"])
        return yc + 13.2

    def row(self, units, y, mos, dummy, gaps=None):
        """Place a centred row of units with a dummy at each end; return the units."""
        gaps = gaps or [0.8] * (len(units) - 1)
        total = 2 * (dummy.width + 0.8) + len(units) * mos.width + sum(gaps)
        x = (self.width - total) / 2
        placed = [Unit(self.cell, dummy, x, y)]
        x += dummy.width + 0.8
        for i in range(len(units)):
            placed.append(Unit(self.cell, mos, x, y))
            x += mos.width + (gaps[i] if i < len(gaps) else 0.8)
        placed.append(Unit(self.cell, dummy, x, y))
        return placed

    # Split tails, four rows of four units
    def tails(self, y):
        for k, pattern in enumerate(TAIL_ROWS):
            yr = y + k * 7.2
            self.ground(yr - 0.9)
            units = self.row(pattern, yr, self.tail, self.tail_dummy, gaps=[0.8, 1.6, 0.8])
            for dummy in (units[0], units[-1]):
                dummy.extend([0, 1], yr - 0.9)
                dummy.tie_gate(0)
            for side, unit in zip(pattern, units[1:-1]):
                net = "s1" if side == "A" else "s2"
                unit.extend(unit.sources(), yr - 0.9)
                unit.strap(unit.drains(), yr + (2.0 if net == "s1" else 2.7), up_to=4, at=1)
                unit.gate_drop(unit.sx(8), yr + 4.0)
            self.bus("s1", yr + 2.0)
            self.bus_east("s2", yr + 2.7)
            line(self.cell, "Metal4", units[0].x, yr + 4.0, units[-1].x + units[-1].mos.width, yr + 4.0)
            self.nbias_x = units[2].x + self.tail.width + 0.8
            via(self.cell, 3, self.nbias_x, yr + 4.0)
        line(self.cell, "Metal3", self.nbias_x, y + 4.0, self.nbias_x, y + 3 * 7.2 + 4.0)
        label(self.cell, "Metal4", "nbias", self.nbias_x, y + 4.0)
        label(self.cell, "Metal4", "s1", self.trunk["s1"], y + 2.0)
        label(self.cell, "Metal4", "s2", self.trunk["s2"], y + 2.7)
        return y + 3 * 7.2 + 5.5

    # Weight pair in ABBA order, degeneration resistor below it
    def weights(self, y):
        self.ground(y - 5.4)
        units = self.row(["1", "2", "2", "1"], y, self.weight, self.weight_dummy)
        for dummy in (units[0], units[-1]):
            dummy.extend([0, 1], y - 5.4)
        for side, unit in zip("1221", units[1:-1]):
            unit.strap(unit.sources(), y + 0.3)
            stack(self.cell, 2, 3, unit.sx(0), y + 0.3)
            source_y = y - (3.8 if side == "1" else 4.5)
            line(self.cell, "Metal3", unit.sx(0), y + 0.3, unit.sx(0), source_y)
            via(self.cell, 3, unit.sx(0), source_y)
            unit.strap(unit.drains(), y + 0.95)
            stack(self.cell, 2, 3, unit.sx(1), y + 0.95)
            drain_y = y + (2.2 if side == "1" else 2.9)
            line(self.cell, "Metal3", unit.sx(1), y + 0.95, unit.sx(1), drain_y)
            via(self.cell, 3, unit.sx(1), drain_y)
            unit.gate_drop(unit.sx(8), y - (1.7 if side == "1" else 2.4))
        x0, x1 = units[1].x, units[-2].x + self.weight.width
        for net, offset in (("wp", -1.7), ("wn", -2.4)):
            line(self.cell, "Metal4", x0, y + offset, x1, y + offset)
            label(self.cell, "Metal4", net, (x0 + x1) / 2, y + offset)

        # Shield the weight pair's gate lines with vss on both sides
        self.shield(y - 1.0)
        self.shield(y - 3.1)
        self.bus("s1", y - 3.8)
        self.bus_east("s2", y - 4.5)
        self.bus("d1", y + 2.2)
        self.bus_east("d2", y + 2.9)

        # Degeneration resistor, s1 at its west end and s2 at its east end
        resistor = kit.device("rppd", "rppd_w1_l16", w="1u", l="16u", b=0)
        yr = y - 7.2
        xr = self.width / 2 + 8.0
        self.cell.add(gdstk.Reference(resistor, (xr, yr), rotation=1.5707963267948966))
        for end_x, bus_y in ((xr - 16.28, y - 3.8), (xr + 0.28, y - 4.5)):
            stack(self.cell, 1, 3, end_x, yr + 0.5)
            line(self.cell, "Metal3", end_x, yr + 0.5, end_x, bus_y)
            via(self.cell, 3, end_x, bus_y)
        return y + 3.3

    # PMOS mirrors into the replica stacks
    def mirrors(self, y):
        units = self.row(["R1", "W1", "W2", "R2"], y, self.pmos, self.pmos_dummy)
        tie_y = y + 10.9
        tie(self.cell, units[0].x - 0.3, units[-1].x + units[-1].mos.width + 0.3, tie_y, "n")
        rect(self.cell, "NWell", units[0].x - 0.7, y - 0.7, units[-1].x + units[-1].mos.width + 0.7,
             tie_y + 0.6)
        label(self.cell, "Metal1", "vdd", self.width / 2, tie_y)
        for dummy in (units[0], units[-1]):
            dummy.extend([0, 1], tie_y)
            dummy.tie_gate(0)
        bus_y = {"d1": y + 2.0, "d2": y + 2.7, "g1": y + 6.0, "g2": y + 6.7}
        for role, unit in zip(["R1", "W1", "W2", "R2"], units[1:-1]):
            side = role[1]
            unit.extend(unit.sources(), tie_y)
            drain = ("g" if role[0] == "R" else "d") + side
            unit.strap(unit.drains(), bus_y[drain], up_to=4, at=1)
            unit.gate_drop(unit.sx(8), bus_y["d" + side])
        self.bus("d1", bus_y["d1"])
        self.bus_east("d2", bus_y["d2"])
        self.bus("g1", bus_y["g1"])
        self.bus_east("g2", bus_y["g2"])
        for net in ("d1", "d2"):
            label(self.cell, "Metal4", net, self.width / 2, bus_y[net])
        return tie_y + 0.6

    # Decoupling capacitors over the tails, bottom plates on the vss trunks
    def capacitors(self, y):
        capacitor = kit.device("cmim", "cmim_w20_l20", w="20u", l="20u")
        x = self.trunk["vss"] + 1.0
        for plate, trunk, net in ((x, "vss", "g1"), (self.width - x - 20.0, "vss_e", "g2")):
            self.cell.add(gdstk.Reference(capacitor, (plate, y)))
            west = trunk == "vss"

            # Bottom plate out to the vss trunk
            trunk_x = self.trunk[trunk]
            edge = plate - 0.6 if west else plate + 20.6
            rect(self.cell, "Metal5", trunk_x - 0.5 if west else edge, y - 0.6,
                 edge if west else trunk_x + 0.5, y + 20.6)
            for yv in (y + 2.0, y + 10.0, y + 18.0):
                stack(self.cell, 3, 5, trunk_x, yv)
            self.reach(trunk, y + 2.0)
            self.reach(trunk, y + 18.0)

            # Top plate out past the bottom plate to the g trunk
            strip_x = plate + 0.55 + 0.82 if west else plate + 19.45 - 0.82
            island_y = y + 20.6 + 0.3 + 0.5
            rect(self.cell, "TopMetal1", strip_x - 0.82, y + 18.0, strip_x + 0.82, island_y + 0.82)
            rect(self.cell, "TopVia1", strip_x - 0.21, island_y - 0.21, strip_x + 0.21, island_y + 0.21)
            rect(self.cell, "Metal5", strip_x - 0.5, island_y - 0.5, strip_x + 0.5, island_y + 0.5)
            via(self.cell, 4, strip_x, island_y)
            line(self.cell, "Metal4", strip_x, island_y, self.trunk[net], island_y)
            via(self.cell, 3, self.trunk[net], island_y)
            self.reach(net, island_y)

    def build(self):
        self.capacitors(-0.4)
        top = self.tails(0.0)
        top = self.weights(top + 7.4 + 0.6)
        top = self.mirrors(top + 1.2)
        well_tie = top - 0.6
        top = self.array(top + 1.9)
        label(self.cell, "Metal1", "vss", self.width / 2, -0.9)
        self.trunks()
        self.supply_pads(well_tie, top)
        return self.cell

    # Supply pads for the assembly, on the mirrors' well tie and the top substrate tie
    def supply_pads(self, vdd_y, vss_y):
        # The vdd pads sit 17.5 um either side of the centre, under the mirror's own
        offset = 17.5
        for net, x, y in (("vdd", self.width / 2 - offset, vdd_y), ("vdd", self.width / 2 + offset, vdd_y),
                          ("vss", self.width / 2, vss_y)):
            stack(self.cell, 1, 4, x, y, columns=3)
            rect(self.cell, "Metal4", x - 0.6, y - 0.3, x + 0.6, y + 0.3)
            label(self.cell, "Metal4", net, x, y)

    def trunks(self):
        for net, (low, high) in self.spans.items():
            line(self.cell, "Metal3", self.trunk[net], low - 0.2, self.trunk[net], high + 0.2)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tap_core.gds"
    kit.write(Core().build(), output)


if __name__ == "__main__":
    main()
