# Latch-up and wide-line spacing rules

import math
import sys
from pathlib import Path

import klayout.db as db

LAYER = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
LATCHUP_UM = 20.0

# Wide-line rules as (name, layer, width above, run above, minimum space) in um
WIDE = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24), (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) == 1:
        return tops[0]
    named = [cell for cell in tops if cell.name == path.stem]
    if not named:
        raise RuleError(f"{len(tops)} top cells and none is named {path.stem}")
    return named[0]


def flat_region(layout, cell, name):
    index = layout.find_layer(*LAYER[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    # Keep the vertices on the circle, so a grown tie falls slightly short and the distance errs high
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)), round(radius * math.sin(2 * math.pi * k / 64)))
              for k in range(64)]
    return db.Polygon(points)


def latchup(regions, dbu):
    activ, psd, nwell = regions["Activ"], regions["pSD"], regions["NWell"]
    if activ.is_empty():
        raise RuleError("no Activ in the layout")
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        print("LU.b    no N+ area outside a well  PASS")
        return True
    if ties.is_empty():
        raise RuleError("N+ areas outside a well but no substrate tie at all")

    # Bisect on the growth of the ties until every part of the N+ area is covered
    box = (nplus + ties).bbox()
    low, high = 0, box.width() + box.height()
    while high - low > max(1, round(0.01 / dbu)):
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle
    worst = high * dbu
    verdict = worst <= LATCHUP_UM
    print(f"LU.b    worst distance {worst:.2f} um (max {LATCHUP_UM:g} um)  {'PASS' if verdict else 'FAIL'}")
    return verdict


def wide_spacing(regions, dbu):
    verdicts = []
    for name, layer, width, run, space in WIDE:
        metal = regions[layer]
        if metal.is_empty():
            continue

        # Keep the lines wider than width with an opening
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            print(f"{name:7} no wide line  PASS")
            continue

        # Measure wide to wide and wide to the rest, which finds the notches of a wide line's own polygon too
        look = round(max(2 * space, 1.0) / dbu)
        limits = dict(metrics=db.Metrics.Projection, min_projection=round(run / dbu) + 1,
                      zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
        pairs = wide.space_check(look, **limits) + wide.separation_check(metal - wide, look, **limits)
        if pairs.is_empty():
            print(f"{name:7} no neighbour within {look * dbu:g} um  PASS")
            continue
        smallest = min(pair.distance() for pair in pairs.each()) * dbu
        verdict = smallest >= space - dbu / 2
        verdicts.append(verdict)
        print(f"{name:7} smallest space {smallest:.3f} um (min {space:g} um)  {'PASS' if verdict else 'FAIL'}")
    return all(verdicts)


def check(path):
    path = Path(path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read it ({str(error).splitlines()[0]})") from None
    cell = top_cell(layout, path)
    print(f"{path.name}, top cell {cell.name}")
    regions = {name: flat_region(layout, cell, name) for name in LAYER}

    # Report missing metal layers once
    for layer in METALS:
        if regions[layer].is_empty():
            print(f"{layer}: no shapes")
    latch = latchup(regions, layout.dbu)
    spacing = wide_spacing(regions, layout.dbu)
    return latch and spacing


def main(paths):
    if not paths:
        print("usage: python3 layout/rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            passed = check(path)
            print(f"{Path(path).name}: {'PASS' if passed else 'FAIL'}")
            status = max(status, 0 if passed else 1)
        except RuleError as error:
            print(f"{path}: ERROR {error}")
            status = 2
        except Exception as error:
            print(f"{path}: ERROR {type(error).__name__}: {error}")
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
