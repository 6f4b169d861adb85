# Layout helpers on the SG13G2 kit

import os
import shutil
import sys
import tempfile

import gdstk

# GDS layers of the kit
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Via and contact rules
CONT = 0.16
VIA = 0.19
VIA_SPACE = 0.22
VIA_END = 0.05
PAD = 0.4

_cache = {}


def _kit_library():
    """Load the kit's PCell library into KLayout's Python module."""
    import pya
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    for path in (root, os.path.join(root, "pycell4klayout-api/source/python")):
        if path not in sys.path:
            sys.path.append(path)
    # The kit's library writes each PCell module, preprocessed, to one fixed name in the
    # temporary folder, runs it and deletes it, so two layout scripts that start together
    # delete each other's file. Each process therefore loads it through a folder of its own.
    private = tempfile.mkdtemp(prefix="kit-pcells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    return pya


def device(kind, name, **params):
    """Draw one kit PCell with KLayout and return it as a flat gdstk cell."""
    key = (kind, tuple(sorted(params.items())))
    if key in _cache:
        return _cache[key]
    pya = _kit_library()
    layout = pya.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    if pcell is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)

    # Drop the PCell's own texts, which would name nets in the extraction
    for index in layout.layer_indexes():
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "device.gds")
        layout.write(path, pya.SaveLayoutOptions())
        cell = gdstk.read_gds(path).cells
    cell = next(c for c in cell if c.name == name)
    _cache[key] = cell
    return cell


def shapes(cell, layer):
    """Bounding boxes of a device's shapes on one layer, sorted by x."""
    number, datatype = LAYER[layer]
    boxes = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(boxes))


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    """Put a net name on a metal, as text and as a pin shape for extraction."""
    number, _ = LAYER[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=TEXT))


def via(cell, lower, x, y, columns=1, rows=1):
    """Draw an array of cuts from metal number lower to lower + 1, centred at x, y.

    Both metals get the end enclosure on every side. Metal2 to Metal5 get a pad of at least
    0.4 um, their minimum area for a lone via. A Metal1 pad is meant to sit on a strip or bar.
    """
    cut = VIAS[lower - 1]
    pitch = VIA + VIA_SPACE
    width = columns * VIA + (columns - 1) * VIA_SPACE
    height = rows * VIA + (rows - 1) * VIA_SPACE
    for i in range(columns):
        for j in range(rows):
            cx = x - width / 2 + VIA / 2 + i * pitch
            cy = y - height / 2 + VIA / 2 + j * pitch
            rect(cell, cut, cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)
    for metal in (METALS[lower - 1], METALS[lower]):
        pad = 0 if metal == "Metal1" else PAD / 2
        half_x = max(width / 2 + VIA_END, pad)
        half_y = max(height / 2 + VIA_END, pad)
        rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def stack(cell, lower, upper, x, y, columns=1, rows=1):
    """Stack vias from metal number lower up to metal number upper at one place."""
    for metal in range(lower, upper):
        via(cell, metal, x, y, columns, rows)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def tie(cell, start, end, at, kind, width=0.5, vertical=False):
    """Draw a substrate (p) or well (n) tie row from start to end, centred at at, with Metal1 on
    top; a vertical tie runs along y."""
    def box(layer, low, high, grow=0.0, band=None):
        half = width / 2 if band is None else band
        if vertical:
            rect(cell, layer, at - half - grow, low - grow, at + half + grow, high + grow)
        else:
            rect(cell, layer, low - grow, at - half - grow, high + grow, at + half + grow)

    box("Activ", start, end)
    if kind == "p":
        box("pSD", start, end, grow=0.03)
    count = int((end - start - 0.14 - CONT) // 0.36) + 1
    first = (start + end) / 2 - (count - 1) * 0.36 / 2
    for i in range(count):
        centre = first + i * 0.36
        box("Cont", centre - CONT / 2, centre + CONT / 2, band=CONT / 2)
    box("Metal1", start, end, band=0.15)


class Mos:
    """A kit MOS PCell with its gate fingers joined by a contacted poly bar above (top) or below it."""

    def __init__(self, kind, w, l, ng, gate="top"):
        tag = f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
        pcell = device(kind, tag, w=f"{w}u", l=f"{l}u", ng=ng)
        self.cell = gdstk.Cell(f"{tag}_{gate}")
        self.cell.add(gdstk.Reference(pcell))
        active = max(shapes(pcell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.width = active[2]
        self.height = active[3]
        self.strips = sorted({(b[0], b[2]) for b in shapes(pcell, "Metal1")})
        self.fingers = sorted({(b[0], b[2]) for b in shapes(pcell, "GatPoly")})

        # Join the fingers 0.18 um off the active area
        if gate == "top":
            y0 = self.height + 0.18
        else:
            y0 = -0.18 - 0.30
        self.gate_y = y0 + 0.15
        left, right = self.fingers[0][0], self.fingers[-1][1]
        rect(self.cell, "GatPoly", left, y0, right, y0 + 0.30)
        for fx0, fx1 in self.fingers:
            cx = (fx0 + fx1) / 2
            rect(self.cell, "Cont", cx - CONT / 2, y0 + 0.07, cx + CONT / 2, y0 + 0.23)
        rect(self.cell, "Metal1", min(left, self.strips[0][0]), y0 + 0.02,
             max(right, self.strips[-1][1]), y0 + 0.28)

    def strip_x(self, index):
        x0, x1 = self.strips[index]
        return (x0 + x1) / 2


class Unit:
    """One placed MOS unit and the wiring drawn onto it."""

    def __init__(self, cell, mos, x, y):
        cell.add(gdstk.Reference(mos.cell, (x, y)))
        self.cell, self.mos, self.x, self.y = cell, mos, x, y
        self.gate_y = y + mos.gate_y

    @property
    def count(self):
        return len(self.mos.strips)

    def sx(self, index):
        return self.x + self.mos.strip_x(index)

    def sources(self):
        return list(range(0, self.count, 2))

    def drains(self):
        return list(range(1, self.count, 2))

    def extend(self, strips, y):
        """Run Metal1 strips on to a tie row or a bar at height y."""
        top = self.y + self.mos.height
        for index in strips:
            x0, x1 = self.mos.strips[index]
            low, high = (min(y, self.y), self.y) if y < self.y else (top, max(y, top))
            rect(self.cell, "Metal1", self.x + x0, low, self.x + x1, high)

    def strap(self, strips, y, up_to=None, at=None):
        """Join strips with a Metal2 bar at height y, and stack it up to metal up_to at strip at."""
        xs = [self.sx(i) for i in strips]
        rect(self.cell, "Metal2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        for x in xs:
            via(self.cell, 1, x, y)
        if up_to:
            stack(self.cell, 2, up_to, self.sx(strips[0] if at is None else at), y)

    def gate_drop(self, x, y):
        """Take the gate bar up to Metal3 at x, and run Metal3 to a Metal4 bus at height y."""
        stack(self.cell, 1, 3, x, self.gate_y)
        rect(self.cell, "Metal3", x - 0.15, min(y, self.gate_y), x + 0.15, max(y, self.gate_y))
        via(self.cell, 3, x, y)

    def tie_gate(self, strip):
        """Join the gate bar to one strip, for a dummy."""
        self.extend([strip], self.gate_y)


def line(cell, layer, x0, y0, x1, y1, width=0.3):
    """Draw a straight horizontal or vertical wire of the given width."""
    if y0 == y1:
        rect(cell, layer, min(x0, x1), y0 - width / 2, max(x0, x1), y0 + width / 2)
    else:
        rect(cell, layer, x0 - width / 2, min(y0, y1), x0 + width / 2, max(y0, y1))


def write(cell, path):
    """Write a cell and every cell under it to a GDS file, making its folder."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: wrote {path}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
