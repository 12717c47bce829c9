from __future__ import annotations

from fractions import Fraction

import klayout.db as db

# lengths in nm, the database unit of Magic's GDS and of the kit's
DBU_UM = 0.001

GDS_HEADER = b"\x00\x06\x00\x02"


class GdsError(Exception):
    pass


def read_gds(path: str):
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise GdsError(f"{path}: cannot read the GDS: {error.strerror or error}") from None
    if head != GDS_HEADER:
        raise GdsError(f"{path}: not a GDS file (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise GdsError(f"{path}: cannot read the GDS: {reason}") from None
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise GdsError(f"{path}: database unit is {layout.dbu:g} um, only {DBU_UM:g} um (1 nm) is supported")
    return layout


def find_cell(layout, path: str, name: str):
    cell = layout.cell(name)
    if cell is None:
        raise GdsError(f"{path}: no cell {name} in the GDS")
    return cell


# flat shapes of the cell on any of the layers
def region(layout, cell, layers) -> db.Region:
    shapes = db.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            shapes += db.Region(cell.begin_shapes_rec(index))
    return shapes


def _point_edge_gap2(x: int, y: int, edge) -> Fraction:
    vx, vy = edge.x2 - edge.x1, edge.y2 - edge.y1
    wx, wy = x - edge.x1, y - edge.y1
    along = vx * wx + vy * wy
    length = vx * vx + vy * vy
    if along <= 0:
        return Fraction(wx * wx + wy * wy)
    if along >= length:
        return Fraction((x - edge.x2) ** 2 + (y - edge.y2) ** 2)
    cross = vx * wy - vy * wx
    return Fraction(cross * cross, length)


def gap2(first, second) -> Fraction:
    """Square of the least distance between two polygons that do not touch, exact in nm2.

    The nearest points of two edges include an end of one of them, so every
    vertex of each polygon is tried against every edge of the other. Edges
    that cross are not found this way, so the caller must rule out polygons
    that touch or overlap first.
    """
    least = None
    for one, other in ((first, second), (second, first)):
        edges = list(other.each_edge())
        for vertex in one.each_edge():
            for edge in edges:
                gap = _point_edge_gap2(vertex.x1, vertex.y1, edge)
                if least is None or gap < least:
                    least = gap
    return least


# command line: --gds FILE CELL [CELL ...], given once or more

def add_gds_option(parser, verb: str) -> None:
    parser.add_argument(
        "--gds", action="append", nargs="+", required=True, metavar=("FILE", "CELL"),
        help=f"a GDS file and the cells to {verb} in it; may be given more than once",
    )


def check_gds_option(parser, groups) -> None:
    for group in groups:
        if len(group) < 2:
            parser.error(f"--gds {group[0]}: name at least one cell")


def each_cell(groups):
    """Yield path, cell name and layout for every cell named, reading each file once.

    A file that cannot be read yields its GdsError in place of the layout, once
    for each of its cells, so that every cell is reported.
    """
    layouts = {}
    for path, *names in groups:
        if path not in layouts:
            try:
                layouts[path] = read_gds(path)
            except GdsError as error:
                layouts[path] = error
        for name in names:
            yield path, name, layouts[path]
