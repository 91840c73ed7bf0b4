"""Fet PCell: a multi-finger nfet_01v8 or pfet_01v8 with contacted terminals.

Diffusion starts at the origin and fingers run up from y = 0 to w. Terminals
alternate source and drain from the left. Implants and wells belong to the
cell template, not to the PCell.
"""

import klayout.db as db

from yolk import layers
from yolk.pcells.shapes import Box, Drawing, PCellError, cut_edges, cuts_that_fit, on_grid, whole
from yolk.rules import rule
from yolk.template import snap

DEVICES = ("nfet_01v8", "pfet_01v8")
STRAPS = ("none", "top", "bottom")


def contacted_width():
    """The narrowest finger whose terminals hold two licons."""
    return snap(2 * rule("licon_size") + rule("licon_space") + 2 * rule("diff_licon_enclosure"))


class FetGeometry:
    def __init__(self, device, w, l, fingers, contacts=0, gate_strap="none"):
        if device not in DEVICES:
            raise PCellError(f"device {device!r} is not one of {', '.join(DEVICES)}")
        if gate_strap not in STRAPS:
            raise PCellError(f"gate_strap {gate_strap!r} is not one of {', '.join(STRAPS)}")
        self.device = device
        self.w = on_grid(w, "w")
        self.l = on_grid(l, "l")
        self.fingers = whole(fingers, "fingers")
        self.gate_strap = gate_strap
        if self.w < rule("fet_width") - 1e-9:
            raise PCellError(f"w = {w} um per finger is under the smallest finger {rule('fet_width')} um")
        if self.l < 0.15 - 1e-9:
            raise PCellError(f"l = {l} um is under the shortest gate 0.15 um")

        cut = rule("licon_size")
        self.two_cuts = contacted_width()
        self.fit = cuts_that_fit(self.w, cut, rule("licon_space"), rule("diff_licon_enclosure"))
        if contacts == 0:
            self.contacts = self.fit
        else:
            self.contacts = whole(contacts, "contacts")
            if self.contacts > self.fit:
                raise PCellError(
                    f"{self.contacts} licons per terminal do not fit a {self.w} um finger (at most {self.fit})")
        if self.contacts < 2:
            raise PCellError(f"{self.contacts} licon per terminal on a {self.w} um finger: every contacted "
                             f"terminal needs two, which a finger of {self.two_cuts} um holds")

        # x plan: end terminal, then gate and inner terminal pairs
        gap = rule("licon_gate_space")
        self.end = snap(max(rule("diff_gate_extension"), gap + cut + rule("diff_licon_enclosure_end")))
        self.inner = snap(2 * gap + cut)
        self.length = snap(2 * self.end + self.fingers * self.l + (self.fingers - 1) * self.inner)
        self.pitch = snap(self.l + self.inner)

        self.gates = []
        self.terminals = []
        x = 0.0
        for k in range(self.fingers + 1):
            size = self.end if k in (0, self.fingers) else self.inner
            self.terminals.append(Box(snap(x), 0.0, snap(x + size), self.w))
            x += size
            if k < self.fingers:
                self.gates.append(Box(snap(x), 0.0, snap(x + self.l), self.w))
                x += self.l

        self.drawing = self._draw()

    def contact_x(self, k):
        """Left edge of the licon column of terminal k, 0.075 from its gate."""
        cut = rule("licon_size")
        terminal = self.terminals[k]
        if k == 0:
            return snap(terminal.right - rule("licon_gate_space") - cut)
        if k == self.fingers:
            return snap(terminal.left + rule("licon_gate_space"))
        return snap(terminal.center_x - cut / 2)

    def _draw(self):
        drawing = Drawing()
        cut = rule("licon_size")
        endcap = rule("poly_endcap")
        drawing.add(layers.DIFF, Box(0.0, 0.0, self.length, self.w))

        # gates and strap
        bottom, top = -endcap, self.w + endcap
        if self.gate_strap == "top":
            strap = Box(self.gates[0].left, self.w + endcap, self.gates[-1].right,
                        snap(self.w + endcap + rule("poly_width")))
            top = strap.top
            drawing.add(layers.POLY, strap)
        elif self.gate_strap == "bottom":
            strap = Box(self.gates[0].left, snap(-endcap - rule("poly_width")), self.gates[-1].right, -endcap)
            bottom = strap.bottom
            drawing.add(layers.POLY, strap)
        for gate in self.gates:
            drawing.add(layers.POLY, Box(gate.left, bottom, gate.right, top))

        # terminal contacts and li
        ys = cut_edges(0.0, self.w, self.contacts, cut, rule("licon_space"), rule("diff_licon_enclosure"))
        half_li = rule("li_width") / 2
        reach = rule("li_licon_enclosure_end")
        self.li = []
        for k in range(self.fingers + 1):
            x = self.contact_x(k)
            for y in ys:
                drawing.add(layers.LICON, Box(x, y, snap(x + cut), snap(y + cut)))
            centre = x + cut / 2
            strip = Box(snap(centre - half_li), snap(ys[0] - reach), snap(centre + half_li), snap(ys[-1] + cut + reach))
            self.li.append(strip)
            drawing.add(layers.LI, strip)
        return drawing

    @property
    def sources(self):
        return self.terminals[0::2]

    @property
    def drains(self):
        return self.terminals[1::2]


class Fet(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "Device", default="nfet_01v8",
                   choices=[(name, name) for name in DEVICES])
        self.param("w", self.TypeDouble, "Width per finger (um)", default=0.44)
        self.param("l", self.TypeDouble, "Length (um)", default=0.15)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("contacts", self.TypeInt, "Licons per terminal (0: as many as fit)", default=0)
        self.param("gate_strap", self.TypeString, "Gate strap", default="none",
                   choices=[(name, name) for name in STRAPS])

    def display_text_impl(self):
        return f"{self.device} w={self.w} l={self.l} nf={self.fingers}"

    def produce_impl(self):
        geometry = FetGeometry(self.device, self.w, self.l, self.fingers, self.contacts, self.gate_strap)
        geometry.drawing.draw(self.layout, self.cell)
