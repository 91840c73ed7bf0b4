"""Tap PCell: a contacted ptap or ntap with its li cover.

The licons stand in a column along the longer side, each end enclosed by the
one-direction tap rule. The implant and the N-well come from the cell.
"""

import klayout.db as db

from yolk import layers
from yolk.pcells.shapes import Box, Drawing, PCellError, cut_edges, cuts_that_fit, on_grid, whole
from yolk.rules import rule
from yolk.template import snap

TYPES = ("ptap", "ntap")


class TapGeometry:
    def __init__(self, type, width, height, contacts=0):
        if type not in TYPES:
            raise PCellError(f"tap type {type!r} is not one of {', '.join(TYPES)}")
        self.type = type
        self.width = on_grid(width, "width")
        self.height = on_grid(height, "height")
        cut = rule("licon_size")
        if min(self.width, self.height) < cut - 1e-9:
            raise PCellError(f"a {self.width} x {self.height} um tap cannot hold a {cut} um licon")
        if min(self.width, self.height) < rule("diff_width") - 1e-9:
            raise PCellError(f"tap is narrower than the diffusion width {rule('diff_width')} um")

        self.vertical = self.height >= self.width
        length = self.height if self.vertical else self.width
        self.fit = cuts_that_fit(length, cut, rule("licon_space"), rule("tap_licon_enclosure_end"))
        self.contacts = self.fit if contacts == 0 else whole(contacts, "contacts")
        if self.contacts > self.fit:
            raise PCellError(f"{self.contacts} licons do not fit a {length} um tap (at most {self.fit})")
        if self.contacts < 1:
            raise PCellError(f"no licon fits a {self.width} x {self.height} um tap")
        self.drawing = self._draw()

    def _draw(self):
        drawing = Drawing()
        cut = rule("licon_size")
        drawing.add(layers.TAP, Box(0.0, 0.0, self.width, self.height))
        reach = rule("li_licon_enclosure_end")
        half_li = rule("li_width") / 2
        if self.vertical:
            x = snap((self.width - cut) / 2)
            ys = cut_edges(0.0, self.height, self.contacts, cut, rule("licon_space"), rule("tap_licon_enclosure_end"))
            for y in ys:
                drawing.add(layers.LICON, Box(x, y, snap(x + cut), snap(y + cut)))
            centre = x + cut / 2
            self.li = Box(snap(centre - half_li), snap(ys[0] - reach), snap(centre + half_li), snap(ys[-1] + cut + reach))
        else:
            y = snap((self.height - cut) / 2)
            xs = cut_edges(0.0, self.width, self.contacts, cut, rule("licon_space"), rule("tap_licon_enclosure_end"))
            for x in xs:
                drawing.add(layers.LICON, Box(x, y, snap(x + cut), snap(y + cut)))
            centre = y + cut / 2
            self.li = Box(snap(xs[0] - reach), snap(centre - half_li), snap(xs[-1] + cut + reach), snap(centre + half_li))
        drawing.add(layers.LI, self.li)
        return drawing


class Tap(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Type", default="ptap", choices=[(name, name) for name in TYPES])
        self.param("width", self.TypeDouble, "Width (um)", default=0.17)
        self.param("height", self.TypeDouble, "Height (um)", default=0.81)
        self.param("contacts", self.TypeInt, "Licons (0: as many as fit)", default=0)

    def display_text_impl(self):
        return f"{self.type} {self.width} x {self.height}"

    def produce_impl(self):
        TapGeometry(self.type, self.width, self.height, self.contacts).drawing.draw(self.layout, self.cell)
