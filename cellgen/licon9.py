from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from fractions import Fraction
from math import isqrt
from pathlib import Path

import klayout.db as db

from cellgen.gds import GdsError, add_gds_option, check_gds_option, each_cell, find_cell, gap2, region

SITE = Path(__file__).resolve().parent.parent / "spec" / "unithd.toml"

POLY = (66, 20)
LICON = (66, 44)
DIFF = (65, 20)
TAP = (65, 44)

# licon.9, in nm
SPACING = 110


class CheckError(GdsError):
    pass


def psdm_layer(path=SITE) -> tuple[int, int]:
    try:
        with open(path, "rb") as handle:
            layer = tomllib.load(handle)["edges"]["psdm"]["layer"]
        number, datatype = (int(value) for value in layer)
    except OSError as error:
        raise CheckError(f"{path}: cannot read the site spec: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError):
        raise CheckError(f"{path}: no psdm layer under [edges] in the site spec") from None
    return number, datatype


def _um(nm) -> str:
    value = Decimal(nm.numerator) / Decimal(nm.denominator) / 1000
    return f"{value:.3f}" if nm.denominator == 1 else f"{value:.4f}"


@dataclass(frozen=True)
class Contact:
    box: db.Box
    gap2: Fraction

    @property
    def place(self) -> str:
        x = Fraction(self.box.left + self.box.right, 2)
        y = Fraction(self.box.bottom + self.box.top, 2)
        return f"({_um(x)}, {_um(y)})"

    # rounded down to the nm, so that a printed 0.110 always passes
    @property
    def distance(self) -> str:
        return _um(Fraction(isqrt(self.gap2.numerator // self.gap2.denominator)))

    @property
    def near(self) -> bool:
        return self.gap2 < SPACING * SPACING


@dataclass(frozen=True)
class Result:
    cell: str
    contacts: tuple[Contact, ...]

    @property
    def least(self) -> Contact:
        return min(self.contacts, key=lambda contact: contact.gap2)

    @property
    def findings(self) -> tuple[Contact, ...]:
        return tuple(contact for contact in self.contacts if contact.near)

    def lines(self) -> list[str]:
        least = self.least
        count = f"{len(self.contacts)} poly contact" + ("s" if len(self.contacts) > 1 else "")
        lines = [f"{self.cell}: {count}, least distance to psdm {least.distance} um at {least.place}"]
        for contact in self.findings:
            lines.append(
                f"{self.cell}: licon.9 poly contact at {contact.place} is {contact.distance} um from psdm, "
                f"less than {_um(Fraction(SPACING))} um"
            )
        return lines


def check(layout, path: str, name: str, layer: tuple[int, int]) -> Result:
    cell = find_cell(layout, path, name)

    psdm = region(layout, cell, (layer,))
    psdm.merge()
    if psdm.is_empty():
        raise CheckError(f"{path}: cell {name} has no psdm on {layer[0]}/{layer[1]}")

    # poly contacts: licon1 over poly that touches no diffusion or tap
    poly = region(layout, cell, (POLY,))
    licon = region(layout, cell, (LICON,))
    cuts = licon.overlapping(poly).not_interacting(region(layout, cell, (DIFF, TAP)))
    if cuts.is_empty():
        raise CheckError(
            f"{path}: cell {name} has no poly contact "
            f"(licon1 {LICON[0]}/{LICON[1]} on poly {POLY[0]}/{POLY[1]}, off diff and tap)"
        )

    contacts = []
    for cut in sorted(cuts.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        alone = db.Region(cut)
        if not psdm.interacting(alone).is_empty():
            least = Fraction(0)
        else:
            least = min(gap2(cut, shape) for shape in psdm.each())
        contacts.append(Contact(cut.bbox(), least))
    return Result(name, tuple(contacts))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m cellgen.licon9",
        description="Check licon.9, poly contact to psdm, on unithd cells in GDS.",
        epilog=(
            "A poly contact is a licon1 shape (66/44) over poly (66/20) that touches neither diff (65/20) "
            "nor tap (65/44). Each must keep 0.110 um from psdm, the layer named in the site spec, measured "
            "corner to corner where the shapes are diagonal. A contact that touches or overlaps psdm is at "
            "0. Distances are printed rounded down to the nm. Exit status 0 with no finding, 1 with "
            "findings, 2 when a cell cannot be checked."
        ),
    )
    add_gds_option(parser, "check")
    args = parser.parse_args(argv)
    check_gds_option(parser, args.gds)

    try:
        psdm = psdm_layer()
    except CheckError as error:
        print(f"cellgen.licon9: error: {error}", file=sys.stderr, flush=True)
        return 2

    broken = found = False
    for path, name, layout in each_cell(args.gds):
        if isinstance(layout, GdsError):
            print(f"cellgen.licon9: error: {layout} (cell {name} not checked)", file=sys.stderr, flush=True)
            broken = True
            continue
        try:
            result = check(layout, path, name, psdm)
        except GdsError as error:
            print(f"cellgen.licon9: error: {error}", file=sys.stderr, flush=True)
            broken = True
            continue
        print("\n".join(result.lines()), flush=True)
        found = found or bool(result.findings)
    if broken:
        return 2
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
