"""Inverting stages side by side on the template, each an nfet and a pfet on shared poly fingers.

The fingers of a stage cross the gate band, where one poly pad holds the two
licons of the stage's input. The pad blocks the band for li, so each stage
joins its N and P drain columns in met1 over it. A stage that drives another
carries that met1 along the band to two mcons on the next stage's pad, which
is stretched to meet them left of the next stage's own met1. The last stage
drives the cell's output, and the first stage's pad reaches the nearest track
where a router's via clears the met1.
"""

import math
from dataclasses import dataclass

from yolk import layers, template
from yolk.cellspec import Device
from yolk.cells.frame import Frame
from yolk.pcells import FetGeometry, ViaStackGeometry
from yolk.pcells.shapes import Box
from yolk.rules import rule
from yolk.template import HEIGHT, snap

EPSILON = 1e-9
FINGERS = (1, 2)


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    nfet: Device
    pfet: Device


def contacts(device, w, l, fingers, bottom, low, high):
    """The most licons per terminal whose li strips stay within low..high."""
    for count in range(FetGeometry(device, w, l, fingers).fit, 0, -1):
        geometry = FetGeometry(device, w, l, fingers, contacts=count)
        strips = [strip.moved(0, bottom) for strip in geometry.li]
        if min(s.bottom for s in strips) >= low - EPSILON and max(s.top for s in strips) <= high + EPSILON:
            if w >= 0.65 and count < 2:
                break
            return geometry
    raise LayoutError(f"{device} w = {w}: no licon count keeps its li clear of the rails and the input pad")


def pad_rows():
    """Bottom of the poly contacts, the li pad rows and the horizontal track that the pad covers.

    The contacts sit as low as licon.14 allows, which leaves the most room to psdm.
    The pad covers the cuts and stretches to the nearest track.
    """
    cut = rule("licon_size")
    bottom = template.POLYCON_LOW
    if bottom > template.POLYCON_HIGH + EPSILON:
        raise LayoutError(f"no poly contact fits the gate band: licon.14 puts it at {bottom} or higher, "
                          f"licon.9 at {template.POLYCON_HIGH} or lower")
    top = snap(bottom + cut)
    track = min(template.PIN_TRACKS_Y, key=lambda y: abs(y - (bottom + top) / 2))
    low = min(bottom, snap(track - template.GRID))
    high = max(top, snap(track + template.GRID), snap(low + rule("li_width")))
    return bottom, (low, high), track


def on_track(left, right):
    index = math.ceil((left - template.TRACK_X0) / template.TRACK_X_PITCH - EPSILON)
    return template.track_x(max(index, 0)) <= right + EPSILON


def spacing(one, other):
    """Distance between two boxes, corner to corner where they overlap in neither direction."""
    dx = max(0.0, other.left - one.right, one.left - other.right)
    dy = max(0.0, other.bottom - one.top, one.bottom - other.top)
    return math.hypot(dx, dy)


def access_track(pad, metal, width):
    """The vertical track nearest the pad where a router's via keeps the met1 spacing from every box in metal."""
    landing = rule("mcon_size") / 2 + rule("met1_mcon_enclosure")
    half_li = rule("li_width") / 2
    y = pad.center_y
    best = None
    for index in range(round(width / template.TRACK_X_PITCH)):
        x = template.track_x(index)
        via = Box(x - landing, y - landing, x + landing, y + landing)
        if any(spacing(via, box) < rule("met1_space") - EPSILON for box in metal):
            continue
        if x - half_li < template.EDGE_LI - EPSILON or x + half_li > width - template.EDGE_LI + EPSILON:
            continue
        if x - landing < template.EDGE_MET1 - EPSILON or x + landing > width - template.EDGE_MET1 + EPSILON:
            continue
        stretch = max(0.0, pad.left - (x - half_li), (x + half_li) - pad.right)
        if best is None or stretch < best[0] - EPSILON:
            best = (stretch, x)
    return None if best is None else best[1]


def snap_up(value):
    return round(math.ceil(value / template.GRID - 1e-6) * template.GRID, 3)


class _Pad:
    """Sizes of the input pad and of the landing, from the rule table."""

    def __init__(self):
        self.cut = rule("licon_size")
        self.pitch = rule("licon_space") + self.cut
        self.li_half = self.pitch / 2 + self.cut / 2 + rule("li_licon_enclosure_end")
        self.npc_half = self.pitch / 2 + self.cut / 2 + rule("npc_polycon_enclosure")
        self.poly_half = self.pitch / 2 + self.cut / 2 + rule("poly_licon_enclosure_end")
        self.contact_bottom, self.rows, self.track_y = pad_rows()
        # the landing: two mcons in a row on the pad
        self.mcon = rule("mcon_size")
        self.landing = 2 * self.mcon + rule("mcon_space")
        self.bar_half = ViaStackGeometry("li", "met1", 2, 1).metals["met1"].width / 2

    def cuts(self, centre):
        return [snap(centre - self.pitch / 2 - self.cut / 2), snap(centre + self.pitch / 2 - self.cut / 2)]


@dataclass
class _Placed:
    stage: Stage
    n: FetGeometry
    p: FetGeometry
    n_bottom: float
    origin: float = 0.0
    centre: float = 0.0
    landing: float | None = None

    @property
    def gates(self):
        return self.origin + self.n.gates[0].left, self.origin + self.n.gates[-1].right

    @property
    def gates_centre(self):
        return snap(sum(self.gates) / 2)

    @property
    def drain(self):
        return snap(self.origin + self.n.contact_x(1) + rule("licon_size") / 2)

    @property
    def diff_right(self):
        return self.origin + self.n.length

    def li_span(self, pad):
        cuts = pad.cuts(self.centre)
        left = snap(cuts[0] - rule("li_licon_enclosure_end"))
        if self.landing is not None:
            left = min(left, self.landing)
        return left, snap(cuts[1] + pad.cut + rule("li_licon_enclosure_end"))

    def npc_span(self, pad):
        cuts = pad.cuts(self.centre)
        return snap(cuts[0] - rule("npc_polycon_enclosure")), snap(cuts[1] + pad.cut + rule("npc_polycon_enclosure"))

    def poly_span(self, pad):
        cuts = pad.cuts(self.centre)
        left, right = self.gates
        return (min(snap(cuts[0] - rule("poly_licon_enclosure_end")), left),
                max(snap(cuts[1] + pad.cut + rule("poly_licon_enclosure_end")), right))

    def landing_met1(self, pad):
        """The landing's met1. It takes its end enclosure above and below the cuts, which
        keeps it 0.03 narrower along the band than a ViaStack of one row."""
        y = snap(sum(pad.rows) / 2 - pad.mcon / 2)
        return Box(snap(self.landing - rule("met1_mcon_enclosure")), snap(y - rule("met1_mcon_enclosure_end")),
                   snap(self.landing + pad.landing + rule("met1_mcon_enclosure")),
                   snap(y + pad.mcon + rule("met1_mcon_enclosure_end")))


def _check(cell, stage):
    nfet, pfet = stage.nfet, stage.pfet
    if nfet.fingers != pfet.fingers or nfet.l != pfet.l:
        raise LayoutError(f"{cell.name}: {stage.name} shares its poly, so its nfet and pfet need equal fingers "
                          f"and l, not {nfet.fingers} x {nfet.l} and {pfet.fingers} x {pfet.l}")
    if nfet.fingers not in FINGERS:
        raise LayoutError(f"{cell.name}: {stage.name} is drawn with 1 or 2 fingers, not {nfet.fingers}")
    if nfet.w > template.NFINGER_MAX + EPSILON or pfet.w > template.PFINGER_MAX + EPSILON:
        raise LayoutError(f"{cell.name}: {stage.name} needs fingers of at most {template.NFINGER_MAX} (nfet) and "
                          f"{template.PFINGER_MAX} um (pfet) to fit the template, not {nfet.w} and {pfet.w}")


def _fits(placed, before, last, pad):
    """Whether a stage at its origin keeps its spacings to the stage before it and to the left edge."""
    if before is None:
        diff_low, npc_low, poly_low, li_low = (template.EDGE_DIFF, rule("npc_space") / 2,
                                               rule("poly_space") / 2, template.EDGE_LI)
    else:
        diff_low = before.diff_right + rule("diff_space")
        npc_low = before.npc_span(pad)[1] + rule("npc_space")
        poly_low = before.poly_span(pad)[1] + rule("poly_space")
        li_low = before.li_span(pad)[1] + rule("li_space")
        # the landing as far left as the pad before it allows, and this stage's met1 clear of it
        placed.landing = snap_up(li_low)
        if placed.drain - pad.bar_half < placed.landing_met1(pad).right + rule("met1_space") - EPSILON:
            return False

    if last:
        placed.centre = placed.gates_centre
    else:
        # as far left as the spacings allow, which leaves the band to the landing after it
        placed.centre = snap_up(max(npc_low + pad.npc_half, poly_low + pad.poly_half, li_low + pad.li_half))

    cuts = pad.cuts(placed.centre)
    return (placed.origin >= diff_low - EPSILON
            and placed.npc_span(pad)[0] >= npc_low - EPSILON
            and placed.poly_span(pad)[0] >= poly_low - EPSILON
            and snap(cuts[0] - rule("li_licon_enclosure_end")) >= li_low - EPSILON
            and (not last or on_track(placed.drain - rule("li_width") / 2, placed.drain + rule("li_width") / 2)))


def _place(cell, stages, pad, width):
    half_li = rule("li_width") / 2
    li_gap = rule("li_space")
    placed = []
    for index, stage in enumerate(stages):
        n_bottom = snap(template.NDIFF_TOP - stage.nfet.w)
        try:
            n = contacts("nfet_01v8", stage.nfet.w, stage.nfet.l, stage.nfet.fingers, n_bottom,
                         low=half_li + li_gap, high=pad.rows[0] - li_gap)
            p = contacts("pfet_01v8", stage.pfet.w, stage.pfet.l, stage.pfet.fingers, template.PDIFF_BOTTOM,
                         low=pad.rows[1] + li_gap, high=HEIGHT - half_li - li_gap)
        except LayoutError as error:
            raise LayoutError(f"{cell.name}: {stage.name}'s {error}") from None
        current = _Placed(stage, n, p, n_bottom)
        before = placed[-1] if placed else None
        last = index == len(stages) - 1

        # the lowest origin that the left edge or the stage before allows, then up the grid
        low = template.EDGE_DIFF if before is None else before.diff_right + rule("diff_space")
        if last and before is None:
            low = max(low, rule("npc_space") / 2 + pad.npc_half - (n.gates[0].left + n.gates[-1].right) / 2)
        current.origin = snap(low)
        while not _fits(current, before, last, pad):
            current.origin = snap(current.origin + template.GRID)
            if current.origin + n.length > width:
                raise LayoutError(f"{cell.name}: {stage.name} finds no place within {cell.sites} sites "
                                  f"({width} um)")
        placed.append(current)
    return placed


def draw(cell, stages, input_port, output_port, out):
    """Draw the stages left to right into out, the first driven by input_port, the last driving output_port."""
    for stage in stages:
        _check(cell, stage)

    frame = Frame(cell.name, cell.sites)
    pad = _Pad()
    cut = pad.cut
    half_li = rule("li_width") / 2
    li_gap = rule("li_space")
    end = rule("li_licon_enclosure_end")
    placed = _place(cell, stages, pad, frame.width)

    # the right edge, with half of each spacing to the neighbour
    last = placed[-1]
    right = max(last.diff_right + template.EDGE_DIFF, last.li_span(pad)[1] + li_gap / 2,
                last.npc_span(pad)[1] + rule("npc_space") / 2, last.poly_span(pad)[1] + rule("poly_space") / 2)
    if right > frame.width + EPSILON:
        raise LayoutError(f"{cell.name}: the drawing needs {right:.3f} um, {cell.sites} sites give {frame.width}")

    # frame
    frame.boundary()
    frame.rails()
    frame.wells()
    frame.body_labels()

    metal = []
    pads = []
    for index, stage in enumerate(placed):
        nfet, pfet = stage.stage.nfet, stage.stage.pfet
        origin, n, p = stage.origin, stage.n, stage.p
        p_bottom = template.PDIFF_BOTTOM

        # devices, NMOS at the top of its band and PMOS at the bottom of its own
        frame.place("Fet", {"device": "nfet_01v8", "w": nfet.w, "l": nfet.l, "fingers": nfet.fingers,
                            "contacts": n.contacts}, origin, stage.n_bottom)
        frame.place("Fet", {"device": "pfet_01v8", "w": pfet.w, "l": pfet.l, "fingers": pfet.fingers,
                            "contacts": p.contacts}, origin, p_bottom)

        # fingers through the band, joined by the contact pad
        for gate in n.gates:
            frame.box(layers.POLY, Box(origin + gate.left, template.NDIFF_TOP, origin + gate.right, p_bottom))
        cuts = pad.cuts(stage.centre)
        poly = stage.poly_span(pad)
        frame.box(layers.POLY, Box(poly[0], snap(pad.contact_bottom - rule("poly_licon_enclosure")),
                                   poly[1], snap(pad.contact_bottom + cut + rule("poly_licon_enclosure"))))
        for x in cuts:
            frame.box(layers.LICON, Box(x, pad.contact_bottom, snap(x + cut), snap(pad.contact_bottom + cut)))
        enclosure = rule("npc_polycon_enclosure")
        frame.box(layers.NPC, Box(snap(cuts[0] - enclosure), snap(pad.contact_bottom - enclosure),
                                  snap(cuts[1] + cut + enclosure), snap(pad.contact_bottom + cut + enclosure)))
        pads.append(Box(snap(cuts[0] - end), pad.rows[0], snap(cuts[1] + cut + end), pad.rows[1]))

        # output: drain columns joined in met1 over the pad
        n_drain = n.li[1].moved(origin, stage.n_bottom)
        p_drain = p.li[1].moved(origin, p_bottom)
        # A short NMOS drain column, one licon on a finger under 0.65, would put the joint's
        # met1 within met1 spacing of VGND, so the joint rises above the column's top.
        stack = rule("mcon_size") + rule("mcon_space") / 2
        joint = ViaStackGeometry("li", "met1", 2, 1)
        clear = snap_up(template.RAIL_HALF + rule("met1_space") - joint.metals["met1"].bottom)
        n_joint = max(snap(n_drain.top - stack), clear)
        if n_joint + joint.metals["li"].top > pad.rows[0] - li_gap + EPSILON:
            raise LayoutError(f"{cell.name}: {stage.stage.name}'s output joint fits neither under its pad "
                              f"nor {rule('met1_space')} um clear of VGND")
        ends = []
        for y in (n_joint, snap(p_drain.bottom + stack)):
            frame.place("ViaStack", {"bottom": "li", "top": "met1", "rows": 2, "columns": 1}, stage.drain, y)
            ends.append(joint.metals["met1"].moved(stage.drain, y))
        bar = ends[0].union(ends[1])
        frame.box(layers.MET1, bar)
        metal.append(bar)

        # into the next stage: along the band to its landing
        if index + 1 < len(placed):
            landing = placed[index + 1].landing_met1(pad)
            link = Box(bar.left, landing.bottom, landing.right, landing.top).union(landing)
            frame.box(layers.MET1, link)
            metal.append(link)
            y = snap(sum(pad.rows) / 2 - pad.mcon / 2)
            for x in (placed[index + 1].landing, snap(placed[index + 1].landing + pad.landing - pad.mcon)):
                frame.box(layers.MCON, Box(x, y, snap(x + pad.mcon), snap(y + pad.mcon)))

        # sources to the rails
        for k in range(0, nfet.fingers + 1, 2):
            strip = n.li[k].moved(origin, stage.n_bottom)
            frame.box(layers.LI, Box(strip.left, 0.0, strip.right, strip.top))
            strip = p.li[k].moved(origin, p_bottom)
            frame.box(layers.LI, Box(strip.left, strip.bottom, strip.right, HEIGHT))

    # the pads in li: the first stretched to a track where a router's via clears the met1,
    # each later one stretched back to its landing
    for index, (stage, base) in enumerate(zip(placed, pads)):
        if index == 0:
            track = access_track(base, metal, frame.width)
            if track is None:
                raise LayoutError(f"{cell.name}: no track reaches the {input_port} pad clear of the met1")
            base = base.union(Box(snap(track - half_li), base.bottom, snap(track + half_li), base.top))
            frame.label(layers.LI_LABEL, input_port, track, pad.track_y)
        else:
            base = base.union(Box(stage.landing, base.bottom, base.right, base.top))
        if index + 1 < len(placed) and base.right > placed[index + 1].landing - li_gap + EPSILON:
            raise LayoutError(f"{cell.name}: the pad of {stage.stage.name} comes within {li_gap} um "
                              f"of the landing after it")
        frame.box(layers.LI, base)

    drain = last.p.li[1].moved(last.origin, template.PDIFF_BOTTOM)
    frame.label(layers.LI_LABEL, output_port, last.drain, snap(drain.center_y))
    return frame.write(out)
