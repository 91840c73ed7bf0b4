"""Inverter family: one nfet and one pfet on shared poly fingers.

The fingers cross the gate band, where one poly pad over the fingers holds
the two contacts of A, so no strap runs along the band. The pad blocks the
band for li, so Y joins the N and P drain columns in met1 above it, and
the A pad reaches the nearest track where a router's via clears that met1.
"""

import math

from yolk import layers, template
from yolk.cells.frame import Frame
from yolk.pcells import FetGeometry, ViaStackGeometry
from yolk.pcells.shapes import Box
from yolk.rules import rule
from yolk.template import HEIGHT, snap


class LayoutError(ValueError):
    pass


def _contacts(device, w, l, fingers, bottom, low, high):
    """The most licons per terminal whose li strips stay within low..high."""
    for count in range(FetGeometry(device, w, l, fingers).fit, 0, -1):
        geometry = FetGeometry(device, w, l, fingers, contacts=count)
        strips = [strip.moved(0, bottom) for strip in geometry.li]
        if min(s.bottom for s in strips) >= low - 1e-9 and max(s.top for s in strips) <= high + 1e-9:
            if w >= 0.65 and count < 2:
                break
            return geometry
    raise LayoutError(f"{device} w = {w}: no licon count keeps its li clear of the rails and the A pad")


def _pad_rows():
    """Bottom of the poly contacts, the li pad rows and the horizontal track that the pad covers.

    The contacts sit as low as licon.14 allows, which leaves the most room to psdm.
    The pad covers the cuts and stretches to the nearest track.
    """
    cut = rule("licon_size")
    bottom = template.POLYCON_LOW
    if bottom > template.POLYCON_HIGH + 1e-9:
        raise LayoutError(f"no poly contact fits the gate band: licon.14 puts it at {bottom} or higher, "
                          f"licon.9 at {template.POLYCON_HIGH} or lower")
    top = snap(bottom + cut)
    track = min(template.PIN_TRACKS_Y, key=lambda y: abs(y - (bottom + top) / 2))
    low = min(bottom, snap(track - template.GRID))
    high = max(top, snap(track + template.GRID), snap(low + rule("li_width")))
    return bottom, (low, high), track


def _on_track(left, right):
    index = math.ceil((left - template.TRACK_X0) / template.TRACK_X_PITCH - 1e-9)
    return template.track_x(max(index, 0)) <= right + 1e-9


def _access_track(pad, drain, width):
    """The vertical track nearest the pad where a via's met1 keeps its spacing from Y's met1 joint."""
    joint = ViaStackGeometry("li", "met1", 2, 1).metals["met1"].width / 2
    landing = rule("mcon_size") / 2 + rule("met1_mcon_enclosure")
    clear = joint + rule("met1_space") + landing
    half_li = rule("li_width") / 2
    best = None
    for index in range(round(width / template.TRACK_X_PITCH)):
        x = template.track_x(index)
        if abs(x - drain) < clear - 1e-9:
            continue
        if x - half_li < template.EDGE_LI - 1e-9 or x + half_li > width - template.EDGE_LI + 1e-9:
            continue
        if x - landing < template.EDGE_MET1 - 1e-9 or x + landing > width - template.EDGE_MET1 + 1e-9:
            continue
        stretch = max(0.0, pad.left - (x - half_li), (x + half_li) - pad.right)
        if best is None or stretch < best[0] - 1e-9:
            best = (stretch, x)
    return None if best is None else best[1]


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
    cut = rule("licon_size")
    half_li = rule("li_width") / 2
    li_gap = rule("li_space")
    end = rule("li_licon_enclosure_end")
    pc_bottom, pad_rows, a_track_y = _pad_rows()

    # devices, NMOS at the top of its band and PMOS at the bottom of its own
    n_bottom = snap(template.NDIFF_TOP - nfet.w)
    p_bottom = template.PDIFF_BOTTOM
    n = _contacts("nfet_01v8", nfet.w, nfet.l, nfet.fingers, n_bottom,
                  low=half_li + li_gap, high=pad_rows[0] - li_gap)
    p = _contacts("pfet_01v8", pfet.w, pfet.l, pfet.fingers, p_bottom,
                  low=pad_rows[1] + li_gap, high=HEIGHT - half_li - li_gap)

    # x plan: diffusion and npc off the left edge, the pad centred on the fingers,
    # the drain column over a vertical track
    gates_centre = (n.gates[0].left + n.gates[-1].right) / 2
    drain_centre = n.contact_x(1) + cut / 2
    pitch = rule("licon_space") + cut
    pad_half = pitch / 2 + cut / 2 + end
    npc_half = pitch / 2 + cut / 2 + rule("npc_polycon_enclosure")
    origin = snap(max(template.EDGE_DIFF, rule("npc_space") / 2 + npc_half - gates_centre))
    while not _on_track(origin + drain_centre - half_li, origin + drain_centre + half_li):
        origin = snap(origin + template.GRID)
    centre = snap(origin + gates_centre)
    drain = snap(origin + drain_centre)
    right = max(origin + n.length + template.EDGE_DIFF, centre + pad_half + li_gap / 2)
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

    # fingers through the band, joined by the contact pad
    for gate in n.gates:
        frame.box(layers.POLY, Box(origin + gate.left, template.NDIFF_TOP, origin + gate.right, p_bottom))
    cuts = [snap(centre - pitch / 2 - cut / 2), snap(centre + pitch / 2 - cut / 2)]
    frame.box(layers.POLY, Box(snap(cuts[0] - rule("poly_licon_enclosure_end")),
                               snap(pc_bottom - rule("poly_licon_enclosure")),
                               snap(cuts[1] + cut + rule("poly_licon_enclosure_end")),
                               snap(pc_bottom + cut + rule("poly_licon_enclosure"))))
    for x in cuts:
        frame.box(layers.LICON, Box(x, pc_bottom, snap(x + cut), snap(pc_bottom + cut)))
    enclosure = rule("npc_polycon_enclosure")
    frame.box(layers.NPC, Box(snap(cuts[0] - enclosure), snap(pc_bottom - enclosure),
                              snap(cuts[1] + cut + enclosure), snap(pc_bottom + cut + enclosure)))

    # input A: the li pad, stretched to the nearest track where a router's via clears Y's met1
    base = Box(snap(cuts[0] - end), pad_rows[0], snap(cuts[1] + cut + end), pad_rows[1])
    a_track = _access_track(base, drain, frame.width)
    if a_track is None:
        raise LayoutError(f"{cell.name}: no track reaches the A pad clear of Y's met1")
    pad = base.union(Box(snap(a_track - half_li), base.bottom, snap(a_track + half_li), base.top))
    frame.box(layers.LI, pad)
    frame.label(layers.LI_LABEL, "A", a_track, a_track_y)

    # output Y: drain columns joined in met1 over the pad
    n_drain = n.li[1].moved(origin, n_bottom)
    p_drain = p.li[1].moved(origin, p_bottom)
    stack = rule("mcon_size") + rule("mcon_space") / 2
    ends = []
    for y in (snap(n_drain.top - stack), snap(p_drain.bottom + stack)):
        joint = frame.place("ViaStack", {"bottom": "li", "top": "met1", "rows": 2, "columns": 1}, drain, y)
        ends.append(joint.metals["met1"].moved(drain, y))
    bar = ends[0].union(ends[1])
    if bar.bottom < template.RAIL_HALF + rule("met1_space") - 1e-9:
        raise LayoutError(f"{cell.name}: Y's met1 comes within {rule('met1_space')} um of VGND")
    frame.box(layers.MET1, bar)
    frame.label(layers.LI_LABEL, "Y", drain, snap(p_drain.center_y))

    # sources to the rails
    for k in range(0, nfet.fingers + 1, 2):
        strip = n.li[k].moved(origin, n_bottom)
        frame.box(layers.LI, Box(strip.left, 0.0, strip.right, strip.top))
        strip = p.li[k].moved(origin, p_bottom)
        frame.box(layers.LI, Box(strip.left, strip.bottom, strip.right, HEIGHT))

    return frame.write(out)
