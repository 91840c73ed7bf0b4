from yolk import template
from yolk.rules import rule


def test_gate_band_holds_a_poly_contact():
    needed = rule("polycon_diff_space") + rule("licon_size") + rule("polycon_pdiff_space")
    assert template.PDIFF_BOTTOM - template.NDIFF_TOP >= needed - 1e-9
    needed = (rule("polycon_diff_space") + rule("licon_size") + rule("polycon_psdm_space")
              + rule("psdm_pdiff_enclosure"))
    assert template.PDIFF_BOTTOM - template.NDIFF_TOP >= needed - 1e-9


def test_implant_edge_between_poly_contacts_and_pmos():
    """Design review S1: licon.9 above every poly contact, psdm.5a below the PMOS band."""
    top = template.POLYCON_HIGH + rule("licon_size")
    assert template.IMPLANT_EDGE - top >= rule("polycon_psdm_space") - 1e-9
    assert template.PDIFF_BOTTOM - template.IMPLANT_EDGE >= rule("psdm_pdiff_enclosure") - 1e-9
    assert template.POLYCON_LOW - template.NDIFF_TOP >= rule("polycon_diff_space") - 1e-9
    assert round(template.POLYCON_HIGH - template.POLYCON_LOW, 3) == template.GRID
    assert template.IMPLANT_EDGE != template.WELL_EDGE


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
