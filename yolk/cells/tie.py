"""Tie family: HI from a pfet whose gate is LO, LO from an nfet whose gate is HI.

Each gate has its own poly and a one-licon pad in the gate band, the nfet's
on the left and the pfet's on the right. Three sites cannot shift the two
diffusions far enough apart for each finger to run straight into its own
pad, so both fingers stand at one x over the nfet's pad. The PMOS sits
higher in its band, and its poly turns right one poly spacing above the
nfet's pad and drops to its own. HI runs in li1 down the left track to the
nfet's contact and LO from the nfet drain up the right track to the pfet's,
so the two cross connections never meet and neither needs met1.
"""

from yolk import layers, template
from yolk.cells.frame import Frame
from yolk.cells import stages
from yolk.cells.stages import LayoutError
from yolk.pcells import FetGeometry
from yolk.pcells.shapes import Box
from yolk.rules import rule
from yolk.template import HEIGHT, snap

EDGE_NPC = rule("npc_space") / 2


def _nmos_bottom(w, l, high):
    """The highest NMOS diffusion bottom whose licons keep their li under high."""
    geometry = FetGeometry("nfet_01v8", w, l, 1)
    top = max(strip.top for strip in geometry.li)
    bottom = min(snap(template.NDIFF_TOP - w), stages.snap_down(high - top))
    if bottom < template.NDIFF_BOTTOM - 1e-9:
        raise LayoutError(f"nfet w = {w}: its li1 reaches above y = {high} wherever it sits in the NMOS band")
    return bottom


def plan(width):
    """x of the two poly licons, the pfet's pad, the right edge of the nfet's poly and the pin tracks."""
    cut = rule("licon_size")
    enclosure = rule("poly_licon_enclosure")
    npc = rule("npc_polycon_enclosure")
    half_li = rule("li_width") / 2

    # pfet's contact as far right as its NPC allows, the nfet's poly one spacing to its left
    lo_cut = snap(width - EDGE_NPC - npc - cut)
    p_pad = (snap(lo_cut - enclosure), snap(lo_cut + cut + enclosure))
    n_limit = snap(p_pad[0] - rule("poly_space"))
    hi_cut = snap(n_limit - enclosure - cut)
    if hi_cut - npc < EDGE_NPC - 1e-9:
        need = snap(2 * (EDGE_NPC + npc + cut + enclosure) + rule("poly_space"))
        raise LayoutError(f"the two poly contacts need {need} um, the cell is {width} wide")

    hi_track = template.track_x(0)
    lo_track = template.track_x(round(width / template.SITE_WIDTH) - 1)
    if lo_track + half_li > width - template.EDGE_LI + 1e-9:
        raise LayoutError(f"the LO track at {lo_track} leaves less than {template.EDGE_LI} um of li1 to the edge")
    return hi_cut, lo_cut, p_pad, n_limit, hi_track, lo_track


def draw(cell, out):
    nfet, pfet = cell.devices["nfet"], cell.devices["pfet"]
    if nfet.fingers != 1 or pfet.fingers != 1:
        raise LayoutError(f"{cell.name}: the tie draws one finger per device, not {nfet.fingers} and {pfet.fingers}")

    frame = Frame(cell.name, cell.sites)
    cut = rule("licon_size")
    half_li = rule("li_width") / 2
    li_gap = rule("li_space")
    end = rule("li_licon_enclosure_end")
    poly_end = rule("poly_licon_enclosure_end")
    poly_width = rule("poly_width")
    pc_bottom, pad_rows, _ = stages.pad_rows()
    pc_top = snap(pc_bottom + cut)
    hi_cut, lo_cut, p_pad, n_limit, hi_track, lo_track = plan(frame.width)

    # NMOS as high as its li allows under HI's pad, PMOS above the pfet's poly jog
    n_bottom = _nmos_bottom(nfet.w, nfet.l, snap(pad_rows[0] - li_gap))
    n = stages.contacts("nfet_01v8", nfet.w, nfet.l, 1, n_bottom, low=half_li + li_gap, high=pad_rows[0] - li_gap)
    pad_top = snap(pc_top + poly_end)
    jog = (snap(pad_top + rule("poly_space")), snap(pad_top + rule("poly_space") + poly_width))
    p_bottom = snap(jog[1] + max(rule("poly_endcap"), rule("poly_diff_space")))
    if p_bottom + pfet.w > template.PDIFF_TOP + 1e-9:
        raise LayoutError(f"{cell.name}: the pfet starts at y = {p_bottom} over the poly jog, so its finger "
                          f"can be {round(template.PDIFF_TOP - p_bottom, 3)} um at most, not {pfet.w}")
    lo_top = max(snap(pc_top + end), snap(template.PIN_TRACKS_Y[3] + rule("mcon_size") / 2))
    p = stages.contacts("pfet_01v8", pfet.w, pfet.l, 1, p_bottom, low=lo_top + li_gap, high=HEIGHT - half_li - li_gap)

    # both devices at the left edge, so the nfet gate sits under HI's contact
    origin = template.EDGE_DIFF
    n_gate = n.gates[0].moved(origin, n_bottom)
    p_gate = p.gates[0].moved(origin, p_bottom)
    if n_gate.right > n_limit + 1e-9:
        raise LayoutError(f"{cell.name}: the nfet gate ends at x = {n_gate.right}, past {n_limit}, "
                          f"where the pfet's contact pad needs its poly spacing")
    for device, length in (("nfet", n.length), ("pfet", p.length)):
        if origin + length > frame.width - template.EDGE_DIFF + 1e-9:
            raise LayoutError(f"{cell.name}: the {device} needs {round(origin + length + template.EDGE_DIFF, 3)} um, "
                              f"{cell.sites} sites give {frame.width}")

    # frame
    frame.boundary()
    frame.rails()
    frame.wells()
    frame.body_labels()

    # devices
    frame.place("Fet", {"device": "nfet_01v8", "w": nfet.w, "l": nfet.l, "fingers": 1,
                        "contacts": n.contacts}, origin, n_bottom)
    frame.place("Fet", {"device": "pfet_01v8", "w": pfet.w, "l": pfet.l, "fingers": 1,
                        "contacts": p.contacts}, origin, p_bottom)

    # poly contacts, one cut each because two pads of two cuts need more than three sites
    pad_bottom = snap(pc_bottom - poly_end)
    n_pad = Box(snap(hi_cut - rule("poly_licon_enclosure")), pad_bottom, n_limit, pad_top)
    frame.box(layers.POLY, n_pad)
    frame.box(layers.POLY, Box(n_gate.left, n_gate.top, n_gate.right, pad_bottom))
    frame.box(layers.POLY, Box(p_pad[0], pad_bottom, p_pad[1], pad_top))
    frame.box(layers.POLY, Box(p_pad[0], pad_top, snap(p_pad[0] + poly_width), jog[1]))
    frame.box(layers.POLY, Box(p_gate.left, jog[0], snap(p_pad[0] + poly_width), jog[1]))
    frame.box(layers.POLY, Box(p_gate.left, jog[1], p_gate.right, p_bottom))
    for x in (hi_cut, lo_cut):
        frame.box(layers.LICON, Box(x, pc_bottom, snap(x + cut), pc_top))
    npc = rule("npc_polycon_enclosure")
    frame.box(layers.NPC, Box(snap(hi_cut - npc), snap(pc_bottom - npc), snap(lo_cut + cut + npc), snap(pc_top + npc)))

    # HI: the pfet drain down the left track to the nfet's contact
    p_drain = p.li[0].moved(origin, p_bottom)
    hi_column = Box(snap(hi_track - half_li), pad_rows[0], snap(hi_track + half_li), p_drain.top)
    hi_pad = Box(hi_column.left, pad_rows[0], snap(hi_cut + cut + end), pad_rows[1])
    frame.box(layers.LI, hi_column)
    frame.box(layers.LI, hi_pad)
    frame.label(layers.LI_LABEL, "HI", hi_track, template.PIN_TRACKS_Y[4])

    # LO: the nfet drain over to the right track and up to the pfet's contact
    n_drain = n.li[1].moved(origin, n_bottom)
    lo_left = snap(lo_cut + cut / 2 - half_li)
    if lo_left - hi_pad.right < li_gap - 1e-9:
        raise LayoutError(f"{cell.name}: HI's pad and LO's column are {round(lo_left - hi_pad.right, 3)} um apart")
    bridge = Box(n_drain.left, snap(n_drain.top - rule("li_width")), snap(lo_track + half_li), n_drain.top)
    lo_column = Box(lo_left, bridge.bottom, bridge.right, lo_top)
    frame.box(layers.LI, bridge)
    frame.box(layers.LI, lo_column)
    frame.label(layers.LI_LABEL, "LO", lo_track, template.PIN_TRACKS_Y[2])

    # sources to the rails
    strip = n.li[0].moved(origin, n_bottom)
    frame.box(layers.LI, Box(strip.left, 0.0, strip.right, strip.top))
    strip = p.li[1].moved(origin, p_bottom)
    frame.box(layers.LI, Box(strip.left, strip.bottom, strip.right, HEIGHT))

    return frame.write(out)
