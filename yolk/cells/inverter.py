"""Inverter family: one nfet and one pfet with shared poly fingers.

Fingers run through the gate band, where a strap takes them to two poly
contacts left of the drain column. The output Y is the drain column on a
vertical track and A is an li pad with a short spine on the first track.
"""

import math

from yolk import layers, template
from yolk.cells.frame import Frame
from yolk.pcells import FetGeometry
from yolk.pcells.shapes import Box, PCellError
from yolk.rules import rule
from yolk.template import HEIGHT, snap

A_TRACKS = (1.19, 1.53)


class LayoutError(ValueError):
    pass


def _contacts(device, w, l, fingers, bottom, low=None, high=None):
    """The most licons per terminal whose li strips stay within low..high."""
    for count in range(FetGeometry(device, w, l, fingers).fit, 0, -1):
        geometry = FetGeometry(device, w, l, fingers, contacts=count)
        strips = [strip.moved(0, bottom) for strip in geometry.li]
        if low is not None and min(s.bottom for s in strips) < low - 1e-9:
            continue
        if high is not None and max(s.top for s in strips) > high + 1e-9:
            continue
        if w >= 0.65 and count < 2:
            break
        return geometry
    raise LayoutError(f"{device} w = {w}: no licon count keeps its li within the template")


def draw(cell, out):
    nfet, pfet = cell.devices["nfet"], cell.devices["pfet"]
    if nfet.fingers != pfet.fingers or nfet.l != pfet.l:
        raise LayoutError(f"{cell.name}: the inverter shares its poly, so nfet and pfet need equal fingers and l")
    if nfet.fingers not in (1, 2):
        raise LayoutError(f"{cell.name}: the inverter draws 1 or 2 fingers, not {nfet.fingers}")
    if nfet.w > template.NFINGER_MAX + 1e-9 or pfet.w > template.PFINGER_MAX + 1e-9:
        raise LayoutError(f"{cell.name}: fingers of at most {template.NFINGER_MAX} (nfet) and "
                          f"{template.PFINGER_MAX} um (pfet) fit the template, not {nfet.w} and {pfet.w}")

    frame = Frame(cell.name, cell.sites)
    half_li = rule("li_width") / 2
    li_gap = rule("li_space")
    rail_li = rule("li_width") / 2
    cut = rule("licon_size")

    # poly contact band
    pc_bottom = snap((template.NDIFF_TOP + rule("polycon_diff_space")
                      + template.PDIFF_BOTTOM - rule("polycon_pdiff_space") - cut) / 2)
    pad_li = Box(0, snap(pc_bottom + cut / 2 - half_li), 0, snap(pc_bottom + cut / 2 + half_li))

    # devices, NMOS at the top of its band and PMOS at the bottom of its own
    n_bottom = snap(template.NDIFF_TOP - nfet.w)
    p_bottom = template.PDIFF_BOTTOM
    n = _contacts("nfet_01v8", nfet.w, nfet.l, nfet.fingers, n_bottom,
                  low=rail_li + li_gap, high=pad_li.bottom - li_gap)
    p = _contacts("pfet_01v8", pfet.w, pfet.l, pfet.fingers, p_bottom,
                  low=pad_li.top + li_gap, high=HEIGHT - rail_li - li_gap)

    # x plan, from the drain column leftwards to the poly contacts
    end = rule("li_licon_enclosure_end")
    drain_offset = n.contact_x(1) + cut / 2
    right_cut = lambda centre: snap(centre - half_li - li_gap - end - cut)
    left_cut = lambda centre: snap(right_cut(centre) - rule("licon_space") - cut)
    centre = max(template.EDGE_DIFF + drain_offset,
                 rule("npc_space") / 2 + rule("npc_polycon_enclosure") + (half_li + li_gap + end + cut)
                 + rule("licon_space") + cut,
                 rule("poly_space") / 2 + rule("poly_licon_enclosure_end") + (half_li + li_gap + end + cut)
                 + rule("licon_space") + cut)
    centre = snap(centre)
    while not _covers_track(centre - half_li, centre + half_li):
        centre = snap(centre + template.GRID)
    origin = snap(centre - drain_offset)

    cuts = [left_cut(centre), right_cut(centre)]
    a_track = next(template.track_x(i) for i in range(cell.sites)
                   if template.track_x(i) - half_li >= template.EDGE_LI - 1e-9)
    spine = Box(snap(a_track - half_li), snap(A_TRACKS[0] - half_li), snap(a_track + half_li),
                snap(A_TRACKS[1] + half_li))
    if spine.right + li_gap > origin + n.li[0].left + 1e-9:
        raise LayoutError(f"{cell.name}: the A spine on track {a_track} crowds the first source column")

    right = max(origin + n.length + template.EDGE_DIFF, origin + n.gates[-1].right + rule("poly_space") / 2)
    if right > frame.width + 1e-9:
        raise LayoutError(f"{cell.name}: the drawing needs {right:.3f} um, {cell.sites} sites give {frame.width}")

    # frame
    frame.boundary()
    frame.rails()
    frame.wells()
    frame.body_labels()

    # devices
    frame.place("Fet", {"device": "nfet_01v8", "w": nfet.w, "l": nfet.l, "fingers": nfet.fingers,
                        "contacts": n.contacts}, origin, n_bottom)
    frame.place("Fet", {"device": "pfet_01v8", "w": pfet.w, "l": pfet.l, "fingers": pfet.fingers,
                        "contacts": p.contacts}, origin, p_bottom)

    # fingers through the band, strap and poly contacts
    for gate in n.gates:
        frame.box(layers.POLY, Box(origin + gate.left, template.NDIFF_TOP, origin + gate.right, p_bottom))
    pad = Box(snap(cuts[0] - rule("poly_licon_enclosure_end")), snap(pc_bottom - rule("poly_licon_enclosure")),
              snap(cuts[1] + cut + rule("poly_licon_enclosure_end")),
              snap(pc_bottom + cut + rule("poly_licon_enclosure")))
    frame.box(layers.POLY, pad)
    frame.box(layers.POLY, Box(pad.left, pc_bottom, snap(origin + n.gates[-1].right), snap(pc_bottom + cut)))
    for x in cuts:
        frame.box(layers.LICON, Box(x, pc_bottom, snap(x + cut), snap(pc_bottom + cut)))
    enclosure = rule("npc_polycon_enclosure")
    frame.box(layers.NPC, Box(snap(cuts[0] - enclosure), snap(pc_bottom - enclosure),
                              snap(cuts[1] + cut + enclosure), snap(pc_bottom + cut + enclosure)))

    # input A
    frame.box(layers.LI, Box(snap(cuts[0] - end), pad_li.bottom, snap(cuts[1] + cut + end), pad_li.top))
    frame.box(layers.LI, spine)
    frame.label(layers.LI_LABEL, "A", a_track, snap((A_TRACKS[0] + A_TRACKS[1]) / 2))

    # output Y, the drain columns joined through the band
    n_drain = n.li[1].moved(origin, n_bottom)
    p_drain = p.li[1].moved(origin, p_bottom)
    column = Box(n_drain.left, n_drain.bottom, n_drain.right, p_drain.top)
    frame.box(layers.LI, column)
    frame.label(layers.LI_LABEL, "Y", centre, snap((column.bottom + column.top) / 2))

    # sources to the rails
    for k in range(0, nfet.fingers + 1, 2):
        strip = n.li[k].moved(origin, n_bottom)
        frame.box(layers.LI, Box(strip.left, 0.0, strip.right, strip.top))
        strip = p.li[k].moved(origin, p_bottom)
        frame.box(layers.LI, Box(strip.left, strip.bottom, strip.right, HEIGHT))

    return frame.write(out)


def _covers_track(left, right):
    index = math.ceil((left - template.TRACK_X0) / template.TRACK_X_PITCH - 1e-9)
    return template.track_x(max(index, 0)) <= right + 1e-9
