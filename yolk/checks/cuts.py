"""Cut count on the drawn layers: every licon, mcon and via paired with the two shapes that it joins."""

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from yolk import layers
from yolk.checks import CheckError, gds_files, read_cell
from yolk.rules import rule
from yolk.template import RAIL_HALF, SITE_WIDTH

# cut layers with the layers that each may join below and above
CUTS = (
    ("licon", layers.LICON, ("poly", "diff", "tap"), "li1"),
    ("mcon", layers.MCON, ("li1",), "met1"),
    ("via", layers.VIA, ("met1",), "met2"),
)
PAIRS = ("poly/li1", "diff/li1", "tap/li1", "li1/met1", "met1/met2")



def _place(polygon, dbu):
    centre = polygon.bbox().center()
    return round(centre.x * dbu, 4), round(centre.y * dbu, 4)


def _text(place):
    return f"({place[0]:.3f}, {place[1]:.3f})"


@dataclass
class Connection:
    """One lower and one upper polygon with the cuts that touch both."""
    cell: str
    cut: str
    lower: str
    upper: str
    lower_shape: db.Polygon
    upper_shape: db.Polygon
    shapes: list = field(default_factory=list)
    places: list = field(default_factory=list)

    @property
    def pair(self):
        return f"{self.lower}/{self.upper}"

    @property
    def cuts(self):
        return len(self.shapes)

    def __str__(self):
        return f"{self.cell}: {self.pair} connection on one {self.cut} at {_text(self.places[0])}"


@dataclass(frozen=True)
class StrayCut:
    """A cut that does not join exactly one lower and one upper shape."""
    cell: str
    cut: str
    place: tuple
    fault: str

    def __str__(self):
        return f"{self.cell}: {self.cut} at {_text(self.place)} {self.fault}"


@dataclass
class CellCuts:
    name: str
    cuts: int
    connections: list
    strays: list
    single: list

    def by_pair(self):
        """(connections, cuts) for each layer pair that holds any."""
        counts = {}
        for connection in self.connections:
            held, cuts = counts.get(connection.pair, (0, 0))
            counts[connection.pair] = (held + 1, cuts + connection.cuts)
        return {pair: counts[pair] for pair in PAIRS if pair in counts}

    @property
    def failures(self):
        return self.strays + self.single

    def line(self):
        if not self.cuts:
            return f"{self.name}: no cut"
        if not self.connections:
            return f"{self.name}: {self.cuts} cuts, no connection"
        fewest = min(connection.cuts for connection in self.connections)
        pairs = ", ".join(f"{pair} {held} on {cuts}" for pair, (held, cuts) in self.by_pair().items())
        return (f"{self.name}: {len(self.connections)} connections on {self.cuts} cuts, "
                f"fewest per connection {fewest} ({pairs})")


def _polygons(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _touching(shapes, cut):
    box = cut.bbox()
    return [index for index, shape in enumerate(shapes) if shape.bbox().touches(box) and shape.touches(cut)]


def cell_box(layout, top, path):
    """The prBoundary or areaid.standardc box, None when neither is drawn."""
    boxes = {layer: _polygons(layout, top, layer).bbox() for layer in (layers.BOUNDARY, layers.STDCELL)}
    drawn = {box for box in boxes.values() if not box.empty()}
    if len(drawn) > 1:
        raise CheckError(f"{path}: prBoundary {boxes[layers.BOUNDARY]} and areaid.standardc "
                         f"{boxes[layers.STDCELL]} differ")
    return drawn.pop() if drawn else None


def rail_mcon(connection, box, dbu):
    """True for the one mcon of a rail in a one-site cell, which the row's rail joins to its neighbours'."""
    if box is None or connection.pair != "li1/met1" or connection.cuts != 1:
        return False
    if box.width() != round(SITE_WIDTH / dbu):
        return False
    metal, strip = round(RAIL_HALF / dbu), round(rule("li_width") / 2 / dbu)
    cut = connection.shapes[0].bbox()
    for y in (box.bottom, box.top):
        rail = db.Box(box.left, y - metal, box.right, y + metal)
        under = db.Box(box.left, y - strip, box.right, y + strip)
        if (rail.contains(cut.p1) and rail.contains(cut.p2)
                and (db.Region(rail) - db.Region(connection.upper_shape)).is_empty()
                and (db.Region(under) - db.Region(connection.lower_shape)).is_empty()):
            return True
    return False


def count(layout, top, path):
    dbu = layout.dbu
    name = top.name
    poly = _polygons(layout, top, layers.POLY)
    # a gate splits one diffusion polygon into its source and drain terminals
    shapes = {
        "poly": list(poly.each()),
        "diff": list((_polygons(layout, top, layers.DIFF) - poly).each()),
        "tap": list(_polygons(layout, top, layers.TAP).each()),
        "li1": list(_polygons(layout, top, layers.LI).each()),
        "met1": list(_polygons(layout, top, layers.MET1).each()),
        "met2": list(_polygons(layout, top, layers.MET2).each()),
    }

    connections, strays, total = {}, [], 0
    for cut_name, cut_layer, lower_names, upper_name in CUTS:
        for cut in _polygons(layout, top, cut_layer).each():
            total += 1
            place = _place(cut, dbu)
            lowers = [(lower, index) for lower in lower_names for index in _touching(shapes[lower], cut)]
            uppers = _touching(shapes[upper_name], cut)
            below = "/".join(lower_names)
            if not lowers:
                strays.append(StrayCut(name, cut_name, place, f"joins no {below}"))
            elif len(lowers) > 1:
                found = ", ".join(lower for lower, _ in lowers)
                strays.append(StrayCut(name, cut_name, place, f"sits on {len(lowers)} lower shapes ({found})"))
            if not uppers:
                strays.append(StrayCut(name, cut_name, place, f"joins no {upper_name}"))
            elif len(uppers) > 1:
                strays.append(StrayCut(name, cut_name, place, f"meets {len(uppers)} {upper_name} shapes"))

            for lower, lower_index in lowers:
                for upper_index in uppers:
                    key = (cut_name, lower, lower_index, upper_index)
                    if key not in connections:
                        connections[key] = Connection(name, cut_name, lower, upper_name,
                                                      shapes[lower][lower_index], shapes[upper_name][upper_index])
                    connections[key].shapes.append(cut)
                    connections[key].places.append(place)

    box = cell_box(layout, top, path)
    found = list(connections.values())
    single = [connection for connection in found if connection.cuts == 1 and not rail_mcon(connection, box, dbu)]
    return CellCuts(name, total, found, strays, single)


def check_file(path):
    """The cell's cut count; raises CheckError when the file cannot be read."""
    layout, top = read_cell(path)
    return count(layout, top, path)


def check_folder(folder):
    """Every GDS in the folder; returns (report lines, failures, cells). Raises CheckError when it cannot run."""
    cells = [check_file(path) for path in gds_files(folder)]
    lines = [cell.line() for cell in cells]
    failures = [failure for cell in cells for failure in cell.failures]
    return lines, failures, cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolk.checks.cuts", description=__doc__)
    parser.add_argument("folder", help="folder of built cell GDS files, such as build/gds")
    args = parser.parse_args(argv)
    try:
        lines, failures, _ = check_folder(args.folder)
    except (CheckError, OSError) as error:
        print(f"cuts: FAIL: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"cuts: {line}")
    for failure in failures:
        print(f"cuts: FAIL: {failure}", file=sys.stderr)
    if failures:
        return 1
    print("cuts: PASS, every connection on two cuts or more, rail mcons of one-site cells aside")
    return 0


if __name__ == "__main__":
    sys.exit(main())
