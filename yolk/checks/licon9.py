"""licon.9 on the drawn layers: every poly licon of every built cell against psdm.

Magic checks a poly contact only against P-diffusion (licon.9 + psdm.5a) and
the kit's KLayout deck holds no licon.9, so neither sees a drawn psdm edge
that comes too close to a poly licon.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from yolk import layers
from yolk.checks import CheckError, gds_files, read_cell
from yolk.rules import rule



@dataclass(frozen=True)
class Gap:
    """One poly licon's least distance to psdm, kept squared and exact (um2), None without psdm."""
    cell: str
    x: float
    y: float
    squared: Fraction | None

    @property
    def gap(self):
        return None if self.squared is None else math.sqrt(self.squared)

    def under(self, limit):
        return self.squared is not None and self.squared < Fraction(repr(limit)) ** 2

    def __str__(self):
        return f"{self.cell}: poly licon at ({self.x:.3f}, {self.y:.3f}) is {self.gap:.4f} um from psdm"


def _region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _point_segment(point, edge):
    """Squared distance from a point to a segment, exact in database units."""
    px, py = point.x, point.y
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = Fraction(0) if length == 0 else min(max(Fraction((px - ax) * dx + (py - ay) * dy, length), 0), 1)
    cx, cy = ax + t * dx, ay + t * dy
    return (px - cx) ** 2 + (py - cy) ** 2


def _squared_distance(first, second):
    """Least squared distance between two polygons that neither touch nor overlap."""
    best = None
    for one in first.each_edge():
        for other in second.each_edge():
            for distance in (_point_segment(one.p1, other), _point_segment(one.p2, other),
                             _point_segment(other.p1, one), _point_segment(other.p2, one)):
                if best is None or distance < best:
                    best = distance
    return best


def poly_licons(layout, top):
    """Licons on poly and off diffusion."""
    licon = _region(layout, top, layers.LICON)
    poly = _region(layout, top, layers.POLY)
    diff = _region(layout, top, layers.DIFF)
    return licon.interacting(poly).not_interacting(diff)


def gaps(layout, top):
    psdm = _region(layout, top, layers.PSDM)
    unit = Fraction(repr(layout.dbu)) ** 2
    found = []
    for cut in poly_licons(layout, top).each():
        centre = cut.bbox().center()
        x, y = centre.x * layout.dbu, centre.y * layout.dbu
        if psdm.is_empty():
            squared = None
        elif psdm.interacting(db.Region(cut)).count():
            squared = Fraction(0)
        else:
            squared = min(_squared_distance(cut, shape) for shape in psdm.each()) * unit
        found.append(Gap(top.name, x, y, squared))
    return found


def check_file(path, limit):
    """The cell's gaps and those under the limit; raises CheckError when the file cannot be read."""
    layout, top = read_cell(path)
    found = gaps(layout, top)
    return top.name, found, [gap for gap in found if gap.under(limit)]


def check_folder(folder, limit=None):
    """Every GDS in the folder; returns (report lines, failures). Raises CheckError when it cannot run."""
    limit = rule("polycon_psdm_space") if limit is None else limit
    lines, failures = [], []
    for path in gds_files(folder):
        name, found, under = check_file(path, limit)
        measured = [gap.gap for gap in found if gap.gap is not None]
        if not found:
            lines.append(f"{name}: no poly licon")
        elif not measured:
            lines.append(f"{name}: {len(found)} poly licons, no psdm")
        else:
            lines.append(f"{name}: {len(found)} poly licons, least gap to psdm {min(measured):.4f} um")
        failures.extend(under)
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolk.checks.licon9", description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder of built cell GDS files, such as build/gds")
    args = parser.parse_args(argv)
    limit = rule("polycon_psdm_space")
    try:
        lines, failures = check_folder(args.folder, limit)
    except (CheckError, OSError) as error:
        print(f"licon.9: FAIL: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"licon.9: {line}")
    for failure in failures:
        print(f"licon.9: FAIL: {failure}, under {limit}", file=sys.stderr)
    if failures:
        return 1
    print(f"licon.9: PASS, every poly licon at least {limit} um from psdm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
