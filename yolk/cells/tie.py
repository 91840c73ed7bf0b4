"""Tie family: HI from a pfet whose gate is LO, LO from an nfet whose gate is HI, and a
diode-connected pfet that pulls HI up out of the second state.

The two pfets share one diffusion, HI on both ends and VPWR in the middle,
with the pull-up's gate (HI) on the left and XP's gate (LO) on the right. The
nfet stands under the left column, so HI runs straight down through the band
to the nfet, with its two-licon pad beside it in the band's licon row. A
second pad of two cuts does not fit that row, so LO's poly jogs right over
the nfet and drops to a pad of two licons stacked in the NMOS band beside the
nfet. HI's two drain columns meet in li along the band.
"""

from yolk import layers, template
from yolk.cells import stages
from yolk.cells.frame import Frame
from yolk.cells.stages import LayoutError, snap_up, spacing
from yolk.pcells.shapes import Box
from yolk.rules import rule
from yolk.template import HEIGHT, snap

EPSILON = 1e-9


def _check(cell):
    nfet, pfet, pull = cell.devices["nfet"], cell.devices["pfet"], cell.devices["pull.pfet"]
    if nfet.fingers != 1 or pfet.fingers != 1 or pull.fingers != 1:
        raise LayoutError(f"{cell.name}: the tie draws one finger per device, not "
                          f"{nfet.fingers}, {pfet.fingers} and {pull.fingers}")
    if nfet.w > template.NFINGER_MAX + EPSILON or pfet.w > template.PFINGER_MAX + EPSILON:
        raise LayoutError(f"{cell.name}: the tie needs fingers of at most {template.NFINGER_MAX} (nfet) and "
                          f"{template.PFINGER_MAX} um (pfet) to fit the template, not {nfet.w} and {pfet.w}")
    if abs(pfet.w - pull.w) > EPSILON:
        raise LayoutError(f"{cell.name}: pfet and pull.pfet share a diffusion, so they need equal widths, "
                          f"not {pfet.w} and {pull.w}")
    if abs(pfet.l - pull.l) > EPSILON or abs(nfet.l - pull.l) > EPSILON:
        raise LayoutError(f"{cell.name}: the tie's gates run in straight columns, so every device needs one "
                          f"length, not {nfet.l}, {pfet.l} and {pull.l}")
    return nfet, pfet


def _overlap(one, other):
    return (min(one.right, other.right) - max(one.left, other.left),
            min(one.top, other.top) - max(one.bottom, other.bottom))


def _joined(box, shapes):
    """The box stretched to every shape of its own net that it nearly meets, or None where
    it meets one only at a corner."""
    for shape in shapes:
        gap = spacing(box, shape)
        if gap < EPSILON or gap > rule("li_space") - EPSILON:
            continue
        across, along = _overlap(box, shape)
        if along > EPSILON:
            box = box.union(Box(min(box.left, shape.right), box.bottom, max(box.right, shape.left), box.top))
        elif across > EPSILON:
            box = box.union(Box(box.left, min(box.bottom, shape.top), box.right, max(box.top, shape.bottom)))
        else:
            return None
    return box


def _landing(shapes, others, width):
    """A track crossing whose li1 square overlaps the pin's shapes and keeps the li spacing from
    every other net, the one nearest the pin's first shape."""
    half = rule("li_width") / 2
    anchor = shapes[0]
    found = []
    for x in (template.track_x(index) for index in range(round(width / template.SITE_WIDTH))):
        for y in template.PIN_TRACKS_Y:
            box = Box(snap(x - half), snap(y - half), snap(x + half), snap(y + half))
            if not any(min(_overlap(box, shape)) > EPSILON for shape in shapes):
                continue
            box = _joined(box, shapes)
            if box is None:
                continue
            if box.left < template.EDGE_LI - EPSILON or box.right > width - template.EDGE_LI + EPSILON:
                continue
            if any(spacing(box, other) < rule("li_space") - EPSILON for other in others):
                continue
            found.append((abs(x - anchor.center_x) + abs(y - anchor.center_y), x, y, box))
    if not found:
        return None
    return min(found, key=lambda item: item[:3])[1:]


def draw(cell, out):
    nfet, pfet = _check(cell)
    frame = Frame(cell.name, cell.sites)
    width = frame.width
    pad = stages.Pad()
    cut = pad.cut
    half_li, li_gap = rule("li_width") / 2, rule("li_space")
    li_end = rule("li_licon_enclosure_end")

    # devices
    n_high = snap(pad.rows[0] - li_gap)
    n_bottom = stages.nmos_bottom(nfet.w, nfet.l, 1, n_high)
    try:
        n = stages.contacts("nfet_01v8", nfet.w, nfet.l, 1, n_bottom, low=half_li + li_gap, high=n_high)
        p = stages.contacts("pfet_01v8", pfet.w, pfet.l, 2, template.PDIFF_BOTTOM,
                            low=pad.rows[1] + li_gap, high=HEIGHT - half_li - li_gap)
    except LayoutError as error:
        raise LayoutError(f"{cell.name}: {error}") from None
    n_top = snap(n_bottom + nfet.w)

    # HI's pad against the left edge
    hi_pad = stages.pad_at(pad, snap_up(max(rule("npc_space") / 2 + pad.npc_half,
                                             rule("poly_space") / 2 + pad.poly_half,
                                             template.EDGE_LI + pad.li_half)))

    # the pfets as far left as the edge and HI's pad allow, the nfet under the left column
    p_origin = snap_up(max(template.EDGE_DIFF,
                           hi_pad.poly.right + rule("poly_space") - p.gates[1].left,
                           template.EDGE_DIFF + p.gates[0].left - n.gates[0].left))
    n_origin = snap(p_origin + p.gates[0].left - n.gates[0].left)
    hi_gate = p.gates[0].moved(p_origin, 0.0)
    lo_gate = p.gates[1].moved(p_origin, 0.0)
    n_right = snap(n_origin + n.length)
    if not (hi_gate.left < hi_pad.poly.right - EPSILON and hi_gate.right > hi_pad.poly.left + EPSILON):
        raise LayoutError(f"{cell.name}: HI's pad misses its gate")

    # LO's pad: two licons stacked beside the nfet, clear of VGND below and HI's row above
    column = snap_up(n_right + rule("polycon_diff_space"))
    pitch = pad.pitch
    low = snap_up(half_li + li_gap + li_end)
    high = snap(n_high - li_end - pitch - cut)
    if low > high + EPSILON:
        raise LayoutError(f"{cell.name}: LO's stacked licons find no room between VGND and HI's row")
    bottom = stages.snap_down((low + high) / 2)
    lo_cuts = [bottom, snap(bottom + pitch)]
    jog = (snap_up(n_top + rule("poly_diff_space")), snap_up(n_top + rule("poly_diff_space") + rule("poly_width")))
    lo_poly = Box(snap(column - rule("poly_licon_enclosure")), snap(lo_cuts[0] - rule("poly_licon_enclosure_end")),
                  snap(column + cut + rule("poly_licon_enclosure")), jog[1])
    enclosure = rule("npc_polycon_enclosure")
    lo_npc = Box(snap(column - enclosure), snap(lo_cuts[0] - enclosure), snap(column + cut + enclosure),
                 snap(lo_cuts[1] + cut + enclosure))
    lo_li = Box(snap(column + cut / 2 - half_li), snap(lo_cuts[0] - li_end), snap(column + cut / 2 + half_li),
                snap(lo_cuts[1] + cut + li_end))
    if spacing(lo_npc, hi_pad.npc) < rule("npc_space") - EPSILON:
        raise LayoutError(f"{cell.name}: the two pads' npc come within {rule('npc_space')} um")

    # the right edge, with half of each spacing to the neighbour
    strips = [strip.moved(p_origin, template.PDIFF_BOTTOM) for strip in p.li]
    right = max(lo_npc.right + rule("npc_space") / 2, lo_poly.right + rule("poly_space") / 2,
                lo_li.right + template.EDGE_LI, p_origin + p.length + template.EDGE_DIFF,
                strips[2].right + template.EDGE_LI)
    if right > width + EPSILON:
        raise LayoutError(f"{cell.name}: the drawing needs {right:.3f} um, {cell.sites} sites give {width}")

    # frame
    frame.boundary()
    frame.rails()
    frame.wells()
    frame.body_labels()

    # devices
    frame.place("Fet", {"device": "nfet_01v8", "w": nfet.w, "l": nfet.l, "fingers": 1,
                        "contacts": n.contacts}, n_origin, n_bottom)
    frame.place("Fet", {"device": "pfet_01v8", "w": pfet.w, "l": pfet.l, "fingers": 2,
                        "contacts": p.contacts}, p_origin, template.PDIFF_BOTTOM)

    # HI: straight column through the band, pad on its left
    frame.box(layers.POLY, Box(hi_gate.left, n_top, hi_gate.right, template.PDIFF_BOTTOM))
    frame.box(layers.POLY, hi_pad.poly)
    for x in hi_pad.cuts:
        frame.box(layers.LICON, Box(x, pad.contact_bottom, snap(x + cut), snap(pad.contact_bottom + cut)))
    frame.box(layers.NPC, hi_pad.npc)

    # LO: down to the jog over the nfet, right to the stacked pad
    frame.box(layers.POLY, Box(lo_gate.left, jog[0], lo_gate.right, template.PDIFF_BOTTOM))
    frame.box(layers.POLY, Box(lo_gate.left, jog[0], lo_poly.right, jog[1]))
    frame.box(layers.POLY, lo_poly)
    for y in lo_cuts:
        frame.box(layers.LICON, Box(column, y, snap(column + cut), snap(y + cut)))
    frame.box(layers.NPC, lo_npc)

    # rails
    vgnd = n.li[0].moved(n_origin, n_bottom)
    frame.box(layers.LI, Box(vgnd.left, 0.0, vgnd.right, vgnd.top))
    vpwr = strips[1]
    frame.box(layers.LI, Box(vpwr.left, vpwr.bottom, vpwr.right, HEIGHT))

    # HI: both drain columns down to a row along the band, which holds the pad's cuts
    hi = [Box(strips[0].left, pad.rows[0], strips[0].right, strips[0].top),
          Box(strips[2].left, pad.rows[0], strips[2].right, strips[2].top),
          Box(hi_pad.li.left, pad.rows[0], strips[2].right, pad.rows[1])]

    # LO: the nfet drain joined to the stacked pad along a track
    drain = n.li[1].moved(n_origin, n_bottom)
    rows = [y for y in template.PIN_TRACKS_Y
            if y - half_li >= max(drain.bottom, lo_li.bottom) - EPSILON
            and y + half_li <= min(drain.top, lo_li.top) + EPSILON]
    if not rows:
        raise LayoutError(f"{cell.name}: no track joins the nfet drain to LO's pad")
    y = min(rows, key=lambda row: abs(row - (lo_li.bottom + lo_li.top) / 2))
    lo = [drain, lo_li, Box(drain.left, snap(y - half_li), lo_li.right, snap(y + half_li))]

    # pins, each with an mcon-sized landing on a track crossing (design review U5)
    others = {"HI": lo + [vgnd, vpwr], "LO": hi + [vgnd, vpwr]}
    for name, shapes in (("HI", hi), ("LO", lo)):
        landing = _landing(shapes, others[name], width)
        if landing is None:
            raise LayoutError(f"{cell.name}: no track crossing lands a via on {name}")
        x, y, box = landing
        shapes.append(box)
        frame.label(layers.LI_LABEL, name, x, y)
    for box in hi + lo:
        frame.box(layers.LI, box)
    return frame.write(out)
