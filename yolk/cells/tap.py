"""Tap family: a P-tap on VGND and an N-tap on VPWR.

The tap's implants keep the logic cells' type along the rails and change it
only inside the cell. Every corner of the cell then meets its neighbours, and
a diagonal tap in the flipped row, with the same implant, never at a point.
"""

from yolk import layers, template
from yolk.cells.frame import Frame
from yolk.pcells.shapes import Box
from yolk.rules import rule
from yolk.template import HEIGHT, IMPLANT_EDGE, WELL_EDGE, snap

CONTACTS = 2


class TapLayoutError(ValueError):
    pass


def plan():
    """Implant bands and tap boxes, from the bottom up."""
    strip = rule("nsdm_width")
    around = rule("implant_tap_enclosure")
    height = snap(CONTACTS * rule("licon_size") + (CONTACTS - 1) * rule("licon_space")
                  + 2 * rule("tap_licon_enclosure_end"))
    # The P-tap's psdm runs one nsdm spacing past the logic cells' implant edge, so
    # the N-tap's nsdm keeps that spacing from a neighbour's nsdm in either order.
    p_band = (strip, snap(IMPLANT_EDGE + rule("nsdm_space")))
    n_band = (p_band[1], snap(HEIGHT - rule("psdm_width")))

    ptap = (snap(p_band[0] + around), snap(p_band[0] + around + height))
    if ptap[1] > WELL_EDGE - rule("ptap_nwell_space") + 1e-9:
        raise TapLayoutError(f"the P-tap reaches {ptap[1]}, closer to the N-well at {WELL_EDGE} "
                             f"than {rule('ptap_nwell_space')} um")
    ntap = (snap(n_band[1] - around - height), snap(n_band[1] - around))
    if ntap[0] < max(n_band[0] + around, WELL_EDGE + rule("nwell_ntap_enclosure")) - 1e-9:
        raise TapLayoutError(f"the N-tap at {ntap[0]} leaves its implant or the N-well")
    return p_band, n_band, ptap, ntap, height


def draw(cell, out):
    frame = Frame(cell.name, cell.sites)
    p_band, n_band, ptap, ntap, height = plan()
    frame.boundary()
    frame.rails()

    # N-well as in every cell; implants in four bands
    frame.box(layers.NWELL, Box(-template.WELL_OVERHANG, WELL_EDGE, frame.width + template.WELL_OVERHANG,
                                template.WELL_TOP))
    frame.box(layers.NSDM, Box(0.0, 0.0, frame.width, p_band[0]))
    frame.box(layers.PSDM, Box(0.0, p_band[0], frame.width, p_band[1]))
    frame.box(layers.NSDM, Box(0.0, n_band[0], frame.width, n_band[1]))
    frame.box(layers.PSDM, Box(0.0, n_band[1], frame.width, HEIGHT))

    # taps, each strapped to its rail in li
    width = snap(frame.width - 2 * template.EDGE_DIFF)
    x = template.EDGE_DIFF
    for kind, (bottom, _), rail in (("ptap", ptap, 0.0), ("ntap", ntap, HEIGHT)):
        geometry = frame.place("Tap", {"type": kind, "width": width, "height": height, "contacts": CONTACTS},
                               x, bottom)
        strip = geometry.li.moved(x, bottom)
        frame.box(layers.LI, Box(strip.left, min(strip.bottom, rail), strip.right, max(strip.top, rail)))
    return frame.write(out)
