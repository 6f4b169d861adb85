# Drawn cells, kit passives and devices

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sizing import lut
from sizing.plan import CMIM, NOMINAL, RESISTORS, TNOM, Transistors

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# Tables in use
LIBRARY = lut.DEFAULT

# Devices whose finger is wider than the widest swept one, with both widths
WIDE = {}


class SizingError(RuntimeError):
    pass


def library():
    return LIBRARY


def use_tables(directory):
    global LIBRARY
    LIBRARY = lut.Library(directory)
    return LIBRARY


def settle(update, start, what, count=80, tolerance=1e-7):
    value = start
    for _ in range(count):
        updated = update(value)
        if abs(updated - value) < tolerance:
            return updated
        value = updated
    raise SizingError(f"{what} did not settle in {count} steps")


# Drawn netlists

def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise SizingError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def read_lines(path):
    """Statement lines with their line numbers, comments dropped and continuations joined."""
    lines = []
    for line_number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.partition("$")[0].strip()
        if text.startswith("+"):
            if not lines:
                raise SizingError(f"{path}:{line_number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            lines.append((line_number, text))
    return lines


def read_cell(cell):
    path = CELLS / f"{cell}.spice"
    if not path.is_file():
        raise SizingError(f"netlist {path} is missing")

    instances, inside = {}, False
    for line_number, text in read_lines(path):
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            inside = tokens[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        where = f"{path.name}:{line_number}"
        if head[0] != "x":
            raise SizingError(f"{where}: {tokens[0]} is not a subcircuit instance")
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = number(value, where)
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise SizingError(f"{where}: {tokens[0]} has no model")
        instances[tokens[0]] = {"model": plain[-1], "nodes": plain[:-1], "params": params, "where": where}
    if not instances:
        raise SizingError(f"{path}: no instances inside .subckt {cell}")
    return instances


def drawn(netlist, cell, names):
    """Model and parameters of a group of instances, which must all be the same."""
    missing = [name for name in names if name not in netlist[cell]]
    if missing:
        raise SizingError(f"cells/{cell}.spice lacks {', '.join(missing)}")
    first = netlist[cell][names[0]]
    for name in names[1:]:
        other = netlist[cell][name]
        if other["model"] != first["model"] or other["params"] != first["params"]:
            raise SizingError(f"{other['where']}: {name} differs from {names[0]}")
    return first


def network(netlist, cell, names, ends):
    """Resistance between two nets of a network of equal resistors, in units of one resistor."""
    nets = sorted({net for name in names for net in netlist[cell][name]["nodes"][:2]})
    if not set(ends) <= set(nets):
        raise SizingError(f"cells/{cell}.spice: {' '.join(names)} do not join {' and '.join(ends)}")
    index = {net: position for position, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for name in names:
        a, b = (index[net] for net in netlist[cell][name]["nodes"][:2])
        matrix[[a, b], [a, b]] += 1
        matrix[a, b] -= 1
        matrix[b, a] -= 1

    # Drive one ampere into the first net with the second held at zero
    kept = [position for position in range(len(nets)) if position != index[ends[1]]]
    drive = np.zeros(len(kept))
    drive[kept.index(index[ends[0]])] = 1.0
    try:
        voltages = np.linalg.solve(matrix[np.ix_(kept, kept)], drive)
    except np.linalg.LinAlgError:
        raise SizingError(f"cells/{cell}.spice: {' '.join(names)} leave a net floating") from None
    return float(voltages[kept.index(index[ends[0]])])


def wire_loads(netlist, extracted=()):
    """Wire capacitance on each net, summed over the cells: the estimated wire loads of the
    schematic cells and, for each drawn cell, every extracted capacitor on one of its ports."""
    loads = {}
    for instances in netlist.values():
        for entry in instances.values():
            if entry["model"] == "cparasitic":
                net = entry["nodes"][0]
                loads[net.lower()] = loads.get(net.lower(), 0.0) + entry["params"]["c"]
    for path in extracted:
        for net, value in extracted_loads(path).items():
            loads[net] = loads.get(net, 0.0) + value
    return loads


def extracted_loads(path):
    """Extracted capacitance on each port of a drawn cell, coupling capacitors counted to ground."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"extracted netlist {path} is missing")
    ports, loads, inside = None, {}, False
    for line_number, text in read_lines(path):
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            ports, inside = [token.lower() for token in tokens[2:]], True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "c":
            continue
        if len(tokens) < 4:
            raise SizingError(f"{path.name}:{line_number}: cannot read the capacitor {text!r}")
        value = number(tokens[3], f"{path.name}:{line_number}")
        for node in {tokens[1].lower(), tokens[2].lower()}:
            if node in ports:
                loads[node] = loads.get(node, 0.0) + value
    if ports is None:
        raise SizingError(f"{path} holds no subcircuit")
    return loads


# Kit passives

def resistor_value(kind, length, width, corner):
    data = RESISTORS[kind]
    rise = corner.temp - TNOM
    body = data["sheet"][corner.res] * length / (width + 2 * data["dw"])
    ends = 2 * data["end"] / width
    return (body * (1 + data["tc"][0] * rise + data["tc"][1] * rise ** 2)
            + ends * (1 + data["tc_end"][0] * rise + data["tc_end"][1] * rise ** 2))


def resistor_length(kind, value, width):
    data = RESISTORS[kind]
    return (value - 2 * data["end"] / width) * (width + 2 * data["dw"]) / data["sheet"]["typ"]


def cmim_value(side_w, side_l, corner):
    w, l = side_w * 1e6, side_l * 1e6
    return CMIM["area"][corner.cap] * w * l + CMIM["edge"] * 2 * (w + l)


def cmim_side(value):
    area, edge = CMIM["area"]["typ"], CMIM["edge"]
    return (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * value)) / (2 * area) * 1e-6


# Devices

@dataclass
class Device:
    block: str
    names: str
    kind: str
    instances: list
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1
    units: int = 1
    reason: str = ""
    triode: bool = False
    factor: float = 1.0
    chosen: dict = field(default_factory=dict)
    target: str = ""
    bias: dict = field(default_factory=dict)
    shown: str = ""

    @property
    def mos(self):
        return self.kind in ("nmos", "pmos")

    @property
    def total(self):
        return self.width * self.units

    @property
    def finger(self):
        return self.width / self.fingers

    def table_finger(self):
        widest = LIBRARY.table(self.kind, NOMINAL).axes["finger"][-1]
        if self.finger > widest * (1 + 1e-9):
            WIDE[self.names] = (self.finger, widest)
            return float(widest)
        return self.finger

    def at(self, corner, vgs, vds, vsb=0.0, names=lut.QUANTITIES):
        table = LIBRARY.table(self.kind, corner)
        if self.triode:
            return table.at_small_vds(self.length, vgs, vds, vsb, self.table_finger(), names)
        return table.at(self.length, vgs, vds, vsb, self.table_finger(), names)

    def current(self, corner, vgs, vds, vsb=0.0):
        return self.at(corner, vgs, vds, vsb, ("id_w",))["id_w"] * self.total

    def bounded_current(self, corner, vgs, vds, vsb=0.0):
        """Current with the bias held inside the table, falling linearly to zero at Vds = 0.

        A solver can then step through biases where the device is off or in triode."""
        table = LIBRARY.table(self.kind, corner)
        axes = table.axes
        vgs = min(max(vgs, axes["vgs"][0]), axes["vgs"][-1])
        vsb = min(max(vsb, axes["vsb"][0]), axes["vsb"][-1])
        floor = 1e-3
        held = min(max(vds, floor), axes["vds"][-1])
        density = table.at_small_vds(self.length, vgs, held, vsb, self.table_finger(), ("id_w",))["id_w"]
        return density * self.total * (min(vds, floor) / floor if vds < floor else 1.0)

    def gate(self, corner, current, vds, vsb=0.0):
        table = LIBRARY.table(self.kind, corner)
        return table.vgs_for_current(self.length, current / self.total, vds, vsb, self.table_finger())

    def diode(self, corner, current, vsb=0.0):
        return settle(lambda vgs: self.gate(corner, current, vgs, vsb), 0.5,
                      f"{self.names} as a diode at {corner}")

    def point(self, corner):
        return self.at(corner, *self.bias[corner])

    def resistance(self, corner):
        return resistor_value(self.kind, self.length, self.width, corner) * self.factor

    def capacitance(self, corner):
        return cmim_value(self.width, self.length, corner)


def transistors(netlist, group):
    """A group of transistors, each made of its listed unit instances."""
    counts = {len(device) for device in group.devices}
    if len(counts) != 1:
        raise SizingError(f"{group.names}: devices with different unit counts")
    instances = [name for device in group.devices for name in device]
    entry = drawn(netlist, group.cell, instances)
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(entry["model"])
    if kind is None:
        raise SizingError(f"{entry['where']}: {entry['model']} is not an sg13_lv device")
    params = entry["params"]
    return Device(group.cell, group.names, kind, instances, params["w"], params["l"], int(params.get("ng", 1)),
                  counts.pop(), reason=group.reason, triode=group.triode, shown=group.shown)


def passives(netlist, group):
    """A group of equal resistors or capacitors, one unit each unless drawn as a network."""
    entry = drawn(netlist, group.cell, group.instances)
    params = entry["params"]
    kind = entry["model"]
    if kind not in ("rppd", "rhigh", "cap_cmim"):
        raise SizingError(f"{entry['where']}: {kind} is not a kit resistor or cap_cmim")
    if kind != "cap_cmim" and params.get("b", 0) != 0:
        raise SizingError(f"{entry['where']}: bent resistors are not modelled here")
    device = Device(group.cell, group.names, kind, list(group.instances), params["w"], params["l"],
                    reason=group.reason)

    # Scale one unit to the resistance of each side's network
    if group.sides:
        factors = {round(network(netlist, group.cell, names, (net, "vss")), 9) for net, names in group.sides.items()}
        if len(factors) != 1:
            raise SizingError(f"cells/{group.cell}.spice: the two loads are not the same network")
        device.factor = factors.pop()
        device.units = len(next(iter(group.sides.values())))
    return device


def build(netlist, groups):
    return {key: transistors(netlist, group) if isinstance(group, Transistors) else passives(netlist, group)
            for key, group in groups.items()}


def check_coverage(netlist, devices):
    claimed = {name for device in devices.values() for name in device.instances}
    for instances in netlist.values():
        for name, entry in instances.items():
            if entry["model"] != "cparasitic" and name not in claimed:
                raise SizingError(f"{entry['where']}: {name} belongs to no sized group")
