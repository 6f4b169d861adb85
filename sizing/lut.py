# Lookup over the gm/ID tables

import itertools
import zipfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "sizing"

AXES = ("finger", "length", "vsb", "vds", "vgs")
QUANTITIES = ("vth", "vdsat", "gm_id", "ft", "gm_gds", "id_w", "gm_w", "gds_w", "gmb_w",
              "cgg_w", "cgd_w", "cgs_w", "cdb_w", "cdd_w", "cjd_area", "cjd_sti", "cjd_gate")

# Relative slack for a query that sits on a grid edge
EDGE = 1e-9

# Drain diffusion lengths of the kit's MOS wrapper (end and shared)
END_DIFFUSION = 0.34e-6
INNER_DIFFUSION = 0.38e-6


class TableError(RuntimeError):
    """A table is missing or cannot be read."""


class OutsideTable(ValueError):
    """A query lies outside the swept range."""


def bracket(axis, value, name):
    """Grid indices and weights that bracket value on an increasing axis."""
    low, high = axis[0], axis[-1]
    span = EDGE * max(1.0, abs(high - low))
    if not low - span <= value <= high + span:
        raise OutsideTable(f"{name} = {value:.4g} is outside the table ({low:.4g} to {high:.4g})")
    if len(axis) == 1:
        return [(0, 1.0)]
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    weight = float(np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
    if weight <= EDGE:
        return [(index, 1.0)]
    if weight >= 1.0 - EDGE:
        return [(index + 1, 1.0)]
    return [(index, 1.0 - weight), (index + 1, weight)]


class Table:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"table {path} is missing (run make sizing)")
        try:
            with np.load(path, allow_pickle=False) as data:
                self.axes = {name: np.asarray(data[name], dtype=float) for name in AXES}
                self.values = {name: np.asarray(data[name], dtype=float) for name in QUANTITIES}
                self.corner = str(data["corner"])
        except (OSError, KeyError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"table {path} cannot be read: {error}") from None
        self.path = path

        shape = tuple(len(self.axes[name]) for name in AXES)
        for name, axis in self.axes.items():
            if axis.ndim != 1 or len(axis) == 0 or np.any(np.diff(axis) <= 0):
                raise TableError(f"table {path}: axis {name} is not strictly increasing")
        for name, array in self.values.items():
            if array.shape != shape:
                raise TableError(f"table {path}: {name} has shape {array.shape}, expected {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"table {path}: {name} holds non-finite values")

        # Interpolate the finger axis in 1/W. The current per um still rises past 5 um fingers,
        # so the drawn finger widths are swept points rather than interpolated ones.
        self.inverse_finger = 1.0 / self.axes["finger"][::-1]

    def finger_bracket(self, finger):
        if finger is None:
            finger = self.axes["finger"][-1]
        if finger <= 0:
            raise OutsideTable(f"finger = {finger:.4g} is not a width")
        count = len(self.axes["finger"])
        try:
            entries = bracket(self.inverse_finger, 1.0 / finger, "1/finger")
        except OutsideTable:
            raise OutsideTable(f"finger = {finger:.4g} is outside the table "
                               f"({self.axes['finger'][0]:.4g} to {self.axes['finger'][-1]:.4g})") from None
        return [(count - 1 - index, weight) for index, weight in entries]

    def corners_of(self, finger, length, vsb, vds):
        brackets = [self.finger_bracket(finger), bracket(self.axes["length"], length, "length"),
                    bracket(self.axes["vsb"], vsb, "vsb"), bracket(self.axes["vds"], vds, "vds")]
        for combination in itertools.product(*brackets):
            index = tuple(entry[0] for entry in combination)
            yield index, float(np.prod([entry[1] for entry in combination]))

    def at(self, length, vgs, vds, vsb=0.0, finger=None, names=QUANTITIES):
        """Interpolate every quantity at one bias point."""
        gates = bracket(self.axes["vgs"], vgs, "vgs")
        names = tuple(dict.fromkeys(names))
        result = {name: 0.0 for name in names}
        for index, weight in self.corners_of(finger, length, vsb, vds):
            for gate, gate_weight in gates:
                for name in names:
                    result[name] += weight * gate_weight * self.values[name][index + (gate,)]
        result.update(length=length, vgs=vgs, vds=vds, vsb=vsb, finger=finger)
        return result

    def at_small_vds(self, length, vgs, vds, vsb=0.0, finger=None, names=QUANTITIES):
        """Interpolate at one bias point, reaching below the first swept Vds for a device in triode.

        Under the first swept Vds, ID, gm and gmb follow a quadratic through the origin fitted to
        the first two swept points, gds is the slope of that ID, and every other figure is held at
        the first swept point."""
        first, second = (float(value) for value in self.axes["vds"][:2])
        if vds >= first:
            return self.at(length, vgs, vds, vsb, finger, names)
        if vds <= 0:
            raise OutsideTable(f"vds = {vds:.4g} is not a triode bias")
        wanted = tuple(dict.fromkeys(names + ("id_w", "gm_w", "gmb_w", "cgg_w")))
        low = self.at(length, vgs, first, vsb, finger, wanted)
        high = self.at(length, vgs, second, vsb, finger, wanted)
        result = dict(low)
        slopes = {}
        for name in ("id_w", "gm_w", "gmb_w"):
            curvature = (high[name] / second - low[name] / first) / (second - first)
            slope = low[name] / first - curvature * first
            result[name] = slope * vds + curvature * vds ** 2
            slopes[name] = slope + 2 * curvature * vds
        result["gds_w"] = slopes["id_w"]
        result["gm_id"] = result["gm_w"] / result["id_w"]
        result["gm_gds"] = result["gm_w"] / result["gds_w"]
        result["ft"] = result["gm_w"] / (2 * np.pi * result["cgg_w"])
        result.update(vds=vds)
        return {name: result[name] for name in names + ("length", "vgs", "vds", "vsb", "finger")}

    def at_gm_id(self, length, gm_id, vds, vsb=0.0, finger=None, names=QUANTITIES):
        """Interpolate at a gm/ID target on the strong-inversion side of the gm/ID peak."""
        gates = self.axes["vgs"]
        result = {name: 0.0 for name in names + ("vgs",)}
        for index, weight in self.corners_of(finger, length, vsb, vds):
            curve = self.values["gm_id"][index]
            peak = int(np.argmax(curve))
            falling = curve[peak:]
            if not falling[-1] <= gm_id <= falling[0]:
                raise OutsideTable(f"gm/ID = {gm_id:.3g} /V is outside {falling[-1]:.3g} to {falling[0]:.3g} "
                                   f"at L = {self.axes['length'][index[1]] * 1e6:.3g} um, "
                                   f"Vds = {self.axes['vds'][index[3]]:.3g} V")

            # Invert on the falling branch, where gm/ID decreases with Vgs
            vgs = float(np.interp(gm_id, falling[::-1], gates[peak:][::-1]))
            result["vgs"] += weight * vgs
            for name in names:
                result[name] += weight * float(np.interp(vgs, gates, self.values[name][index]))
        result.update(length=length, vds=vds, vsb=vsb, finger=finger, gm_id=gm_id)
        return result

    def vgs_for_current(self, length, id_w, vds, vsb=0.0, finger=None):
        """Gate voltage that carries a current density (A/m) at this bias."""
        gates = self.axes["vgs"]
        total = 0.0
        for index, weight in self.corners_of(finger, length, vsb, vds):
            curve = self.values["id_w"][index]
            if np.any(np.diff(curve) <= 0):
                raise TableError(f"table {self.path}: ID/W is not increasing with Vgs")
            if not curve[0] <= id_w <= curve[-1]:
                raise OutsideTable(f"ID/W = {id_w:.3g} A/m is outside {curve[0]:.3g} to {curve[-1]:.3g} "
                                   f"at L = {self.axes['length'][index[1]] * 1e6:.3g} um, "
                                   f"Vds = {self.axes['vds'][index[3]]:.3g} V")
            total += weight * float(np.interp(id_w, curve, gates))
        return total


class Library:
    def __init__(self, directory=TABLES):
        self.directory = Path(directory)
        self.cache = {}

    def table(self, device, corner):
        key = (device, corner)
        if key not in self.cache:
            self.cache[key] = Table(self.directory / corner / f"{device}.npz")
        return self.cache[key]


DEFAULT = Library()


def lookup(device, corner, L, vds, gm_id, vsb=0.0, finger=None, library=DEFAULT):
    """Figures at a gm/ID target, among them id_w (A/m), ft (Hz), gm_gds, cgd_w and cdb_w (F/m) and vgs (V).

    PMOS voltages are magnitudes (Vsg, Vsd). finger defaults to the widest swept finger."""
    return library.table(device, corner).at_gm_id(L, gm_id, vds, vsb, finger)


def bias(device, corner, L, vgs, vds, vsb=0.0, finger=None, library=DEFAULT, names=QUANTITIES):
    """Figures at a given Vgs and Vds."""
    return library.table(device, corner).at(L, vgs, vds, vsb, finger, names)


def triode(device, corner, L, vgs, vds, vsb=0.0, finger=None, library=DEFAULT, names=QUANTITIES):
    """Figures at a small Vds, also under the first swept Vds, with kp = Kt/(W/L) taken as (gm/W) L / Vds."""
    names = tuple(dict.fromkeys(names + ("gm_w",)))
    point = library.table(device, corner).at_small_vds(L, vgs, vds, vsb, finger, names)
    point["kp"] = point["gm_w"] * L / vds
    return point


def vgs_for_current(device, corner, L, id_w, vds, vsb=0.0, finger=None, library=DEFAULT):
    return library.table(device, corner).vgs_for_current(L, id_w, vds, vsb, finger)


def drain_geometry(width, fingers):
    """Drain area and perimeter as the kit's wrapper computes them when ad is left at zero."""
    finger = width / fingers
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (END_DIFFUSION + inner * INNER_DIFFUSION)
        perimeter = 2 * (finger * (inner + 1) + END_DIFFUSION + inner * INNER_DIFFUSION)
    else:
        area = finger * INNER_DIFFUSION / 2 * fingers
        perimeter = (finger + INNER_DIFFUSION) * fingers
    return area, perimeter


def drain_junction(point, width, fingers):
    """Drain junction capacitance of a drawn device from the per-area and per-length parts."""
    area, perimeter = drain_geometry(width, fingers)
    return (point["cjd_area"] * area + point["cjd_sti"] * (perimeter - width)
            + point["cjd_gate"] * width)


def drain_total(point, width, fingers):
    """Intrinsic, overlap and junction capacitance seen at the drain."""
    return (point["cdd_w"] - point["cdb_w"]) * width + drain_junction(point, width, fingers)
