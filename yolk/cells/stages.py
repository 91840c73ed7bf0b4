"""Inverting stages side by side on the template, each an nfet and a pfet on shared poly fingers.

The fingers of a stage cross the gate band, where one poly pad holds the two
licons of the stage's input. The pad blocks the band for li, so each stage
joins its N and P drain columns in met1 over it. A stage that drives another
carries that met1 along the band to two mcons on the next stage's pad, which
is stretched to meet them left of the next stage's own met1. The last stage
drives the cell's output, and the first stage's pad reaches the nearest track
where a router's via clears the met1.

A stage of more fingers is folded: its drains alternate with its sources,
each drain has its own met1 joint, and the joints are tied along both rows
of via stacks. A cell drawn with landings holds a whole mcon on a track
crossing inside each pin, the output on a drain column that sits on a track
and the input on its pad stretched up to the track above. Where no drain
column reaches a track within the cell's sites, the output lands on a tab of
li that reaches from the column to the nearest track.

A cell drawn with its joint beside the pad moves the pad along the band until
its li is clear of every joint, and joins the fingers with a strip of poly
that the joints cross instead. The joints are then single met1 lines between
their stacks, and folded drains are tied along the outer ends of the stacks.

The delay family's four stages are drawn in two pairs instead, each pair on
one diffusion with a shared source column (draw_pairs).
"""

import math
from dataclasses import dataclass

from yolk import layers, template
from yolk.cellspec import Device
from yolk.cells.frame import Frame
from yolk.pcells import FetGeometry, PCellError, ViaStackGeometry
from yolk.pcells.shapes import Box
from yolk.rules import rule
from yolk.template import HEIGHT, snap

EPSILON = 1e-9
# finger counts of one stage, each drain shared by two fingers
FINGERS = tuple(range(1, 9))


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    nfet: Device
    pfet: Device


def contacts(device, w, l, fingers, bottom, low, high):
    """The most licons per terminal whose li strips stay within low..high."""
    try:
        fit = FetGeometry(device, w, l, fingers).fit
    except PCellError as error:
        raise LayoutError(f"{device} {error}") from None
    for count in range(fit, 1, -1):
        geometry = FetGeometry(device, w, l, fingers, contacts=count)
        strips = [strip.moved(0, bottom) for strip in geometry.li]
        if min(s.bottom for s in strips) >= low - EPSILON and max(s.top for s in strips) <= high + EPSILON:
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


def overlaps(one, other):
    return (one.left < other.right - EPSILON and other.left < one.right - EPSILON
            and one.bottom < other.top - EPSILON and other.bottom < one.top - EPSILON)


def access_track(pad, metal, width, clear=()):
    """The vertical track nearest the pad where a router's via keeps the met1 spacing from every box in metal,
    with the pad stretched to it off every box in clear."""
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
        stretched = pad.union(Box(snap(x - half_li), pad.bottom, snap(x + half_li), pad.top))
        if any(overlaps(stretched, box) for box in clear):
            continue
        stretch = max(0.0, pad.left - (x - half_li), (x + half_li) - pad.right)
        if best is None or stretch < best[0] - EPSILON:
            best = (stretch, x)
    return None if best is None else best[1]


def input_landing(pad, metal, others, width, track_y, clear=()):
    """The vertical track nearest the pad where an mcon centred on (track, track_y) lies inside
    the pad stretched to it, clear of every other net's li1 and off every box in clear, with its
    met1 clear of metal."""
    half_li = rule("li_width") / 2
    landing = rule("mcon_size") / 2 + rule("met1_mcon_enclosure")
    best = None
    for index in range(round(width / template.TRACK_X_PITCH)):
        x = template.track_x(index)
        box = Box(snap(x - half_li), pad.bottom, snap(x + half_li), snap(track_y + half_li))
        via = Box(x - landing, track_y - landing, x + landing, track_y + landing)
        if box.left < template.EDGE_LI - EPSILON or box.right > width - template.EDGE_LI + EPSILON:
            continue
        if via.left < template.EDGE_MET1 - EPSILON or via.right > width - template.EDGE_MET1 + EPSILON:
            continue
        if any(spacing(via, other) < rule("met1_space") - EPSILON for other in metal):
            continue
        stretch = max(0.0, pad.left - box.left, box.right - pad.right)
        if any(spacing(item, other) < rule("li_space") - EPSILON
               for item in (box, pad.union(box)) for other in others):
            continue
        if any(overlaps(item, other) for item in (box, pad.union(box)) for other in clear):
            continue
        if best is None or stretch < best[0] - EPSILON:
            best = (stretch, x, box)
    return None if best is None else best[1:]


def snap_up(value):
    return round(math.ceil(value / template.GRID - 1e-6) * template.GRID, 3)


def snap_down(value):
    return round(math.floor(value / template.GRID + 1e-6) * template.GRID, 3)


def _joint_rows(pad, n_drain, p_drain):
    """y of the NMOS and PMOS stacks of a drain joint, and whether the NMOS stack fits under the pad.

    A short NMOS drain column, one licon on a finger under 0.65, would put the
    joint's met1 within met1 spacing of VGND, so the stack rises above the
    column's top.
    """
    stack = rule("mcon_size") + rule("mcon_space") / 2
    joint = ViaStackGeometry("li", "met1", 2, 1)
    clear = snap_up(template.RAIL_HALF + rule("met1_space") - joint.metals["met1"].bottom)
    n_y = max(snap(n_drain.top - stack), clear)
    fits = n_y + joint.metals["li"].top <= pad.rows[0] - rule("li_space") + EPSILON
    return n_y, snap(p_drain.bottom + stack), fits


class Pad:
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
    # the output lands on a tab of li beside its drain column
    tab: bool = False

    @property
    def gates(self):
        return self.origin + self.n.gates[0].left, self.origin + self.n.gates[-1].right

    @property
    def gates_centre(self):
        return snap(sum(self.gates) / 2)

    @property
    def drains(self):
        return [snap(self.origin + self.n.contact_x(k) + rule("licon_size") / 2)
                for k in range(1, self.n.fingers + 1, 2)]

    @property
    def drain(self):
        return self.drains[0]

    def output(self, landing=False):
        """The first drain column on a vertical track, where the output pin is labelled. With a
        landing the track must hold a whole mcon inside the column."""
        half = (rule("mcon_size") if landing else rule("li_width")) / 2
        reach = rule("li_width") / 2 - half
        for x in self.drains:
            index = round((x - template.TRACK_X0) / template.TRACK_X_PITCH)
            track = template.track_x(max(index, 0))
            if landing and abs(track - x) <= reach + EPSILON:
                return track
            if not landing and on_track(x - half, x + half):
                return x
        return None

    @property
    def diff_right(self):
        return self.origin + self.n.length

    def li_span(self, pad):
        li = pad_at(pad, self.centre).li
        left = li.left if self.landing is None else min(li.left, self.landing)
        return left, li.right

    def npc_span(self, pad):
        npc = pad_at(pad, self.centre).npc
        return npc.left, npc.right

    def poly_span(self, pad):
        poly = pad_at(pad, self.centre).poly
        left, right = self.gates
        return min(poly.left, left), max(poly.right, right)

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
        raise LayoutError(f"{cell.name}: {stage.name} is drawn with {FINGERS[0]} to {FINGERS[-1]} fingers, "
                          f"not {nfet.fingers}")
    if nfet.w > template.NFINGER_MAX + EPSILON or pfet.w > template.PFINGER_MAX + EPSILON:
        raise LayoutError(f"{cell.name}: {stage.name} needs fingers of at most {template.NFINGER_MAX} (nfet) and "
                          f"{template.PFINGER_MAX} um (pfet) to fit the template, not {nfet.w} and {pfet.w}")


def _fits(placed, before, last, pad, landing=False, tab=False):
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
            and (not last or tab or placed.output(landing) is not None))


def nmos_bottom(w, l, fingers, high):
    """The highest NMOS diffusion bottom whose licons keep their li under high.

    A finger of 0.65 holds its two licons at its ends, so its li reaches past the
    diffusion and the finger drops below the top of the band."""
    try:
        geometry = FetGeometry("nfet_01v8", w, l, fingers)
    except PCellError as error:
        raise LayoutError(f"nfet_01v8 {error}") from None
    top = max(strip.top for strip in geometry.li)
    bottom = min(snap(template.NDIFF_TOP - w), snap_down(high - top))
    if bottom < template.NDIFF_BOTTOM - EPSILON:
        raise LayoutError(f"nfet_01v8 w = {w}: its li1 reaches above y = {high} wherever it sits in the NMOS band")
    return bottom


def _devices(cell, stage, pad):
    """A stage's nfet and pfet geometry, the NMOS at the top of its band and the PMOS at the bottom of its own."""
    half_li, li_gap = rule("li_width") / 2, rule("li_space")
    # An input landing reaches the track above the pad, and the PMOS columns keep clear of it
    # at any x, because the columns leave no gap wide enough for it beside them.
    low = snap(pad.track_y + half_li + li_gap) if cell.landings else pad.rows[1] + li_gap
    try:
        n_bottom = nmos_bottom(stage.nfet.w, stage.nfet.l, stage.nfet.fingers, snap(pad.rows[0] - li_gap))
        n = contacts("nfet_01v8", stage.nfet.w, stage.nfet.l, stage.nfet.fingers, n_bottom,
                     low=half_li + li_gap, high=pad.rows[0] - li_gap)
        p = contacts("pfet_01v8", stage.pfet.w, stage.pfet.l, stage.pfet.fingers, template.PDIFF_BOTTOM,
                     low=low, high=HEIGHT - half_li - li_gap)
    except LayoutError as error:
        raise LayoutError(f"{cell.name}: {stage.name}'s {error}") from None
    return n, p, n_bottom


def _right(stage, pad):
    """How far right a stage reaches, with half of each spacing to the neighbour."""
    return max(stage.diff_right + template.EDGE_DIFF, stage.li_span(pad)[1] + rule("li_space") / 2,
               stage.npc_span(pad)[1] + rule("npc_space") / 2, stage.poly_span(pad)[1] + rule("poly_space") / 2)


def _beside(cell, stage, pad, width):
    """The centre of a pad whose li keeps clear of every joint of the stage.

    Between two joints and inside the gates' span the pad adds no poly, so it
    sits there, nearest the gates' centre. Elsewhere it needs poly of its own
    beside the fingers anyway, and it goes as far from the joints as the
    cell's edges allow.
    """
    half = rule("met1_width") / 2
    joints = [(x - half, x + half) for x in stage.drains]
    first, last = stage.gates
    inside, outside = [], []
    for step in range(round(width / template.GRID) + 1):
        centre = snap(step * template.GRID)
        at = pad_at(pad, centre)
        if (at.npc.left < rule("npc_space") / 2 - EPSILON or at.npc.right > width - rule("npc_space") / 2 + EPSILON
                or at.poly.left < rule("poly_space") / 2 - EPSILON
                or at.poly.right > width - rule("poly_space") / 2 + EPSILON
                or at.li.left < template.EDGE_LI - EPSILON or at.li.right > width - template.EDGE_LI + EPSILON):
            continue
        gap = min(max(left - at.li.right, at.li.left - right) for left, right in joints)
        if gap <= EPSILON:
            continue
        within = at.poly.left >= first - EPSILON and at.poly.right <= last + EPSILON
        (inside if within else outside).append((centre, gap))
    if inside:
        return min(inside, key=lambda spot: abs(spot[0] - stage.gates_centre))[0]
    if outside:
        return max(outside, key=lambda spot: (round(spot[1], 6), -abs(spot[0] - stage.gates_centre)))[0]
    raise LayoutError(f"{cell.name}: no place along the band keeps the pad's li clear of {stage.stage.name}'s "
                      f"joints within {cell.sites} sites")


def _lowest(cell, current, before, last, pad, low, width, tab=False):
    """The lowest origin from low up the grid where the stage fits."""
    current.origin = snap(low)
    while not _fits(current, before, last, pad, cell.landings and not tab, tab):
        current.origin = snap(current.origin + template.GRID)
        if current.origin + current.n.length > width:
            raise LayoutError(f"{cell.name}: {current.stage.name} finds no place within {cell.sites} sites "
                              f"({width} um)")
    return current.origin


def _place(cell, stages, pad, width):
    placed = []
    for index, stage in enumerate(stages):
        n, p, n_bottom = _devices(cell, stage, pad)
        current = _Placed(stage, n, p, n_bottom)
        before = placed[-1] if placed else None
        last = index == len(stages) - 1

        # the lowest origin that the left edge or the stage before allows, then up the grid
        low = template.EDGE_DIFF if before is None else before.diff_right + rule("diff_space")
        if last and before is None:
            low = max(low, rule("npc_space") / 2 + pad.npc_half - (n.gates[0].left + n.gates[-1].right) / 2)
        _lowest(cell, current, before, last, pad, low, width)

        # no drain column reaches a track within the sites: the output lands on a tab beside one
        if last and cell.landings and _right(current, pad) > width + EPSILON:
            _lowest(cell, current, before, last, pad, low, width, tab=True)
            current.tab = True
        if cell.joint == "beside":
            current.centre = _beside(cell, current, pad, width)
        placed.append(current)
    return placed


def output_landing(cell, stage, column, others, cuts, width, port):
    """The track crossing nearest the middle of the output's drain column where a router's mcon
    lands, on the column itself or on a tab of li beside it, and the tab.

    On a tab the mcon keeps its spacing to the cell's own mcons, the tab its
    spacing to the other nets' li, and the router's met1 its spacing to the
    rails. The rows on the column itself are chosen as before the tabs."""
    half_mcon, half_li = rule("mcon_size") / 2, rule("li_width") / 2
    if stage.tab:
        index = round((column.center_x - template.TRACK_X0) / template.TRACK_X_PITCH)
        x = template.track_x(max(index, 0))
    else:
        x = stage.output(True)
    rails = [Box(0.0, -template.RAIL_HALF, width, template.RAIL_HALF),
             Box(0.0, HEIGHT - template.RAIL_HALF, width, HEIGHT + template.RAIL_HALF)]
    found = []
    for y in template.PIN_TRACKS_Y:
        if not column.bottom + half_mcon <= y + EPSILON or not y + half_mcon <= column.top + EPSILON:
            continue
        mcon = Box(snap(x - half_mcon), snap(y - half_mcon), snap(x + half_mcon), snap(y + half_mcon))
        via = mcon.grown(rule("met1_mcon_enclosure"))
        tab = None
        if stage.tab:
            tab = Box(min(column.left, mcon.left), snap(y - half_li), max(column.right, mcon.right), snap(y + half_li))
            if (any(spacing(tab, other) < rule("li_space") - EPSILON for other in others)
                    or any(spacing(mcon, cut) < rule("mcon_space") - EPSILON for cut in cuts)
                    or any(spacing(via, rail) < rule("met1_space") - EPSILON for rail in rails)):
                continue
        found.append((abs(y - column.center_y), x, y, tab))
    if not found:
        raise LayoutError(f"{cell.name}: no horizontal track crosses the {port} column with room for an mcon")
    return min(found, key=lambda spot: spot[0])[1:]


def draw(cell, stages, input_port, output_port, out):
    """Draw the stages left to right into out, the first driven by input_port, the last driving output_port."""
    for stage in stages:
        _check(cell, stage)

    frame = Frame(cell.name, cell.sites)
    pad = Pad()
    cut = pad.cut
    half_li = rule("li_width") / 2
    li_gap = rule("li_space")
    beside = cell.joint == "beside"
    placed = _place(cell, stages, pad, frame.width)

    # the right edge, with half of each spacing to the neighbour
    last = placed[-1]
    right = _right(last, pad)
    if right > frame.width + EPSILON:
        raise LayoutError(f"{cell.name}: the drawing needs {right:.3f} um, {cell.sites} sites give {frame.width}")

    # frame
    frame.boundary()
    frame.rails()
    frame.wells()
    frame.body_labels()

    metal = []
    pads = []
    strips = []
    cuts = []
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
        placed_pad = pad_at(pad, stage.centre)
        poly = stage.poly_span(pad)
        if beside:
            # a strip as narrow as poly may be, level with the cuts, where the joints cross
            middle = pad.contact_bottom + cut / 2
            frame.box(layers.POLY, Box(poly[0], snap(middle - rule("poly_width") / 2), poly[1],
                                       snap(middle + rule("poly_width") / 2)))
            frame.box(layers.POLY, placed_pad.poly)
        else:
            frame.box(layers.POLY, Box(poly[0], placed_pad.poly.bottom, poly[1], placed_pad.poly.top))
        for x in placed_pad.cuts:
            frame.box(layers.LICON, Box(x, pad.contact_bottom, snap(x + cut), snap(pad.contact_bottom + cut)))
        frame.box(layers.NPC, placed_pad.npc)
        pads.append(placed_pad.li)

        # output: each drain's N and P columns joined in met1 over the pad
        n_drain = n.li[1].moved(origin, stage.n_bottom)
        p_drain = p.li[1].moved(origin, p_bottom)
        joint = ViaStackGeometry("li", "met1", 2, 1)
        n_joint, p_joint, fits = _joint_rows(pad, n_drain, p_drain)
        if not fits:
            raise LayoutError(f"{cell.name}: {stage.stage.name}'s output joint fits neither under its pad "
                              f"nor {rule('met1_space')} um clear of VGND")
        bars = []
        stacks = []
        line = rule("met1_width")
        for x in stage.drains:
            ends = []
            for y in (n_joint, p_joint):
                frame.place("ViaStack", {"bottom": "li", "top": "met1", "rows": 2, "columns": 1}, x, y)
                ends.append(joint.metals["met1"].moved(x, y))
                cuts += [box.moved(x, y) for box in joint.drawing.on(layers.MCON)]
            stacks += ends
            if beside:
                bars.append(Box(snap(x - line / 2), ends[0].bottom, snap(x + line / 2), ends[1].top))
            else:
                bars.append(ends[0].union(ends[1]))
            frame.box(layers.MET1, bars[-1])
        metal += bars + stacks if beside else bars

        # folded drains: the bars joined along both rows of stacks, or along their outer ends
        if len(bars) > 1:
            for y in (n_joint, p_joint):
                top = joint.metals["met1"].moved(0.0, y)
                rail = Box(stacks[0].left, top.bottom, stacks[-1].right, top.top)
                if beside and y == n_joint:
                    rail = Box(rail.left, rail.bottom, rail.right, snap(rail.bottom + line))
                elif beside:
                    rail = Box(rail.left, snap(rail.top - line), rail.right, rail.top)
                frame.box(layers.MET1, rail)
                metal.append(rail)
        bar = bars[-1]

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
            strips.append(frame.box(layers.LI, Box(strip.left, 0.0, strip.right, strip.top)))
            strip = p.li[k].moved(origin, p_bottom)
            strips.append(frame.box(layers.LI, Box(strip.left, strip.bottom, strip.right, HEIGHT)))
        drains = [n.li[k].moved(origin, stage.n_bottom) for k in range(1, nfet.fingers + 1, 2)]
        drains += [p.li[k].moved(origin, p_bottom) for k in range(1, nfet.fingers + 1, 2)]
        strips += drains

    # the pads in li: the first stretched to a track where a router's via clears the met1,
    # each later one stretched back to its landing
    clear = metal if beside else ()
    for index, (stage, base) in enumerate(zip(placed, pads)):
        if index == 0 and cell.landings:
            found = input_landing(base, metal, strips + pads[1:], frame.width, pad.track_y, clear)
            if found is None:
                raise LayoutError(f"{cell.name}: no track crossing within {cell.sites} sites lands an mcon on the "
                                  f"{input_port} pad clear of the li1 and met1 around it")
            track, box = found
            # beside the joint the landing stays a column of its own, which keeps the pad low
            if not beside:
                base = base.union(box)
            frame.box(layers.LI, box)
            frame.label(layers.LI_LABEL, input_port, track, pad.track_y)
        elif index == 0:
            track = access_track(base, metal, frame.width, clear)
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
    x, y = last.output(cell.landings), snap(drain.center_y)
    if cell.landings:
        others = [strip for strip in strips if strip not in drains] + pads
        x, y, tab = output_landing(cell, last, drain, others, cuts, frame.width, output_port)
        if tab is not None:
            frame.box(layers.LI, tab)
    frame.label(layers.LI_LABEL, output_port, x, y)
    return frame.write(out)


# four stages as two pairs, each pair on one diffusion

EDGE_PROBLEM = "the right edge"


@dataclass
class _Half:
    """One stage of a pair. The first stage of a pair is mirrored, so that its drain
    lies outside and its source column is the second stage's source column."""
    stage: Stage
    n: FetGeometry
    p: FetGeometry
    n_bottom: float
    mirrored: bool
    at: float = 0.0

    def box(self, box):
        if self.mirrored:
            return Box(snap(self.at - box.right), box.bottom, snap(self.at - box.left), box.top)
        return box.moved(self.at, 0.0)

    @property
    def gate(self):
        return self.box(self.n.gates[0])

    @property
    def left(self):
        return self.box(Box(0.0, 0.0, self.n.length, 0.0)).left

    @property
    def right(self):
        return self.box(Box(0.0, 0.0, self.n.length, 0.0)).right

    def n_strip(self, k):
        return self.box(self.n.li[k]).moved(0.0, self.n_bottom)

    def p_strip(self, k):
        return self.box(self.p.li[k]).moved(0.0, template.PDIFF_BOTTOM)

    @property
    def drain(self):
        return snap(self.n_strip(1).center_x)


@dataclass(frozen=True)
class _PadAt:
    poly: Box
    li: Box
    npc: Box
    cuts: tuple


def pad_at(pad, centre):
    cuts = pad.cuts(centre)
    cut, bottom = pad.cut, pad.contact_bottom
    poly = Box(snap(cuts[0] - rule("poly_licon_enclosure_end")), snap(bottom - rule("poly_licon_enclosure")),
               snap(cuts[1] + cut + rule("poly_licon_enclosure_end")), snap(bottom + cut + rule("poly_licon_enclosure")))
    li = Box(snap(cuts[0] - rule("li_licon_enclosure_end")), pad.rows[0],
             snap(cuts[1] + cut + rule("li_licon_enclosure_end")), pad.rows[1])
    enclosure = rule("npc_polycon_enclosure")
    npc = Box(snap(cuts[0] - enclosure), snap(bottom - enclosure), snap(cuts[1] + cut + enclosure),
              snap(bottom + cut + enclosure))
    return _PadAt(poly, li, npc, tuple(cuts))


def _overlaps(one, left, right):
    return one.right > left + EPSILON and one.left < right - EPSILON


class _Plan:
    """Everything of the pair drawing that has a place, and what does not fit where it is."""

    def __init__(self, pad):
        self.pad = pad
        self.problems = []
        self.joint = ViaStackGeometry("li", "met1", 2, 1)
        # met1 of the band: landings and a router's via on the input pad, the
        # side enclosure of the cuts above and below
        self.land_y = snap(sum(pad.rows) / 2 - pad.mcon / 2)
        self.band = (snap(self.land_y - rule("met1_mcon_enclosure")),
                     snap(self.land_y + pad.mcon + rule("met1_mcon_enclosure")))

    def need(self, condition, problem):
        if not condition:
            self.problems.append(problem)

    def stack(self, x, y):
        return self.joint.metals["met1"].moved(x, y)

    def bar(self, half):
        """A drain joint as the inverters draw it: two stacks and the met1 between them."""
        n_y, p_y, fits = _joint_rows(self.pad, half.n_strip(1), half.p_strip(1))
        self.need(fits, f"{half.stage.name}'s output joint fits neither under its pad nor clear of VGND")
        return n_y, p_y, self.stack(half.drain, n_y).union(self.stack(half.drain, p_y))

    def clear_stacks(self, half):
        """Drain stacks that leave the band free for met1 passing over them."""
        stack = rule("mcon_size") + rule("mcon_space") / 2
        met1, li = self.joint.metals["met1"], self.joint.metals["li"]
        n_strip, p_strip = half.n_strip(1), half.p_strip(1)
        clear = snap_up(template.RAIL_HALF + rule("met1_space") - met1.bottom)
        n_y = min(max(snap(n_strip.top - stack), clear), snap_down(self.band[0] - rule("met1_space") - met1.top))
        p_y = max(snap(p_strip.bottom + stack), snap_up(self.band[1] + rule("met1_space") - met1.bottom))
        name = half.stage.name
        self.need(n_y + met1.bottom >= template.RAIL_HALF + rule("met1_space") - EPSILON,
                  f"{name}'s NMOS stack cannot stay clear of both VGND and the band")
        self.need(p_y + met1.top <= HEIGHT - template.RAIL_HALF - rule("met1_space") + EPSILON,
                  f"{name}'s PMOS stack cannot stay clear of both VPWR and the band")
        self.need(n_y + li.top > n_strip.bottom + EPSILON and p_y + li.bottom < p_strip.top - EPSILON,
                  f"{name}'s stacks miss its drain columns")
        return n_y, p_y

    def route(self, half, n_y, p_y, right):
        """A drain joint that crosses the band elsewhere: met1 from both stacks to a vertical ending at right."""
        met1 = self.joint.metals["met1"]
        bar = 2 * self.pad.bar_half
        low = Box(snap(half.drain - self.pad.bar_half), snap(n_y + met1.bottom), right,
                  snap(n_y + met1.bottom + bar))
        high = Box(snap(half.drain - self.pad.bar_half), snap(p_y + met1.top - bar), right, snap(p_y + met1.top))
        return low, high

    def row_landing(self, x):
        """Two mcons in a row along the band from x, and their met1."""
        pad, end = self.pad, rule("met1_mcon_enclosure_end")
        cuts = [Box(x, self.land_y, snap(x + pad.mcon), snap(self.land_y + pad.mcon)),
                Box(snap(x + pad.landing - pad.mcon), self.land_y, snap(x + pad.landing), snap(self.land_y + pad.mcon))]
        return cuts, Box(snap(x - end), self.band[0], snap(x + pad.landing + end), self.band[1])


def _pair(first, second, left):
    first.at = snap(left + first.n.length)
    second.at = snap(left + first.n.gates[0].width + first.n.inner)


def _first_pair(plan, one, two, left):
    """Stage 1 and stage 2 with their diffusion from left.

    Stage 1's joint crosses the band on a column over stage 2's long gate, where
    it lands on stage 2's pad. Its stacks stay clear of the band, so that a
    router's via on the input pad keeps its spacing.
    """
    _pair(one, two, left)
    pad, need = plan.pad, plan.need
    li_gap, met1_gap, poly_gap = rule("li_space"), rule("met1_space"), rule("poly_space")

    # the outer pad beside the inner gate, the inner pad beside it
    g1, g2 = one.gate, two.gate
    p1 = pad_at(pad, snap_down(g2.left - poly_gap - pad.poly_half))
    p2 = pad_at(pad, snap_up(max(g2.center_x, p1.poly.right + poly_gap + pad.poly_half,
                                  g1.right + poly_gap + pad.poly_half)))
    need(one.left >= template.EDGE_DIFF - EPSILON, "the first diffusion is too near the left edge")
    need(p1.npc.left >= rule("npc_space") / 2 - EPSILON and p1.poly.left >= poly_gap / 2 - EPSILON
         and p1.li.left >= template.EDGE_LI - EPSILON, f"{one.stage.name}'s pad is too near the left edge")
    need(_overlaps(p1.poly, g1.left, g1.right), f"{one.stage.name}'s pad misses its gate")
    need(_overlaps(p2.poly, g2.left, g2.right), f"{two.stage.name}'s pad misses its gate")

    # a column of two mcons over stage 2's gate
    column_x = snap_up(two.n_strip(0).right + li_gap)
    low_y = snap(plan.land_y - pad.mcon - rule("mcon_space"))
    column = Box(column_x, low_y, snap(column_x + rule("li_width")), pad.rows[1])
    mcon_x = snap(column_x + (rule("li_width") - pad.mcon) / 2)
    cuts = [Box(mcon_x, y, snap(mcon_x + pad.mcon), snap(y + pad.mcon)) for y in (low_y, plan.land_y)]
    side, end = rule("met1_mcon_enclosure"), rule("met1_mcon_enclosure_end")
    landing = Box(snap(mcon_x - side), snap(low_y - end), snap(mcon_x + pad.mcon + side),
                  snap(plan.land_y + pad.mcon + end))
    need(column.right + li_gap <= two.n_strip(1).left + EPSILON,
         f"{two.stage.name}'s gate is too short for the column that lands {one.stage.name}'s output on it")
    need(p2.li.left <= column.left + EPSILON and column.right <= p2.li.right + EPSILON,
         f"the column that lands {one.stage.name}'s output leaves {two.stage.name}'s pad")

    n1, p1y = plan.clear_stacks(one)
    low, high = plan.route(one, n1, p1y, landing.right)
    vertical = Box(landing.left, low.bottom, landing.right, high.top)
    n2, p2y, bar = plan.bar(two)
    need(vertical.right + met1_gap <= bar.left + EPSILON,
         f"{one.stage.name}'s joint comes within {met1_gap} um of {two.stage.name}'s")

    plan.pads = [p1, p2]
    plan.li = [p1.li, p2.li, column]
    plan.column = column
    plan.mcons = cuts
    plan.met1 = [low, high, vertical, landing]
    plan.stacks = [(one.drain, n1), (one.drain, p1y), (two.drain, n2), (two.drain, p2y)]
    plan.bar2 = bar
    plan.met1.append(bar)


def _second_pair(plan, two, three, four, middle, width):
    """Stage 3 and stage 4 with their diffusion from middle.

    Stage 2's output runs along the band from its joint to stage 3's pad, which
    is stretched left to meet it. Stage 3's joint crosses the band between that
    landing and stage 4's pad, and its stacks stay clear of the band. Stage 4
    joins its drains as the inverters do.
    """
    _pair(three, four, middle)
    pad, need = plan.pad, plan.need
    li_gap, met1_gap, poly_gap = rule("li_space"), rule("met1_space"), rule("poly_space")
    end = rule("met1_mcon_enclosure_end")
    p2 = plan.pads[1]
    bar2 = plan.bar2

    g3, g4 = three.gate, four.gate
    p4 = pad_at(pad, snap_up(g3.right + poly_gap + pad.poly_half))
    need(_overlaps(p4.poly, g4.left, g4.right), f"{four.stage.name}'s pad misses its gate")
    n4, p4y, bar4 = plan.bar(four)
    need(three.left >= two.right + rule("diff_space") - EPSILON, "the two diffusions are too close")

    # stage 3 into stage 4: mcons on stage 4's pad stretched left, clear of the output joint
    x3 = snap_down(bar4.left - met1_gap - end - pad.landing)
    cuts3, landing3 = plan.row_landing(x3)
    li3 = p4.li.union(Box(x3, pad.rows[0], p4.li.right, pad.rows[1]))
    n3, p3y = plan.clear_stacks(three)
    right = snap(landing3.left + 2 * pad.bar_half)
    low3, high3 = plan.route(three, n3, p3y, right)
    vertical3 = Box(landing3.left, low3.bottom, right, high3.top)

    # stage 3's pad as far right as that landing and stage 4's pad allow
    p3 = pad_at(pad, snap_down(min(x3 - li_gap, p4.poly.left - poly_gap) - pad.poly_half))
    need(_overlaps(p3.poly, g3.left, g3.right), f"{three.stage.name}'s pad misses its gate")
    need(p3.poly.left >= max(p2.poly.right, two.gate.right) + poly_gap - EPSILON,
         f"{three.stage.name}'s pad comes within {poly_gap} um of {two.stage.name}'s poly")

    # stage 2 into stage 3: along the band from stage 2's joint
    x2 = snap_up(max(p2.li.right, plan.column.right) + li_gap)
    cuts2, landing2 = plan.row_landing(x2)
    landing2 = Box(min(landing2.left, bar2.left), landing2.bottom, landing2.right, landing2.top)
    li2 = p3.li.union(Box(x2, pad.rows[0], p3.li.right, pad.rows[1]))
    need(x2 + pad.landing <= p3.li.right + EPSILON, f"{three.stage.name}'s pad is too short for its landing")
    need(landing2.right + met1_gap <= vertical3.left + EPSILON,
         f"{two.stage.name}'s output comes within {met1_gap} um of {three.stage.name}'s joint")
    need(bar2.right + met1_gap <= plan.stack(three.drain, n3).left + EPSILON,
         f"the stacks of {two.stage.name} and {three.stage.name} are too close")

    need(four.right + template.EDGE_DIFF <= width + EPSILON
         and p4.npc.right <= width - rule("npc_space") / 2 + EPSILON
         and p4.poly.right <= width - poly_gap / 2 + EPSILON
         and li3.right <= width - template.EDGE_LI + EPSILON
         and bar4.right <= width - template.EDGE_MET1 + EPSILON, EDGE_PROBLEM)

    plan.pads += [p3, p4]
    plan.li += [li2, li3]
    plan.mcons += cuts2 + cuts3
    plan.met1 += [landing2, low3, high3, vertical3, landing3, bar4]
    plan.stacks += [(three.drain, n3), (three.drain, p3y), (four.drain, n4), (four.drain, p4y)]


def _half(cell, stage, pad, mirrored):
    # draw_pairs has already held every stage to one finger
    return _Half(stage, *_devices(cell, stage, pad), mirrored)


def _npc(boxes):
    """The pads' npc, merged where two come closer than the npc spacing."""
    merged = []
    for box in sorted(boxes, key=lambda b: b.left):
        if merged and box.left - merged[-1].right < rule("npc_space") - EPSILON:
            merged[-1] = merged[-1].union(box)
        else:
            merged.append(box)
    return merged


def _placed(cell, halves, pad, width):
    """The plan of the lowest places: the first pair from the left edge, the second after it."""
    one, two, three, four = halves
    left = snap_up(template.EDGE_DIFF)
    while True:
        plan = _Plan(pad)
        _first_pair(plan, one, two, left)
        if not plan.problems:
            break
        left = snap(left + template.GRID)
        if left + one.n.length > width:
            raise LayoutError(f"{cell.name}: {one.stage.name} and {two.stage.name} find no place within "
                              f"{cell.sites} sites: {plan.problems[0]}")

    # further right, until everything fits or the second pair reaches the edge
    middle = snap_up(two.right + rule("diff_space"))
    last = None
    while True:
        plan = _Plan(pad)
        _first_pair(plan, one, two, left)
        _second_pair(plan, two, three, four, middle, width)
        if not plan.problems:
            return plan
        if EDGE_PROBLEM in plan.problems:
            problems = last or [f"{four.stage.name} reaches past {EDGE_PROBLEM}"]
            raise LayoutError(f"{cell.name}: {three.stage.name} and {four.stage.name} find no place within "
                              f"{cell.sites} sites ({width} um): {problems[0]}")
        last = plan.problems
        middle = snap(middle + template.GRID)


def draw_pairs(cell, stages, input_port, output_port, out):
    """Draw four stages left to right as two pairs, each pair on one diffusion with a shared source."""
    if len(stages) != 4:
        raise LayoutError(f"{cell.name}: the pair drawing takes four stages, not {len(stages)}")
    for stage in stages:
        _check(cell, stage)
        if stage.nfet.fingers != 1:
            raise LayoutError(f"{cell.name}: {stage.name} shares a diffusion, so it is drawn with 1 finger, "
                              f"not {stage.nfet.fingers}")
    for first, second in (stages[0:2], stages[2:4]):
        if abs(first.nfet.w - second.nfet.w) > EPSILON or abs(first.pfet.w - second.pfet.w) > EPSILON:
            raise LayoutError(f"{cell.name}: {first.name} and {second.name} share a diffusion, so they need "
                              f"equal widths")

    frame = Frame(cell.name, cell.sites)
    pad = Pad()
    halves = [_half(cell, stage, pad, mirrored=index % 2 == 0) for index, stage in enumerate(stages)]
    plan = _placed(cell, halves, pad, frame.width)

    # frame
    frame.boundary()
    frame.rails()
    frame.wells()
    frame.body_labels()

    # devices, each pair's shared source column drawn by both of its PCells
    for half in halves:
        nfet, pfet = half.stage.nfet, half.stage.pfet
        frame.place("Fet", {"device": "nfet_01v8", "w": nfet.w, "l": nfet.l, "fingers": 1,
                            "contacts": half.n.contacts}, half.at, half.n_bottom, half.mirrored)
        frame.place("Fet", {"device": "pfet_01v8", "w": pfet.w, "l": pfet.l, "fingers": 1,
                            "contacts": half.p.contacts}, half.at, template.PDIFF_BOTTOM, half.mirrored)
        gate = half.gate
        frame.box(layers.POLY, Box(gate.left, template.NDIFF_TOP, gate.right, template.PDIFF_BOTTOM))

    # pads
    cut = pad.cut
    for placed in plan.pads:
        frame.box(layers.POLY, placed.poly)
        for x in placed.cuts:
            frame.box(layers.LICON, Box(x, pad.contact_bottom, snap(x + cut), snap(pad.contact_bottom + cut)))
    for box in _npc([placed.npc for placed in plan.pads]):
        frame.box(layers.NPC, box)

    # joints, landings and links
    for x, y in plan.stacks:
        frame.place("ViaStack", {"bottom": "li", "top": "met1", "rows": 2, "columns": 1}, x, y)
    for box in plan.met1:
        frame.box(layers.MET1, box)
    for box in plan.mcons:
        frame.box(layers.MCON, box)

    # sources to the rails, one column for each pair
    for half in halves[1::2]:
        strip = half.n_strip(0)
        frame.box(layers.LI, Box(strip.left, 0.0, strip.right, strip.top))
        strip = half.p_strip(0)
        frame.box(layers.LI, Box(strip.left, strip.bottom, strip.right, HEIGHT))

    # the input pad stretched to a track where a router's via clears the met1
    first = plan.li[0]
    metal = plan.met1 + [plan.stack(x, y) for x, y in plan.stacks]
    track = access_track(first, metal, frame.width)
    if track is None:
        raise LayoutError(f"{cell.name}: no track reaches the {input_port} pad clear of the met1")
    half_li = rule("li_width") / 2
    first = first.union(Box(snap(track - half_li), first.bottom, snap(track + half_li), first.top))
    frame.label(layers.LI_LABEL, input_port, track, pad.track_y)
    for box in [first] + plan.li[1:]:
        frame.box(layers.LI, box)

    last = halves[-1]
    frame.label(layers.LI_LABEL, output_port, last.drain, snap(last.p_strip(1).center_y))
    return frame.write(out)
