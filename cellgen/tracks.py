from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal

import klayout.db as db

# lengths in nm, the database unit of Magic's GDS and of the kit's
DBU_UM = 0.001
HEIGHT = 2720
MET1 = ((68, 20), (68, 16))
RAIL_HALF = 240
TRACKS = tuple(170 + 340 * k for k in range(1, 7))
WIRE = 140
SPACING = 140  # m1.2

# The site boundary is read from areaid.standardc (81/4), as spec/unithd.toml
# names it, because the kit's GDS carries no prBoundary (235/4).
BOUNDARY = (81, 4)

GDS_HEADER = b"\x00\x06\x00\x02"


class TracksError(Exception):
    pass


@dataclass(frozen=True)
class Measurement:
    cell: str
    width: int
    free: tuple[int, ...]
    inner_area: int

    def line(self) -> str:
        listed = f" (y {', '.join(f'{y / 1000:.2f}' for y in self.free)})" if self.free else ""
        area = (Decimal(self.inner_area) / 10**6).quantize(Decimal("0.001"), ROUND_HALF_UP)
        return (
            f"{self.cell}: free inner met1 tracks {len(self.free)} of {len(TRACKS)}{listed}, "
            f"inner met1 {area} um2"
        )


def read_gds(path: str):
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise TracksError(f"{path}: cannot read the GDS: {error.strerror or error}") from None
    if head != GDS_HEADER:
        raise TracksError(f"{path}: not a GDS file (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise TracksError(f"{path}: cannot read the GDS: {reason}") from None
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise TracksError(f"{path}: database unit is {layout.dbu:g} um, only {DBU_UM:g} um (1 nm) is supported")
    return layout


def _region(layout, cell, layers):
    region = db.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region


# exact test of the distance from point (px, py) to segment (ax, ay)-(bx, by)
def _point_segment_closer(px, py, ax, ay, bx, by, limit) -> bool:
    vx, vy = bx - ax, by - ay
    wx, wy = px - ax, py - ay
    along = vx * wx + vy * wy
    length = vx * vx + vy * vy
    if along <= 0:
        return wx * wx + wy * wy < limit * limit
    if along >= length:
        return (px - bx) ** 2 + (py - by) ** 2 < limit * limit
    cross = vx * wy - vy * wx
    return cross * cross < limit * limit * length


def _point_box_closer(px, py, box, limit) -> bool:
    dx = max(box.left - px, 0, px - box.right)
    dy = max(box.bottom - py, 0, py - box.top)
    return dx * dx + dy * dy < limit * limit


def _closer(polygon, box, limit) -> bool:
    """True when a polygon that does not touch the box comes nearer to it than limit.

    The nearest points of two disjoint convex shapes include a vertex of one of
    them, so each edge is tried from its ends and from the corners of the box.
    """
    corners = ((box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top))
    for edge in polygon.each_edge():
        if _point_box_closer(edge.x1, edge.y1, box, limit):
            return True
        for x, y in corners:
            if _point_segment_closer(x, y, edge.x1, edge.y1, edge.x2, edge.y2, limit):
                return True
    return False


def measure(layout, path: str, name: str) -> Measurement:
    cell = layout.cell(name)
    if cell is None:
        raise TracksError(f"{path}: no cell {name} in the GDS")

    # boundary
    boundary = _region(layout, cell, (BOUNDARY,))
    if boundary.is_empty():
        raise TracksError(f"{path}: cell {name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise TracksError(
            f"{path}: cell {name}: boundary starts at x {box.left / 1000:g}, y {box.bottom / 1000:g} um, not at 0, 0"
        )
    if box.height() != HEIGHT:
        raise TracksError(
            f"{path}: cell {name}: boundary is {box.height() / 1000:g} um high, not {HEIGHT / 1000:g} um"
        )
    width = box.width()

    met1 = _region(layout, cell, MET1)
    met1.merge()

    # free tracks
    free = []
    for y in TRACKS:
        wire = db.Box(0, y - WIRE // 2, width, y + WIRE // 2)
        if not met1.interacting(db.Region(wire)).is_empty():
            continue
        if any(_closer(polygon, wire, SPACING) for polygon in met1.each()):
            continue
        free.append(y)

    inner = met1 & db.Region(db.Box(0, RAIL_HALF, width, HEIGHT - RAIL_HALF))
    return Measurement(name, width, tuple(free), inner.area())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m cellgen.tracks",
        description="Measure the free inner met1 tracks and the inner met1 area of unithd cells in GDS.",
        epilog=(
            "A track is one of the six inner met1 tracks at y = 0.51 to 2.21 um (pitch 0.34 um). It is free "
            "when a 0.14 um wire on it across the whole cell keeps 0.14 um (m1.2) from all met1 (68/20 and "
            "68/16). The inner met1 area is the met1 between the rails (y = 0.24 to 2.48 um). The cell "
            "boundary is the 81/4 box, which must start at the origin and be 2.72 um high."
        ),
    )
    parser.add_argument(
        "--gds", action="append", nargs="+", required=True, metavar=("FILE", "CELL"),
        help="a GDS file and the cells to measure in it; may be given more than once",
    )
    parser.add_argument(
        "--least", type=int, default=0, metavar="N",
        help="fail every cell with fewer than N free tracks (default 0, no floor)",
    )
    args = parser.parse_args(argv)
    if not 0 <= args.least <= len(TRACKS):
        parser.error(f"--least must be between 0 and {len(TRACKS)}")
    for group in args.gds:
        if len(group) < 2:
            parser.error(f"--gds {group[0]}: name at least one cell")

    failed = False
    layouts = {}
    for path, *cells in args.gds:
        try:
            if path not in layouts:
                layouts[path] = read_gds(path)
        except TracksError as error:
            for name in cells:
                print(f"cellgen.tracks: error: {error} (cell {name} not measured)", file=sys.stderr, flush=True)
            failed = True
            continue
        for name in cells:
            try:
                result = measure(layouts[path], path, name)
                print(result.line(), flush=True)
                if len(result.free) < args.least:
                    raise TracksError(
                        f"{path}: cell {name} keeps {len(result.free)} free inner met1 tracks, "
                        f"fewer than {args.least}"
                    )
            except TracksError as error:
                print(f"cellgen.tracks: error: {error}", file=sys.stderr, flush=True)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
