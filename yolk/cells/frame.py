"""The cell frame: boundary, rails, wells, implants and labels of the yolk12t template."""

import os
import tempfile
from pathlib import Path

import klayout.db as db

from yolk import layers, template
from yolk.pcells import DBU, place
from yolk.pcells.shapes import Box, Drawing
from yolk.rules import rule
from yolk.template import HEIGHT, snap


class Frame:
    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = template.width(sites)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.drawing = Drawing()

    def box(self, layer, box):
        self.drawing.add(layer, box)
        return box

    def place(self, pcell, params, x, y, mirrored=False):
        return place(self.layout, self.top, pcell, params, x, y, mirrored)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    # outline
    def boundary(self):
        outline = Box(0.0, 0.0, self.width, HEIGHT)
        self.box(layers.BOUNDARY, outline)
        self.box(layers.STDCELL, outline)

    # rails: met1 with an li strip under it and one mcon per site
    def rails(self):
        half_li = rule("li_width") / 2
        cut = rule("mcon_size")
        for y, name in ((0.0, "VGND"), (HEIGHT, "VPWR")):
            self.box(layers.MET1, Box(0.0, y - template.RAIL_HALF, self.width, y + template.RAIL_HALF))
            self.box(layers.LI, Box(0.0, snap(y - half_li), self.width, snap(y + half_li)))
            for site in range(self.sites):
                x = snap(template.track_x(site) - cut / 2)
                self.box(layers.MCON, Box(x, snap(y - cut / 2), snap(x + cut), snap(y + cut / 2)))
            self.label(layers.MET1_LABEL, name, self.width / 2, y)

    # N-well over the upper half, implants by halves inside the cell box
    def wells(self, implant_edge=template.IMPLANT_EDGE, swapped=False, notches=()):
        """Notches are boxes standing on the implant edge where the lower implant reaches up into
        the upper one, away from the cell edges."""
        self.box(layers.NWELL, Box(-template.WELL_OVERHANG, template.WELL_EDGE,
                                   self.width + template.WELL_OVERHANG, template.WELL_TOP))
        lower, upper = (layers.PSDM, layers.NSDM) if swapped else (layers.NSDM, layers.PSDM)
        self.box(lower, Box(0.0, 0.0, self.width, implant_edge))
        left = 0.0
        for notch in sorted(notches, key=lambda notch: notch.left):
            self.box(lower, notch)
            self.box(upper, Box(left, implant_edge, notch.left, HEIGHT))
            self.box(upper, Box(notch.left, notch.top, notch.right, HEIGHT))
            left = notch.right
        self.box(upper, Box(left, implant_edge, self.width, HEIGHT))

    def body_labels(self):
        self.label(layers.NWELL_LABEL, "VPB", self.width / 2, snap((template.WELL_EDGE + HEIGHT) / 2))
        self.label(layers.PWELL_LABEL, "VNB", self.width / 2, snap(template.WELL_EDGE / 2))

    def write(self, path):
        """Flatten the PCell variants into the top cell and write the GDS atomically."""
        self.drawing.draw(self.layout, self.top)
        self.top.flatten(-1, True)
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".gds")
        os.close(handle)
        try:
            options = db.SaveLayoutOptions()
            options.format = "GDS2"
            self.layout.write(temporary, options)
            os.replace(temporary, path)
        finally:
            if os.path.exists(temporary):
                os.unlink(temporary)
        return path
