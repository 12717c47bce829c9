from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal

import klayout.db as db

from cellgen.gds import (
    GdsError, add_gds_option, check_gds_option, each_cell, find_cell, gap2, read_gds, region,
)

# lengths in nm
HEIGHT = 2720
MET1 = ((68, 20), (68, 16))
RAIL_HALF = 240
TRACKS = tuple(170 + 340 * k for k in range(1, 7))
WIRE = 140
SPACING = 140  # m1.2

# The site boundary is read from areaid.standardc (81/4), as spec/unithd.toml
# names it, because the kit's GDS carries no prBoundary (235/4).
BOUNDARY = (81, 4)


class TracksError(GdsError):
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


def measure(layout, path: str, name: str) -> Measurement:
    cell = find_cell(layout, path, name)

    # boundary
    boundary = region(layout, cell, (BOUNDARY,))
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

    met1 = region(layout, cell, MET1)
    met1.merge()

    # free tracks
    free = []
    for y in TRACKS:
        wire = db.Box(0, y - WIRE // 2, width, y + WIRE // 2)
        if not met1.interacting(db.Region(wire)).is_empty():
            continue
        if any(gap2(polygon, db.Polygon(wire)) < SPACING * SPACING for polygon in met1.each()):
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
    add_gds_option(parser, "measure")
    parser.add_argument(
        "--least", type=int, default=0, metavar="N",
        help="fail every cell with fewer than N free tracks (default 0, no floor)",
    )
    args = parser.parse_args(argv)
    if not 0 <= args.least <= len(TRACKS):
        parser.error(f"--least must be between 0 and {len(TRACKS)}")
    check_gds_option(parser, args.gds)

    failed = False
    for path, name, layout in each_cell(args.gds):
        if isinstance(layout, GdsError):
            print(f"cellgen.tracks: error: {layout} (cell {name} not measured)", file=sys.stderr, flush=True)
            failed = True
            continue
        try:
            result = measure(layout, path, name)
            print(result.line(), flush=True)
            if len(result.free) < args.least:
                raise TracksError(
                    f"{path}: cell {name} keeps {len(result.free)} free inner met1 tracks, "
                    f"fewer than {args.least}"
                )
        except GdsError as error:
            print(f"cellgen.tracks: error: {error}", file=sys.stderr, flush=True)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
