from yolk import template
from yolk.rules import rule


def test_gate_band_holds_a_poly_contact():
    needed = rule("polycon_diff_space") + rule("licon_size") + rule("polycon_pdiff_space")
    assert template.PDIFF_BOTTOM - template.NDIFF_TOP >= needed - 1e-9


def test_well_edge_between_the_diffusions():
    assert template.WELL_EDGE - template.NDIFF_TOP >= rule("ndiff_nwell_space") - 1e-9
    assert template.PDIFF_BOTTOM - template.WELL_EDGE >= rule("nwell_pdiff_enclosure") - 1e-9


def test_endcaps_keep_off_the_edges():
    """Design review R1: poly stays 0.115 from the rails' centre lines."""
    assert template.NDIFF_BOTTOM - rule("poly_endcap") >= template.EDGE_POLY - 1e-9
    assert template.HEIGHT - template.PDIFF_TOP - rule("poly_endcap") >= template.EDGE_POLY - 1e-9
    assert 2 * template.EDGE_POLY >= rule("poly_space") - 1e-9


def test_fingers_fit_the_smallest_width():
    assert template.NFINGER_MAX >= rule("fet_width")
    assert template.PFINGER_MAX >= rule("fet_width")


def test_tracks_and_site():
    assert template.PIN_TRACKS_Y[0] == 0.51 and template.PIN_TRACKS_Y[-1] == 3.57
    assert template.track_x(0) == 0.23 and template.width(7) == 3.22
    assert round(template.HEIGHT / template.TRACK_Y_PITCH) == 12
