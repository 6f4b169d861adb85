# Small layouts for the rule tests

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def write(folder, name, *cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(*cells)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def tie(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def tied_nmos(cell, x=0.0, y=0.0):
    # Draw a 10 x 2 um NMOS with a tie 1 um above it, so its worst point lies 3 um from the tie
    box(cell, ACTIV, x, y, x + 10, y + 2)
    box(cell, GATPOLY, x + 4.9, y - 0.2, x + 5.1, y + 2.2)
    tie(cell, x, y + 3, x + 10, y + 3.5)


def nmos_beside_tie(folder):
    cell = gdstk.Cell("nmos_beside_tie")
    tied_nmos(cell)
    return write(folder, cell.name, cell)


def row_tied_at_one_end(folder):
    # Abut six 10 um N+ cells into one 60 um row, with the tie 0.5 um before its left end
    unit = gdstk.Cell("unit")
    box(unit, ACTIV, 0, 0, 10, 2)
    box(unit, GATPOLY, 4.9, -0.2, 5.1, 2.2)
    top = gdstk.Cell("row_tied_at_one_end")
    top.add(gdstk.Reference(unit, (0, 0), columns=6, rows=1, spacing=(10, 0)))
    tie(top, -1.5, 0, -0.5, 2)
    return write(folder, top.name, top, unit)


def well_far_from_ties(folder):
    # Place an N+ well tap 100 um from the only substrate tie
    cell = gdstk.Cell("well_far_from_ties")
    tied_nmos(cell)
    box(cell, NWELL, 100, 0, 150, 10)
    box(cell, ACTIV, 105, 4, 145, 6)
    return write(folder, cell.name, cell)


def nmos_without_tie(folder):
    cell = gdstk.Cell("nmos_without_tie")
    box(cell, ACTIV, 0, 0, 10, 2)
    return write(folder, cell.name, cell)


def metal_only(folder):
    cell = gdstk.Cell("metal_only")
    box(cell, METAL["Metal1"], 0, 0, 1, 5)
    return write(folder, cell.name, cell)


def unreadable(folder):
    path = folder / "unreadable.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 20)
    return path


def two_top_cells(folder):
    first, second = gdstk.Cell("first"), gdstk.Cell("second")
    tied_nmos(first)
    tied_nmos(second)
    return write(folder, "two_top_cells", first, second)


def wide_line(folder, name, layer, width, length, space, run, neighbour_width=0.2):
    # Draw a wide line along y and a neighbour at space to its right, centred on its length
    cell = gdstk.Cell(name)
    tied_nmos(cell, y=-20)
    box(cell, METAL[layer], 0, 0, width, length)
    start = (length - run) / 2
    box(cell, METAL[layer], width + space, start, width + space + neighbour_width, start + run)
    return write(folder, name, cell)


def notch(folder, space):
    # Fold a narrow Metal1 arm back beside a 1 um wide line of the same polygon
    cell = gdstk.Cell("notch")
    tied_nmos(cell, y=-20)
    arm = 1 + space
    outline = [(0, 0), (1, 0), (1, 5), (arm, 5), (arm, 0), (arm + 0.2, 0), (arm + 0.2, 5.2), (0, 5.2)]
    cell.add(gdstk.Polygon(outline, layer=8, datatype=0))
    return write(folder, cell.name, cell)
