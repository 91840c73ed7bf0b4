"""The yolk12t template, in um with the origin at the cell's lower-left corner."""

from yolk.rules import rule

SITE = "yolk12t"
SITE_WIDTH = 0.46
HEIGHT = 4.08
GRID = 0.005

# routing tracks
TRACK_Y0, TRACK_Y_PITCH = 0.17, 0.34
TRACK_X0, TRACK_X_PITCH = 0.23, 0.46
PIN_TRACKS_Y = tuple(round(TRACK_Y0 + TRACK_Y_PITCH * i, 3) for i in range(1, 11))

# met1 rails, full width, shared with the flipped rows
RAIL_HALF = 0.24

# diffusion bands, with the gate contact band between them; the poly endcap
# must stay 0.115 from the top and bottom edges
EDGE_POLY = 0.115
NDIFF_BOTTOM = round(EDGE_POLY + rule("poly_endcap"), 3)
NDIFF_TOP = 1.115
BAND = 0.66
PDIFF_BOTTOM = round(NDIFF_TOP + BAND, 3)
PDIFF_TOP = round(HEIGHT - EDGE_POLY - rule("poly_endcap"), 3)
NFINGER_MAX = round(NDIFF_TOP - NDIFF_BOTTOM, 3)
PFINGER_MAX = round(PDIFF_TOP - PDIFF_BOTTOM, 3)

# N-well, as low as the PMOS enclosure allows to leave the tap room
WELL_EDGE = round(PDIFF_BOTTOM - rule("nwell_pdiff_enclosure"), 3)
WELL_OVERHANG = 0.19
WELL_TOP = HEIGHT + WELL_OVERHANG

# nsdm below, psdm above, as high as psdm.5a allows
IMPLANT_EDGE = round(PDIFF_BOTTOM - rule("psdm_pdiff_enclosure"), 3)

# bottom of the poly contacts: clear of the NMOS band (licon.14) and of psdm
# (licon.9); the window is one grid step wide
POLYCON_LOW = round(NDIFF_TOP + rule("polycon_diff_space"), 3)
POLYCON_HIGH = round(IMPLANT_EDGE - rule("polycon_psdm_space") - rule("licon_size"), 3)

# every shape keeps half its spacing from each cell edge
EDGE_DIFF = rule("diff_space") / 2
EDGE_LI = rule("li_space") / 2
EDGE_MET1 = rule("met1_space") / 2

# contacted gate pitch
GATE_PITCH = round(0.15 + 2 * rule("licon_gate_space") + rule("licon_size"), 3)


def width(sites):
    return round(sites * SITE_WIDTH, 3)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def track_x(index):
    return round(TRACK_X0 + TRACK_X_PITCH * index, 3)
