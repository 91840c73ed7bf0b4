"""ViaStack PCell: a cut array from li or met1 up to met1 or met2, centred on the origin.

Columns run along x. The one-direction enclosures go on the ends of the
array's longer side (x when square), so a single row or column reads as a bar.
"""

import klayout.db as db

from yolk import layers
from yolk.pcells.shapes import Box, Drawing, PCellError, whole
from yolk.rules import rule
from yolk.template import snap

STACK = ("li", "met1", "met2")


def _cut(bottom):
    if bottom == "li":
        return layers.MCON, rule("mcon_size"), rule("mcon_space")
    return layers.VIA, rule("via_size"), rule("via_space")


def _enclosure(metal, bottom):
    """All-round and one-direction enclosure of a metal around the cut below or above it."""
    if bottom == "li":
        if metal == "li":
            return 0.0, 0.0
        return rule("met1_mcon_enclosure"), rule("met1_mcon_enclosure_end")
    if metal == "met1":
        return rule("met1_via_enclosure"), rule("met1_via_enclosure_end")
    return rule("met2_via_enclosure"), rule("met2_via_enclosure_end")


def _width(metal):
    return {"li": rule("li_width"), "met1": rule("met1_width"), "met2": rule("met2_width")}[metal]


class ViaStackGeometry:
    def __init__(self, bottom, top, rows=1, columns=2):
        if bottom not in STACK or top not in STACK or STACK.index(top) <= STACK.index(bottom):
            raise PCellError(f"no via stack from {bottom!r} up to {top!r}")
        self.bottom, self.top = bottom, top
        self.rows = whole(rows, "rows")
        self.columns = whole(columns, "columns")
        if self.rows * self.columns < 2:
            raise PCellError("a via stack needs at least two cuts, because every contact is redundant")
        self.drawing = self._draw()

    def _draw(self):
        drawing = Drawing()
        levels = STACK[STACK.index(self.bottom):STACK.index(self.top) + 1]
        metal_boxes = {}
        for lower, upper in zip(levels, levels[1:]):
            layer, cut, space = _cut(lower)
            span_x = self.columns * cut + (self.columns - 1) * space
            span_y = self.rows * cut + (self.rows - 1) * space
            x0, y0 = snap(-span_x / 2), snap(-span_y / 2)
            for i in range(self.columns):
                for j in range(self.rows):
                    x, y = snap(x0 + i * (cut + space)), snap(y0 + j * (cut + space))
                    drawing.add(layer, Box(x, y, snap(x + cut), snap(y + cut)))
            array = Box(x0, y0, snap(x0 + span_x), snap(y0 + span_y))
            along_y = self.rows > self.columns
            for metal in (lower, upper):
                side, end = _enclosure(metal, lower)
                box = array.grown(snap(side), snap(end)) if along_y else array.grown(snap(end), snap(side))
                metal_boxes[metal] = metal_boxes[metal].union(box) if metal in metal_boxes else box
        for metal, box in metal_boxes.items():
            least = _width(metal)
            grow_x = snap(max(0.0, (least - box.width) / 2))
            grow_y = snap(max(0.0, (least - box.height) / 2))
            metal_boxes[metal] = box.grown(grow_x, grow_y)
            drawing.add(layers.METAL[metal], metal_boxes[metal])
        self.metals = metal_boxes
        return drawing


class ViaStack(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("bottom", self.TypeString, "Bottom layer", default="li", choices=[(m, m) for m in STACK[:-1]])
        self.param("top", self.TypeString, "Top layer", default="met1", choices=[(m, m) for m in STACK[1:]])
        self.param("rows", self.TypeInt, "Rows", default=1)
        self.param("columns", self.TypeInt, "Columns", default=2)

    def display_text_impl(self):
        return f"{self.bottom}-{self.top} {self.rows}x{self.columns}"

    def produce_impl(self):
        ViaStackGeometry(self.bottom, self.top, self.rows, self.columns).drawing.draw(self.layout, self.cell)
