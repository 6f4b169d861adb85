# Whole-tap assembly

import math
import os
import re
import sys

import gdstk
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = ["tap_input", "tap_core", "tap_bias", "tap_mirror"]
DBU = 0.001

# Spacing of Metal3 to Metal5 and of their cuts, and the clearance kept from the capacitors
SPACE = 0.21
CUT_SPACE = kit.VIA_SPACE
CAPACITOR_CLEAR = 1.0
CAPACITOR_LAYERS = {"MIM": (36, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}

# Gaps between the leaves, in um
NORTH_GAP = 1.5
WEST_GAP = 4.0
SOUTH_GAP = 3.0

# Pitch of a pair's runs, and the clearance of vcm from the gate pair
PAIR_PITCH = 0.7
VCM_CLEAR = 4.0

SIGNAL = 0.3
SUPPLY = 1.0


def dbu(value):
    return int(round(value / DBU))


def box(x0, y0, x1, y1):
    return db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1)))


def pad_half(number, columns, rows):
    """Half size of the pad that kit.via draws on metal number for a cut array."""
    width = columns * kit.VIA + (columns - 1) * kit.VIA_SPACE
    height = rows * kit.VIA + (rows - 1) * kit.VIA_SPACE
    pad = 0 if number == 1 else kit.PAD / 2
    return max(width / 2 + kit.VIA_END, pad), max(height / 2 + kit.VIA_END, pad)


def cut_boxes(x, y, columns, rows):
    pitch = kit.VIA + kit.VIA_SPACE
    width = columns * kit.VIA + (columns - 1) * kit.VIA_SPACE
    height = rows * kit.VIA + (rows - 1) * kit.VIA_SPACE
    for i in range(columns):
        for j in range(rows):
            cx = x - width / 2 + kit.VIA / 2 + i * pitch
            cy = y - height / 2 + kit.VIA / 2 + j * pitch
            yield box(cx - kit.VIA / 2, cy - kit.VIA / 2, cx + kit.VIA / 2, cy + kit.VIA / 2)


def schematic_nets():
    """Top net of every leaf port, as cells/tap.spice wires them: {(leaf, port): net}."""
    ports = {}
    for leaf in LEAVES:
        with open(os.path.join(ROOT, "cells", f"{leaf}.spice")) as file:
            head = re.search(rf"(?im)^\.subckt\s+{leaf}\s+(.*)$", file.read())
        ports[leaf] = head[1].split()
    wiring = {}
    with open(os.path.join(ROOT, "cells", "tap.spice")) as file:
        for line in file:
            words = line.split()
            if words and words[0][0] in "xX" and words[-1] in ports:
                wiring.update({(words[-1], port): net for port, net in zip(ports[words[-1]], words[1:-1])})
    return wiring


class Leaf:
    """One leaf GDS: its cells, its labels and its nets on the metals, in its own coordinates."""

    def __init__(self, name, folder):
        self.name = name
        self.path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(self.path):
            raise SystemExit(f"tap.py: {self.path} is missing")
        self.library = gdstk.read_gds(self.path)
        tops = [cell for cell in self.library.top_level() if cell.name == name]
        if len(tops) != 1:
            raise SystemExit(f"tap.py: {self.path} has no top cell {name}")
        self.cell = tops[0]
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = (x0, y0, x1, y1)
        self.offset = (0.0, 0.0)

        # Connect the metals through their cuts, on a flat copy
        layout = db.Layout()
        layout.read(self.path)
        top = layout.cell(name)
        top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers, self.flat = {}, {}
        for layer in kit.METALS + kit.VIAS:
            index = layout.layer(*kit.LAYER[layer])
            self.layers[layer] = self.l2n.make_layer(index, layer)
            self.flat[layer] = db.Region(top.begin_shapes_rec(index)).merged()
        for layer, spec in CAPACITOR_LAYERS.items():
            self.flat[layer] = db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
        for lower, cut in enumerate(kit.VIAS):
            self.l2n.connect(self.layers[kit.METALS[lower]])
            self.l2n.connect(self.layers[kit.METALS[lower]], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[kit.METALS[lower + 1]])
        self.l2n.connect(self.layers["Metal5"])
        self.l2n.extract_netlist()

        # Labels on the metals, highest metal first
        self.labels = {}
        for layer in reversed(kit.METALS):
            index = layout.find_layer(kit.LAYER[layer][0], kit.TEXT)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    point = (shape.text.x * DBU, shape.text.y * DBU)
                    self.labels.setdefault(shape.text.string, []).append((layer, point))
        self._nets = {}

    def label(self, net, layer=None):
        """Place of a net's first label, on a given metal or the highest, in the assembly's coordinates
        once the leaf is placed."""
        for metal, (x, y) in self.labels.get(net, []):
            if layer in (None, metal):
                return (x + self.offset[0], y + self.offset[1])
        raise SystemExit(f"tap.py: {self.name} has no label {net}" + (f" on {layer}" if layer else ""))

    def net(self, name):
        """The labelled net's shapes on each metal and cut."""
        if name not in self._nets:
            if name not in self.labels:
                raise SystemExit(f"tap.py: {self.name} has no label {name}")
            shapes = {layer: db.Region() for layer in self.layers}
            for metal, (x, y) in self.labels[name]:
                net = self.l2n.probe_net(self.layers[metal], db.DPoint(x, y))
                if net is None:
                    raise SystemExit(f"tap.py: the label {name} of {self.name} at {x:g}, {y:g} is on no {metal}")
                for layer in self.layers:
                    shapes[layer] += self.l2n.shapes_of_net(net, self.layers[layer], True)
            self._nets[name] = {layer: region.merged() for layer, region in shapes.items()}
        return self._nets[name]

    def others(self, names, layer):
        """Shapes on a layer that belong to none of the named nets, in global coordinates."""
        region = self.flat[layer].dup()
        for name in names:
            if name in self.labels:
                region -= self.net(name)[layer]
        return region.moved(dbu(self.offset[0]), dbu(self.offset[1]))

    def clear(self, names, x, y, lower, columns, rows):
        """Whether a cut stack from metal number lower up to Metal5 at a local place keeps clear of other nets."""
        for number in range(lower, 6):
            metal = kit.METALS[number - 1]
            half_x, half_y = pad_half(number, columns, rows)
            pad = db.Region(box(x - half_x, y - half_y, x + half_x, y + half_y)).sized(dbu(SPACE) - 1)
            foreign = self.flat[metal].dup()
            for name in names:
                foreign -= self.net(name)[metal]
            if not foreign.interacting(pad).is_empty():
                return False
        for number in range(lower, 5):
            cut = kit.VIAS[number - 1]
            for one in cut_boxes(x, y, columns, rows):
                for near in self.flat[cut].interacting(db.Region(one).sized(dbu(CUT_SPACE) - 1)).each():
                    if near.bbox() != one or not near.is_box():
                        return False
        if lower == 5:
            return True
        half_x, half_y = pad_half(5, columns, rows)
        reach = db.Region(box(x - half_x, y - half_y, x + half_x, y + half_y)).sized(dbu(CAPACITOR_CLEAR))
        return all(self.flat[layer].interacting(reach).is_empty() for layer in CAPACITOR_LAYERS)

    def shape(self, net, layer):
        """Global bounding box of the shape under a net's label on a layer."""
        x, y = self.label(net, layer)
        point = db.Region(box(x - self.offset[0], y - self.offset[1], x - self.offset[0], y - self.offset[1]).enlarged(1))
        hit = self.net(net)[layer].interacting(point).bbox()
        return (hit.left * DBU + self.offset[0], hit.bottom * DBU + self.offset[1],
                hit.right * DBU + self.offset[0], hit.top * DBU + self.offset[1])

    def spots(self, names, metals, near, on_label):
        """Candidate cut places on a net, nearest to near first: its labels, or any place on its metal."""
        found = []
        for metal in metals:
            for name in names:
                for layer, (x, y) in self.labels.get(name, []):
                    if layer == metal:
                        found.append((math.hypot(x - near[0], y - near[1]), metal, x, y))
            if on_label:
                continue
            region = db.Region()
            for name in names:
                region += self.net(name)[metal]
            for polygon in region.merged().sized(-dbu(0.1)).each():
                b = polygon.bbox()
                x0, y0, x1, y1 = b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU
                points = {(kit.snap(min(max(near[0], x0), x1)), kit.snap(min(max(near[1], y0), y1)))}
                step = 0.05
                for i in range(math.ceil(x0 / step), math.floor(x1 / step) + 1):
                    for j in range(math.ceil(y0 / step), math.floor(y1 / step) + 1):
                        points.add((kit.snap(i * step), kit.snap(j * step)))
                for x, y in points:
                    if polygon.is_box() or polygon.inside(db.Point(dbu(x), dbu(y))):
                        found.append((math.hypot(x - near[0], y - near[1]), metal, x, y))
        return sorted(found)


class Assembly:
    def __init__(self, folder, leaves=LEAVES, name="tap"):
        print(f"reading the leaves from {folder}")
        self.leaves = {leaf: Leaf(leaf, folder) for leaf in leaves}
        self.top = gdstk.Cell(name)
        self.wiring = schematic_nets()
        self.nets = {}
        self.pins = []

    def __getitem__(self, leaf):
        return self.leaves[leaf]

    def place(self, leaf, x, y):
        leaf = self.leaves[leaf]
        leaf.offset = (kit.snap(x), kit.snap(y))
        print(f"placing {leaf.name} at {leaf.offset[0]:g}, {leaf.offset[1]:g}")

    def leaf_nets(self, net, leaf):
        """The ports of a leaf that the schematic puts on a top net."""
        return [port for (name, port), top in self.wiring.items() if name == leaf and top == net]

    def net_cell(self, net):
        return self.nets.setdefault(net, gdstk.Cell(f"net_{net}"))

    def land(self, net, leaf, near=None, metals=("Metal4",), columns=1, rows=1, on_label=True, within=None):
        """Drop a cut stack from Metal5 on to a leaf's net and return its global place: on the label
        nearest to near, or with on_label false on the free place nearest to near (inside within)."""
        leaf = self.leaves[leaf]
        names = self.leaf_nets(net, leaf.name)
        if not names:
            raise SystemExit(f"tap.py: the schematic puts no port of {leaf.name} on {net}")
        if near is None:
            near = leaf.label(names[0], metals[0])
        local = (near[0] - leaf.offset[0], near[1] - leaf.offset[1])
        spots = leaf.spots(names, metals, local, on_label)
        if on_label:
            spots += leaf.spots(names, metals, local, False)
        for _, metal, x, y in spots:
            place = (kit.snap(x + leaf.offset[0]), kit.snap(y + leaf.offset[1]))
            if within and not (within[0] <= place[0] <= within[2] and within[1] <= place[1] <= within[3]):
                continue
            lower = kit.METALS.index(metal) + 1
            if leaf.clear(names, x, y, lower, columns, rows):
                kit.stack(self.net_cell(net), lower, 5, *place, columns, rows)
                print(f"  {net}: lands on {leaf.name} {metal} at {place[0]:g}, {place[1]:g}")
                return place
            if on_label and (x, y) in [point for _, point in leaf.labels.get(names[0], [])]:
                print(f"  {net}: the label of {leaf.name} at {place[0]:g}, {place[1]:g} is not free")
        raise SystemExit(f"tap.py: no free place on {net} of {leaf.name} for a cut from Metal5")

    def wire(self, net, points, width=SIGNAL, layer="Metal5"):
        """Draw straight horizontal and vertical runs through the points, squared at the corners."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise SystemExit(f"tap.py: the run of {net} from {x0:g}, {y0:g} to {x1:g}, {y1:g} is not straight")
            kit.rect(self.net_cell(net), layer, min(x0, x1) - half, min(y0, y1) - half,
                     max(x0, x1) + half, max(y0, y1) + half)
        return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))

    def pair(self, first, points, second, others):
        """Draw a pair's two runs and hold them to one length."""
        lengths = [self.wire(first, points), self.wire(second, others)]
        print(f"  {first} {lengths[0]:.2f} um, {second} {lengths[1]:.2f} um")
        if abs(lengths[0] - lengths[1]) > 0.01:
            raise SystemExit(f"tap.py: {first} and {second} differ in length")

    def pin(self, net, x, y, layer="Metal5"):
        kit.label(self.net_cell(net), layer, net, x, y)
        self.pins.append((net, layer, x, y))

    def regions(self, net):
        """The shapes drawn for a net, by layer."""
        found = {}
        for polygon in self.nets[net].polygons:
            layer = next(name for name, spec in kit.LAYER.items() if spec == (polygon.layer, polygon.datatype))
            found.setdefault(layer, db.Region()).insert(
                db.Polygon([db.Point(dbu(x), dbu(y)) for x, y in polygon.points]))
        return {layer: region.merged() for layer, region in found.items()}

    def check(self):
        """Keep every drawn net clear of the leaves' other nets and of the other drawn nets."""
        print("checking the wires against the leaves")
        drawn = {net: self.regions(net) for net in self.nets}
        errors = []
        for net, layers in drawn.items():
            for layer, region in layers.items():
                space = CUT_SPACE if layer in kit.VIAS else SPACE
                grown = region.sized(dbu(space) - 1)
                for leaf in self.leaves.values():
                    hit = leaf.others(self.leaf_nets(net, leaf.name), layer).interacting(grown)
                    for polygon in hit.each():
                        b = polygon.bbox()
                        errors.append(f"{net} on {layer} too near another net of {leaf.name} at "
                                      f"{b.center().x * DBU:.2f}, {b.center().y * DBU:.2f}")
                for other, shapes in drawn.items():
                    if other != net and layer in shapes:
                        for polygon in shapes[layer].interacting(grown).each():
                            b = polygon.bbox()
                            errors.append(f"{net} on {layer} too near {other} at "
                                          f"{b.center().x * DBU:.2f}, {b.center().y * DBU:.2f}")
        if errors:
            raise SystemExit("tap.py: " + "\n  ".join(sorted(set(errors))))

    def write(self, path):
        merge_cells(list(self.leaves.values()))
        for leaf in self.leaves.values():
            self.top.add(gdstk.Reference(leaf.cell, leaf.offset))
        for cell in self.nets.values():
            self.top.add(*cell.polygons, *cell.labels)
        names = [cell.name for cell in self.top.dependencies(True)]
        if len(names) != len(set(names)):
            raise SystemExit("tap.py: two different cells keep one name")
        library = gdstk.Library(self.top.name, unit=1e-6, precision=1e-9)
        library.add(self.top, *self.top.dependencies(True))
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        library.write_gds(path)
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"wrote {path}, {self.top.name} {x1 - x0:.2f} x {y1 - y0:.2f} um")


def signature(cell):
    polygons = [(p.layer, p.datatype, tuple((round(x, 4), round(y, 4)) for x, y in p.points))
                for p in cell.get_polygons(depth=0)]
    labels = [(t.text, t.layer, t.texttype, round(t.origin[0], 4), round(t.origin[1], 4)) for t in cell.labels]
    references = [(r.cell.name, round(r.origin[0], 4), round(r.origin[1], 4), r.rotation, r.magnification,
                   r.x_reflection, str(r.repetition)) for r in cell.references]
    return sorted(polygons), sorted(labels), sorted(references)


def merge_cells(leaves):
    """Give every cell one name: a subcell whose name another leaf uses already is shared when it
    holds the same shapes, and renamed after its leaf when it does not."""
    kept = {leaf.name: None for leaf in leaves}

    def visit(cell, leaf, seen):
        for reference in cell.references:
            child = reference.cell
            if id(child) not in seen:
                seen[id(child)] = visit(child, leaf, seen)
            reference.cell = seen[id(child)]
        if cell is leaf.cell:
            return cell
        mark = signature(cell)
        if cell.name in kept:
            if kept[cell.name] is not None and kept[cell.name][1] == mark:
                return kept[cell.name][0]
            print(f"  {leaf.name}: renaming its {cell.name}, which another leaf draws differently")
            cell.name = f"{leaf.name}_{cell.name}"
        kept[cell.name] = (cell, mark)
        return cell

    for leaf in leaves:
        visit(leaf.cell, leaf, {})


def floorplan(tap):
    """Place the mirror north of the core, the bias cell west of the core's lower half with its nbias
    pad level with the core's top tail-gate line, and the input network on the bias cell."""
    core, mirror, bias, network = (tap[name] for name in ("tap_core", "tap_mirror", "tap_bias", "tap_input"))
    tap.place("tap_core", 0, 0)
    centre = (core.box[0] + core.box[2]) / 2
    tap.place("tap_mirror", centre - (mirror.box[0] + mirror.box[2]) / 2, core.box[3] + NORTH_GAP - mirror.box[1])
    gate_line = max(polygon.bbox().center().y for polygon in core.net("nbias")["Metal4"].each()) * DBU
    tap.place("tap_bias", core.box[0] - WEST_GAP - bias.box[2], gate_line - bias.label("nbias", "Metal4")[1])
    tap.place("tap_input", core.box[0] - WEST_GAP - network.box[2],
              bias.box[3] + bias.offset[1] + SOUTH_GAP - network.box[1])


def core_and_mirror(tap):
    """Wire pp, pn and the supplies between the core and the mirror."""
    core, mirror = tap["tap_core"], tap["tap_mirror"]

    # Mirror inputs: straight up from the core's buses to the risers, pn landing first and pp
    # placed so that both runs have one length
    print("wiring pp and pn")
    riser = mirror.shape("pn", "Metal3")
    pn_bus = tap.land("pn", "tap_core", near=((riser[0] + riser[2]) / 2, core.label("pn")[1]), on_label=False)
    pn_top = tap.land("pn", "tap_mirror", near=(pn_bus[0], riser[1]), metals=("Metal3",), on_label=False,
                      within=riser)
    riser = mirror.shape("pp", "Metal3")
    pp_bus = tap.land("pp", "tap_core", near=((riser[0] + riser[2]) / 2, core.label("pp")[1]), on_label=False)
    pp_top = tap.land("pp", "tap_mirror", near=(pp_bus[0], pp_bus[1] + pn_top[1] - pn_bus[1]), metals=("Metal3",),
                      on_label=False, within=riser)
    tap.pair("pp", [pp_bus, pp_top], "pn", [pn_bus, pn_top])

    # Supplies: the mirror's vdd pads sit over the core's, and its lower vss pad over the core's top tie
    print("wiring the mirror's supplies")
    pads = [(net, x + mirror.offset[0], y + mirror.offset[1]) for net in ("vdd", "vss")
            for metal, (x, y) in mirror.labels[net] if metal == "Metal4"]
    lowest = min(y for net, x, y in pads if net == "vss")
    for net, x, y in pads:
        if net == "vss" and y != lowest:
            continue
        lower = tap.land(net, "tap_core", near=(x, core.box[3]), columns=3)
        upper = tap.land(net, "tap_mirror", near=(x, y), columns=3)
        tap.wire(net, [lower, (lower[0], upper[1]), upper], width=SUPPLY)


def north_pins(tap):
    """Take the outputs and both supplies up to pins on the mirror's north edge."""
    mirror = tap["tap_mirror"]
    edge = mirror.box[3] + mirror.offset[1] + 0.5
    print("wiring the outputs")
    riser = mirror.shape("outn", "Metal3")
    outn = tap.land("outn", "tap_mirror", near=((riser[0] + riser[2]) / 2, riser[3]), metals=("Metal3",),
                    on_label=False, within=riser)
    riser = mirror.shape("outp", "Metal3")
    outp = tap.land("outp", "tap_mirror", near=((riser[0] + riser[2]) / 2, outn[1]), metals=("Metal3",),
                    on_label=False, within=riser)
    tap.pair("outp", [outp, (outp[0], edge)], "outn", [outn, (outn[0], edge)])
    for net, (x, y) in (("outn", outn), ("outp", outp)):
        tap.pin(net, x, edge - 0.2)
    print("wiring the supply pins")
    for metal, (x, y) in mirror.labels["vdd"]:
        if metal == "Metal4":
            tap.wire("vdd", [(x + mirror.offset[0], y + mirror.offset[1]), (x + mirror.offset[0], edge)], width=SUPPLY)
            tap.pin("vdd", x + mirror.offset[0], edge - 0.5)
    x, y = max((point for metal, point in mirror.labels["vss"] if metal == "Metal4"), key=lambda point: point[1])
    top = tap.land("vss", "tap_mirror", near=(x + mirror.offset[0], y + mirror.offset[1]), columns=3)
    tap.wire("vss", [top, (top[0], edge)], width=SUPPLY)
    tap.pin("vss", top[0], edge - 0.5)


def weight_pins(tap):
    """Take wp and wn east from the weight pair's gate lines to pins on the core's east edge."""
    core = tap["tap_core"]
    print("wiring the weight inputs")
    end = min(core.shape(net, "Metal4")[2] for net in ("wp", "wn")) - 0.3
    wp = tap.land("wp", "tap_core", near=(end, core.label("wp")[1]), on_label=False)
    wn = tap.land("wn", "tap_core", near=(end, core.label("wn")[1]), on_label=False)
    edge = core.box[2] + core.offset[0] + 0.5
    tap.pair("wp", [wp, (edge, wp[1])], "wn", [wn, (edge, wn[1])])
    for net, (x, y) in (("wp", wp), ("wn", wn)):
        tap.pin(net, edge - 0.2, y)


def input_network(tap):
    """Wire the gate pair from the input network over the core's west end to its buses, and the data
    pins on the west edge."""
    core, network = tap["tap_core"], tap["tap_input"]

    # Each gate runs east, jogs towards the other in the channel, and turns south over the core on to
    # its bus. The jogs differ so that the outer run of the turn has the inner one's length.
    print("wiring gp and gn")
    gp, gn = (tap.land(net, "tap_input") for net in ("gp", "gn"))
    buses = [core.label(net, "Metal4")[1] for net in ("gp", "gn")]
    if not (gn[1] > gp[1] > buses[1] > buses[0]) or gp[0] != gn[0]:
        raise SystemExit("tap.py: the gate pads must sit one over the other above the core's buses, gn on top")
    pitch, step = PAIR_PITCH, buses[1] - buses[0]
    rise, fall = (gn[1] - gp[1] + pitch - step) / 2, (gn[1] - gp[1] - 3 * pitch + step) / 2
    jog = core.box[0] - WEST_GAP / 2
    turn = min(core.shape(net, "Metal4")[0] for net in ("gp", "gn")) + 0.3
    p_bus = tap.land("gp", "tap_core", near=(turn, buses[0]), on_label=False)
    n_bus = tap.land("gn", "tap_core", near=(turn + pitch, buses[1]), on_label=False)
    if n_bus[0] - p_bus[0] != pitch:
        raise SystemExit("tap.py: gp and gn land off their pitch")
    tap.pair("gp", [gp, (jog, gp[1]), (jog, gp[1] + rise), (p_bus[0], gp[1] + rise), p_bus],
             "gn", [gn, (jog, gn[1]), (jog, gn[1] - fall), (n_bus[0], gn[1] - fall), n_bus])

    # Data pins on the west edge
    print("wiring the data pins")
    edge = network.box[0] + network.offset[0] - 0.5
    for net in ("dinp", "dinn"):
        x, y = tap.land(net, "tap_input")
        tap.wire(net, [(x, y), (edge, y)])
        tap.pin(net, edge + 0.2, y)
    return p_bus, n_bus


def bias_cell(tap, gates):
    """Wire nbias, vcm with vrg, the supplies of the bias cell and the input network, and iref."""
    core, bias, network = tap["tap_core"], tap["tap_bias"], tap["tap_input"]
    channel = bias.box[3] + bias.offset[1]

    print("wiring nbias")
    pad = tap.land("nbias", "tap_bias")
    line = tap.land("nbias", "tap_core", near=(core.box[0], pad[1]), on_label=False)
    tap.wire("nbias", [pad, (line[0], pad[1]), line])

    # vcm east under the gate pair's turn, then north on to the core's bus clear of the pair; vrg up
    # to the east pad; the north pad on to the input network through the channel above the bias cell
    print("wiring vcm and vrg")
    pads = [(x + bias.offset[0], y + bias.offset[1]) for metal, (x, y) in bias.labels["vcm"] if metal == "Metal4"]
    east = tap.land("vcm", "tap_bias", near=max(pads))
    bus = tap.land("vcm", "tap_core", near=(gates[1][0] + VCM_CLEAR, core.label("vcm")[1]), on_label=False)
    tap.wire("vcm", [east, (bus[0], east[1]), bus])
    vrg = tap.land("vcm", "tap_bias", near=bias.label("vrg", "Metal4"))
    tap.wire("vcm", [vrg, (east[0], vrg[1]), east])
    north = tap.land("vcm", "tap_bias", near=max(pads, key=lambda point: point[1]))
    inlet = tap.land("vcm", "tap_input")
    tap.wire("vcm", [north, (north[0], channel + 0.8), (inlet[0], channel + 0.8), inlet])

    # vss of the bias cell east on to the core's capacitor plate strip, and of the input network
    # east through the channel on to the core's west vss trunk
    print("wiring vss")
    pad = tap.land("vss", "tap_bias", columns=2, rows=2)
    strip = tap.land("vss", "tap_core", near=(core.box[0], pad[1]), metals=("Metal5",), on_label=False)
    tap.wire("vss", [pad, (strip[0], pad[1]), strip], width=SUPPLY)
    pad = tap.land("vss", "tap_input", columns=2, rows=2)
    trunk = tap.land("vss", "tap_core", near=(core.box[0], channel + 2.0), metals=("Metal3",), on_label=False, rows=3)
    tap.wire("vss", [pad, (pad[0], trunk[1]), trunk], width=SUPPLY)

    # vdd of the bias cell down over it, then east over the core's upper vss shield to the core's pad
    print("wiring vdd")
    pad = tap.land("vdd", "tap_bias", columns=2, rows=2)
    shields = [polygon.bbox() for polygon in core.net("vss")["Metal4"].each()
               if polygon.bbox().width() * DBU > (core.box[2] - core.box[0]) / 2]
    shield = max(b.center().y for b in shields) * DBU + core.offset[1]
    target = min((point for metal, point in core.labels["vdd"] if metal == "Metal4"), key=lambda point: point[0])
    target = tap.land("vdd", "tap_core", near=target, columns=3)
    tap.wire("vdd", [pad, (pad[0], shield), (target[0], shield), target], width=SUPPLY)

    print("wiring iref")
    x, y = tap.land("iref", "tap_bias")
    edge = bias.box[0] + bias.offset[0] - 0.5
    tap.wire("iref", [(x, y), (edge, y)])
    tap.pin("iref", edge + 0.2, y)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "tap.gds")
    tap = Assembly(os.path.dirname(os.path.abspath(output)))
    floorplan(tap)
    core_and_mirror(tap)
    north_pins(tap)
    weight_pins(tap)
    gates = input_network(tap)
    bias_cell(tap, gates)
    tap.check()
    tap.write(output)


if __name__ == "__main__":
    main()
