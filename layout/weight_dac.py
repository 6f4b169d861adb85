# Weight DAC layout

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import Mos, Unit, label, line, rect, stack, tie, via  # noqa: E402

# Unit array as drawn, top row first, inside a ring of dummies: R the reference diode, 5 to 0 the
# bits and F the fixed unit. The lower half is the upper half turned by half a turn with 0 and F
# exchanged, so every group but those two has its centroid on the centre.
ARRAY = [
    "545R4R535R4R",
    "45R5R3R525R4",
    "5R4R525R534R",
    "R535R015R4R5",
    "5R4R51FR535R",
    "R435R525R4R5",
    "4R525R3R5R54",
    "R4R535R4R545",
]
DRAINS = {"R": "pref", "5": "x5", "4": "x4", "3": "x3", "2": "x2", "1": "x1", "0": "x0", "F": "xf"}

# Drain and gate of XMSP and of XMSN for each bit; the sign bit takes its gates the other way round.
# Either drain may go to either output line, so a bit's two drains can be exchanged here alone.
SWITCHES = {
    0: (("wp", "n0"), ("wn", "b0")),
    1: (("wp", "n1"), ("wn", "b1")),
    2: (("wp", "n2"), ("wn", "b2")),
    3: (("wp", "n3"), ("wn", "b3")),
    4: (("wp", "n4"), ("wn", "b4")),
    5: (("wp", "b5"), ("wn", "n5")),
}
FIXED = ("wn", "vss")  # XMSF

# Slices west to east, and the width and fingers of their switches
SLICES = ["F", 0, 1, 2, 3, 4, 5]
SWITCH_SIZE = {"F": (0.25, 1), 0: (0.25, 1), 1: (0.5, 1), 2: (1, 1), 3: (2, 1), 4: (4, 2), 5: (8, 4)}

# NMOS reference rows: R the diode XMNR, M the copy XMNM
MIRROR = ["MMRMM", "MMRMM"]

# Unit array. ARRAY_X is as far west as the well may come to the ring (NW.f, 0.24 um).
COLUMN = 3.0
ROW = 5.55
TIE = -0.7
ARRAY_X = -0.45
ARRAY_Y = 7.5
TRACKS = {"x5": 3.65, "x4": 3.13, "x3": 2.61, "x2": 2.09, "x1": 1.57, "x0": 1.05, "xf": 0.53}

# Switch and driver slices, heights from the driver NMOS active area. The well's lower edge lies
# exactly on the driver PMOS's own, 0.35 um clear of the driver NMOS.
GATE_Y = 3.6
WELL_BOTTOM = 0.85
NTIE_Y = 2.86
PTAP_Y = -0.7
OUTPUTS = {"wp": 5.2, "wn": 5.8}
DRIVES = {"n": 2.85, "b": 3.45}
CODE_Y = {bit: -0.9 + 0.6 * bit for bit in range(6)}
SLICE_X = 7.6
PAIR_GAP = 1.0
SLICE_GAP = 0.3
PREF_GAP = 1.4
PREF_AFTER = 3
DRIVER_PITCH = 2.0

# Loads and reference
RES_X = -0.4
RES_PITCH = 1.85
RES_Y = -3.5
LOAD_X = 0.1
LOAD_Y = -5.9
M_Y = -4.5
MIRROR_X = 20.3
MIRROR_Y = -5.55
PREF_TRACK = 2.0
RING_X = -1.5

# Keep a riser's via pads clear of the drain pads on the other tracks of the array
RISER_WINDOW = (0.14, 1.92)


def centroids():
    """Check the group counts of the array and print each group's centroid error."""
    rows, columns = len(ARRAY), len(ARRAY[0])
    places = {}
    for r, pattern in enumerate(ARRAY):
        for c, kind in enumerate(pattern):
            places.setdefault(kind, []).append(((c - (columns - 1) / 2) * COLUMN, ((rows - 1) / 2 - r) * ROW))
    counts = {"R": 32, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "F": 1}
    for kind, count in counts.items():
        assert len(places[kind]) == count, f"{kind} has {len(places[kind])} units, not {count}"
        x = sum(p[0] for p in places[kind]) / count
        y = sum(p[1] for p in places[kind]) / count
        print(f"  {DRAINS[kind]:5} {count:2} units, centroid off by {math.hypot(x, y):.2f} um ({x:+.2f}, {y:+.2f})")


def short_gate(mos):
    """Widen the poly under each contact of a gate bar whose fingers are narrower than the contact."""
    for x0, x1 in mos.fingers:
        if x1 - x0 < 0.3:
            middle = (x0 + x1) / 2
            rect(mos.cell, "GatPoly", middle - 0.15, mos.gate_y - 0.15, middle + 0.15, mos.gate_y + 0.15)
    return mos


def stub(cell, x, y0, y1, layer="Metal3"):
    """Vertical wire between two via pads, as wide as the pads when short, to leave no notch."""
    width = 0.2 if abs(y1 - y0) > 2 * kit.PAD else kit.PAD
    rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def heads(cell):
    """Centres of a resistor's two Metal1 heads, bottom first."""
    boxes = kit.shapes(cell, "Metal1")
    low = min(boxes, key=lambda b: b[1])
    high = max(boxes, key=lambda b: b[1])
    return [((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in (low, high)]


class Flip:
    """A MOS cell turned over, so that its gate bar lies below it; y is the active area's top edge."""

    def __init__(self, cell, mos, x, y):
        cell.add(gdstk.Reference(mos.cell, (x, y), x_reflection=True))
        self.mos, self.x, self.y = mos, x, y
        self.gate_y = y - mos.gate_y

    def sx(self, index):
        return self.x + self.mos.strip_x(index)


class Dac:
    def __init__(self):
        self.cell = gdstk.Cell("weight_dac")
        self.unit = Mos("pmos", 4, 2, 1, "top")
        self.reference = Mos("nmos", 4, 2, 1, "top")
        self.made = {}
        self.driver_n = self.short_mos("nmos", 0.5, 1)
        self.driver_p = self.short_mos("pmos", 1, 1)
        self.switch = {bit: self.short_mos("pmos", *size) for bit, size in SWITCH_SIZE.items()}
        self.spans = {}
        self.outputs = {"wp": [], "wn": []}
        self.plan()

    def short_mos(self, kind, w, ng):
        """One minimum-length MOS cell for each size, shared by every place that uses it."""
        key = (kind, w, ng)
        if key not in self.made:
            self.made[key] = short_gate(Mos(kind, w, 0.13, ng, "top"))
        return self.made[key]

    def span(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    # Place the slices, each nudged east until its source riser clears the array's drain pads
    def plan(self):
        self.slices = []
        self.risers = {}
        x = SLICE_X
        for bit in SLICES:
            width = self.switch[bit].width
            for attempt in range(2):
                west = x + 0.6
                east = west + width + PAIR_GAP
                if bit == "F":
                    source_x = west + width + 0.6
                    right = source_x + 0.2
                else:
                    source_x = (west + width + east) / 2
                    right = east + width + 0.65
                offset = round((source_x - ARRAY_X) % COLUMN, 3)
                if RISER_WINDOW[0] <= offset <= RISER_WINDOW[1]:
                    break
                assert attempt == 0
                x += (RISER_WINDOW[0] - offset) % COLUMN
            self.slices.append({"bit": bit, "x": x, "west": west, "east": east, "source_x": source_x})
            self.risers[f"x{str(bit).lower()}"] = source_x
            if bit == PREF_AFTER:
                self.risers["pref"] = right + 0.55
                x = right + PREF_GAP
            else:
                x = right + SLICE_GAP
        self.slices_right = right

    # Draw the PMOS unit array with its dummy ring, well ties and drain tracks
    def array(self):
        rows, columns = len(ARRAY) + 2, len(ARRAY[0]) + 2
        for r in range(rows):
            base = ARRAY_Y + r * ROW
            inner = 0 < r < rows - 1
            pattern = "-" + ARRAY[rows - 2 - r] + "-" if inner else "-" * columns
            units = [Unit(self.cell, self.unit, ARRAY_X + c * COLUMN, base) for c in range(columns)]
            drains = {}
            for kind, unit in zip(pattern, units):
                if kind == "-":
                    unit.extend([0, 1], base + TIE)
                    unit.tie_gate(0)
                    continue
                unit.extend([0], base + TIE)
                net = DRAINS[kind]
                if net == "pref":
                    unit.extend([1], unit.gate_y)
                else:
                    via(self.cell, 1, unit.sx(1), base + TRACKS[net])
                    drains.setdefault(net, []).append(unit.sx(1))
            if not inner:
                continue

            # Join the gate bars along the row and take them to the pref riser
            first, last = units[1], units[-2]
            rect(self.cell, "Metal1", first.x + self.unit.strips[0][0], first.gate_y - 0.13,
                 last.x + self.unit.strips[-1][1], first.gate_y + 0.13)
            stack(self.cell, 1, 3, self.risers["pref"], first.gate_y)
            self.span("pref", first.gate_y)

            # Run the drain tracks out to their risers
            for net, xs in drains.items():
                y = base + TRACKS[net]
                x = self.risers[net]
                line(self.cell, "Metal2", min(xs + [x]), y, max(xs + [x]), y, width=0.2)
                via(self.cell, 2, x, y)
                self.span(net, y)

        # Join the well ties by a rail on each side; the east rail runs on down to the drivers' tie
        self.tie_west = ARRAY_X - 0.14
        self.tie_east = ARRAY_X + (columns - 1) * COLUMN + self.unit.width + 0.14
        assert self.slices_right < self.tie_east - 0.45, f"slices reach {self.slices_right:.2f} um"
        ties = [ARRAY_Y + r * ROW + TIE for r in range(rows)]
        for y in ties:
            tie(self.cell, self.tie_west, self.tie_east, y, "n")
        rect(self.cell, "Metal1", self.tie_west, ties[0], self.tie_west + 0.3, ties[-1])
        rect(self.cell, "Metal1", self.tie_east - 0.3, NTIE_Y, self.tie_east, ties[-1])
        label(self.cell, "Metal1", "vdd", self.tie_east - 0.15, ties[-1])
        self.well_top = ARRAY_Y + (rows - 1) * ROW + 4.7
        rect(self.cell, "NWell", self.tie_west - 0.4, ties[0] - 0.65, self.tie_east + 0.4, self.well_top)

    # Draw one bit's switch pair above its two inverters
    def slice(self, plan):
        bit = plan["bit"]
        mos = self.switch[bit]
        top = GATE_Y + mos.gate_y
        drain_y = top - max(mos.height / 2, 0.14)
        bar_y = top + 0.33
        pairs = [(plan["west"], FIXED)] if bit == "F" else list(zip((plan["west"], plan["east"]), SWITCHES[bit]))
        drives = {"n": [], "b": []}
        sources = []
        for side, (x, (drain, gate)) in enumerate(pairs):
            switch = Flip(self.cell, mos, x, top)
            count = len(mos.strips)

            # Take the sources up to the bar over the pair
            for index in range(0, count, 2):
                x0, x1 = mos.strips[index]
                rect(self.cell, "Metal1", x + x0, top - 0.1, x + x1, bar_y + 0.13)
                sources.append(switch.sx(index))

            # Join the drains on Metal2 and take them up to their output line. A 0.25 um strip and a
            # lone via pad fall short of the Metal1 area, so that pad is widened.
            drains = list(range(1, count, 2))
            for index in drains:
                via(self.cell, 1, switch.sx(index), drain_y)
                if mos.height < 0.4:
                    rect(self.cell, "Metal1", switch.sx(index) - 0.2, drain_y - 0.145, switch.sx(index) + 0.2,
                         drain_y + 0.145)
            if len(drains) > 1:
                rect(self.cell, "Metal2", switch.sx(drains[0]) - 0.2, drain_y - 0.15,
                     switch.sx(drains[-1]) + 0.2, drain_y + 0.15)
            x_drain = switch.sx(drains[0])
            via(self.cell, 2, x_drain, drain_y)
            stub(self.cell, x_drain, drain_y, OUTPUTS[drain])
            via(self.cell, 3, x_drain, OUTPUTS[drain])
            self.outputs[drain].append(x_drain)

            # Take the gate bar out past the pair's outer side and down to its drive line
            if side == 0:
                x_gate = x - 0.45
                rect(self.cell, "Metal1", x_gate - 0.15, switch.gate_y - 0.13, x + mos.strips[0][0] + 0.05,
                     switch.gate_y + 0.13)
            else:
                x_gate = x + mos.width + 0.45
                rect(self.cell, "Metal1", x + mos.strips[-1][1] - 0.05, switch.gate_y - 0.13, x_gate + 0.15,
                     switch.gate_y + 0.13)
            stack(self.cell, 1, 3, x_gate, switch.gate_y)
            if gate == "vss":
                stub(self.cell, x_gate, switch.gate_y, PTAP_Y)
                stack(self.cell, 1, 3, x_gate, PTAP_Y)
            else:
                y = DRIVES[gate[0]]
                stub(self.cell, x_gate, switch.gate_y, y)
                via(self.cell, 3, x_gate, y)
                drives[gate[0]].append(x_gate)

        # Land the riser from the array on the source bar
        x_source = plan["source_x"]
        rect(self.cell, "Metal1", min(sources + [x_source]) - 0.08, bar_y - 0.13, max(sources + [x_source]) + 0.08,
             bar_y + 0.13)
        stack(self.cell, 1, 3, x_source, bar_y)
        self.span(f"x{str(bit).lower()}", bar_y)
        if bit == "F":
            return

        # Place the inverters, code to n and n to b, each an NMOS under a turned PMOS on one gate bar
        x_first = plan["x"] + 0.35
        for stage, x in enumerate((x_first, x_first + DRIVER_PITCH)):
            nmos = Unit(self.cell, self.driver_n, x, 0.0)
            pmos = Flip(self.cell, self.driver_p, x, nmos.gate_y + self.driver_p.gate_y)
            nmos.extend([0], PTAP_Y)
            x0, x1 = self.driver_p.strips[0]
            rect(self.cell, "Metal1", x + x0, pmos.y - 0.1, x + x1, NTIE_Y)

            # Join the drains on Metal2 and take the output up to its drive line
            x_out = nmos.sx(1)
            upper = pmos.y - 0.5
            via(self.cell, 1, x_out, 0.25)
            via(self.cell, 1, x_out, upper)
            line(self.cell, "Metal2", x_out, 0.25, x_out, upper)
            via(self.cell, 2, x_out, upper)
            net = "n" if stage == 0 else "b"
            stub(self.cell, x_out, upper, DRIVES[net])
            via(self.cell, 3, x_out, DRIVES[net])
            drives[net].append(x_out)

            # Feed the gate bar's west end from the code line, or from the first stage's output
            x_gate = x - 0.45
            rect(self.cell, "Metal1", x_gate - 0.15, nmos.gate_y - 0.13, x + x0 + 0.05, nmos.gate_y + 0.13)
            if stage == 0:
                stack(self.cell, 1, 3, x_gate, nmos.gate_y)
                stub(self.cell, x_gate, nmos.gate_y, CODE_Y[bit])
                via(self.cell, 3, x_gate, CODE_Y[bit])
                line(self.cell, "Metal4", x_gate, CODE_Y[bit], self.east, CODE_Y[bit])
                label(self.cell, "Metal4", f"code{bit}", self.east, CODE_Y[bit])
                x_n = x_out
            else:
                via(self.cell, 1, x_gate, nmos.gate_y)
                line(self.cell, "Metal2", x_n, nmos.gate_y, x_gate, nmos.gate_y)

        for net, xs in drives.items():
            line(self.cell, "Metal4", min(xs), DRIVES[net], max(xs), DRIVES[net])

    def slices_band(self):
        for plan in self.slices:
            self.slice(plan)

        # Tie the drivers and draw the well over switches and drivers
        west = SLICE_X - 0.2
        tie(self.cell, west, self.tie_east, NTIE_Y, "n")
        tie(self.cell, west, self.east - 0.25, PTAP_Y, "p")
        line(self.cell, "Metal1", west, PTAP_Y, self.east, PTAP_Y)
        rect(self.cell, "NWell", SLICE_X - 0.7, WELL_BOTTOM, self.tie_east + 0.4, ARRAY_Y)

    # Draw the load pair between dummies, with RM below it
    def loads(self):
        resistor = kit.device("rppd", "rppd_w1_l7p95", w="1u", l="7.95u", b=0)
        (head_x, low), (_, high) = heads(resistor)
        low, high = RES_Y + low, RES_Y + high
        centres = []
        for index, net in enumerate(["vss", "wp", "wn", "vss"]):
            x = RES_X + index * RES_PITCH
            self.cell.add(gdstk.Reference(resistor, (x, RES_Y)))
            centre = x + head_x
            centres.append(centre)
            if net in OUTPUTS:
                stack(self.cell, 1, 3, centre, high)
                stub(self.cell, centre, high, OUTPUTS[net])
                via(self.cell, 3, centre, OUTPUTS[net])
                self.outputs[net].append(centre)

        # Tie the dummies to vss, the west one on the ring and the east one down a line to the drivers' tie
        for y in (low, high):
            rect(self.cell, "Metal1", RING_X, y - 0.15, centres[0], y + 0.15)
        x_line = RES_X + 3 * RES_PITCH + 1.5
        for y in (low, high):
            rect(self.cell, "Metal1", centres[3], y - 0.15, x_line + 0.15, y + 0.15)
        line(self.cell, "Metal1", x_line, low - 0.15, x_line, high + 0.15)
        rect(self.cell, "Metal1", x_line, PTAP_Y - 0.15, SLICE_X, PTAP_Y + 0.15)

        # Run the outputs west over the loads to their names
        for net, xs in self.outputs.items():
            line(self.cell, "Metal4", RING_X, OUTPUTS[net], max(xs), OUTPUTS[net])
            label(self.cell, "Metal4", net, RING_X, OUTPUTS[net])

        # Place RM turned a quarter under the loads
        load = kit.device("rppd", "rppd_w2_l18p5", w="2u", l="18.5u", b=0)
        (load_x, load_low), (_, load_high) = heads(load)
        origin = (LOAD_X - load_low, LOAD_Y + load_x)
        self.cell.add(gdstk.Reference(load, origin, rotation=-math.pi / 2))

        # Join the pair's lower heads, take m to RM's west head and RM's east head down to the ring
        x_m = (centres[1] + centres[2]) / 2
        rect(self.cell, "Metal1", centres[1], low - 0.15, centres[2], low + 0.15)
        line(self.cell, "Metal1", x_m, low, x_m, M_Y)
        line(self.cell, "Metal1", LOAD_X, M_Y, x_m, M_Y)
        line(self.cell, "Metal1", LOAD_X, M_Y, LOAD_X, LOAD_Y)
        line(self.cell, "Metal1", origin[0] + load_high, LOAD_Y, origin[0] + load_high, self.bottom)

    # Draw the NMOS reference rows under the east slices
    def mirror(self):
        gates = []
        columns = len(MIRROR[0]) + 2
        x_pref = self.risers["pref"]
        for r, pattern in enumerate(MIRROR):
            base = MIRROR_Y - r * ROW
            units = [Unit(self.cell, self.reference, MIRROR_X + c * COLUMN, base) for c in range(columns)]
            drains = []
            for kind, unit in zip("-" + pattern + "-", units):
                unit.extend([0], base + TIE)
                if kind == "-":
                    unit.extend([1], base + TIE)
                    unit.tie_gate(0)
                elif kind == "R":
                    unit.extend([1], unit.gate_y)
                    self.iref_x = unit.x + self.reference.width / 2
                else:
                    via(self.cell, 1, unit.sx(1), base + PREF_TRACK)
                    drains.append(unit.sx(1))
            first, last = units[1], units[-2]
            gate_y = first.gate_y
            rect(self.cell, "Metal1", first.x + self.reference.strips[0][0], gate_y - 0.13,
                 last.x + self.reference.strips[-1][1], gate_y + 0.13)
            line(self.cell, "Metal2", min(drains + [x_pref]), base + PREF_TRACK, max(drains + [x_pref]),
                 base + PREF_TRACK)
            via(self.cell, 2, x_pref, base + PREF_TRACK)
            self.span("pref", base + PREF_TRACK)
            gates.append(gate_y)
            if base + TIE > self.bottom:
                tie(self.cell, MIRROR_X - 0.14, self.east - 0.25, base + TIE, "p")
                line(self.cell, "Metal1", MIRROR_X - 0.14, base + TIE, self.east, base + TIE)

        # Join both gate bars on iref and take it east on Metal4
        for y in gates:
            stack(self.cell, 1, 3, self.iref_x, y)
        line(self.cell, "Metal3", self.iref_x, min(gates), self.iref_x, max(gates))
        via(self.cell, 3, self.iref_x, min(gates))
        line(self.cell, "Metal4", self.iref_x, min(gates), self.east, min(gates))
        label(self.cell, "Metal4", "iref", self.east, min(gates))

    def riser_lines(self):
        for net, (low, high) in self.spans.items():
            line(self.cell, "Metal3", self.risers[net], low, self.risers[net], high)

    def ring(self):
        top = self.well_top + 0.6
        for y in (self.bottom, top):
            tie(self.cell, RING_X - 0.25, self.east + 0.25, y, "p")
        for x in (RING_X, self.east):
            tie(self.cell, self.bottom + 0.25, top - 0.25, x, "p", vertical=True)
            rect(self.cell, "Metal1", x - 0.15, self.bottom, x + 0.15, top)
        label(self.cell, "Metal1", "vss", RING_X, self.bottom)

    def build(self):
        print("array centroids")
        centroids()

        # Put the ring's east side 1 um past the well ties and its south side on the lower reference row's tie
        self.east = ARRAY_X + (len(ARRAY[0]) + 1) * COLUMN + self.unit.width + 1.14
        self.bottom = MIRROR_Y - (len(MIRROR) - 1) * ROW + TIE
        print("placing the unit array")
        self.array()
        print("placing the switches and drivers")
        self.slices_band()
        print("placing the loads")
        self.loads()
        print("placing the NMOS reference")
        self.mirror()
        self.riser_lines()
        print("drawing the substrate ring")
        self.ring()
        return self.cell


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/weight_dac.gds"
    kit.write(Dac().build(), output)


if __name__ == "__main__":
    main()
