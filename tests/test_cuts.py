import random

import klayout.db as db
import pytest

from yolk import layers
from yolk.build import build, names
from yolk.checks import cuts
from yolk.checks.cuts import CheckError, StrayCut, check_folder

CUT = 170


def write_cell(folder, name, shapes):
    """A one-cell GDS of boxes given in nm as (layer, left, bottom, right, top)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def cuts_at(layer, *corners):
    return [(layer, x, y, x + CUT, y + CUT) for x, y in corners]


def frame(sites, mcons_per_rail):
    """Cell box and rails of the template, with the rail mcons on the first sites."""
    width = sites * 460
    shapes = [(layers.BOUNDARY, 0, 0, width, 4080), (layers.STDCELL, 0, 0, width, 4080)]
    for y in (0, 4080):
        shapes += [(layers.MET1, 0, y - 240, width, y + 240), (layers.LI, 0, y - 95, width, y + 95)]
        shapes += cuts_at(layers.MCON, *((145 + 460 * site, y - 85) for site in range(mcons_per_rail)))
    return shapes


def singles(folder):
    failures = check_folder(folder)[1]
    return [(failure.cell, failure.pair, failure.places[0]) for failure in failures]


# one cut against two

JOINS = {
    "tap/li1": [(layers.TAP, 0, 0, 800, 400), (layers.LI, 0, 0, 800, 400)],
    "li1/met1": [(layers.LI, 0, 0, 800, 400), (layers.MET1, 0, 0, 800, 400)],
    "met1/met2": [(layers.MET1, 0, 0, 800, 400), (layers.MET2, 0, 0, 800, 400)],
}
CUT_LAYERS = {"tap/li1": layers.LICON, "li1/met1": layers.MCON, "met1/met2": layers.VIA}


@pytest.mark.parametrize("pair", JOINS)
def test_one_cut_fails(tmp_path, pair):
    write_cell(tmp_path, "one", JOINS[pair] + cuts_at(CUT_LAYERS[pair], (100, 100)))
    assert singles(tmp_path) == [("one", pair, (0.185, 0.185))]


@pytest.mark.parametrize("pair", JOINS)
def test_two_cuts_pass(tmp_path, pair):
    write_cell(tmp_path, "two", JOINS[pair] + cuts_at(CUT_LAYERS[pair], (100, 100), (460, 100)))
    lines, failures, _ = check_folder(tmp_path)
    assert not failures
    assert lines == [f"two: 1 connections on 2 cuts, fewest per connection 2 ({pair} 1 on 2)"]


def test_poly_pad_with_one_licon_fails(tmp_path):
    shapes = [(layers.POLY, 0, 0, 310, 310), (layers.LI, 40, 40, 270, 270)] + cuts_at(layers.LICON, (70, 70))
    write_cell(tmp_path, "pad", shapes)
    assert singles(tmp_path) == [("pad", "poly/li1", (0.155, 0.155))]


def test_gate_splits_the_diffusion(tmp_path):
    """One li1 strap covers both terminals, so only the gate keeps the drain's one licon apart
    from the source's two."""
    shapes = [
        (layers.DIFF, 0, 0, 1000, 650), (layers.POLY, 400, -130, 550, 780), (layers.LI, 100, 50, 900, 600),
    ] + cuts_at(layers.LICON, (115, 100), (115, 380), (700, 240))
    write_cell(tmp_path, "fet", shapes)
    _, failures, (cell,) = check_folder(tmp_path)
    assert [(failure.pair, failure.places) for failure in failures] == [("diff/li1", [(0.785, 0.325)])]
    assert cell.by_pair() == {"diff/li1": (2, 3)}


# rails of one-site cells

def test_rail_mcon_of_a_one_site_cell_passes(tmp_path):
    write_cell(tmp_path, "site", frame(1, 1))
    lines, failures, _ = check_folder(tmp_path)
    assert not failures
    assert lines == ["site: 2 connections on 2 cuts, fewest per connection 1 (li1/met1 2 on 2)"]


def test_rail_mcon_of_a_two_site_cell_fails(tmp_path):
    write_cell(tmp_path, "pair", frame(2, 1))
    assert singles(tmp_path) == [("pair", "li1/met1", (0.23, 0.0)), ("pair", "li1/met1", (0.23, 4.08))]


def test_one_site_cell_off_the_rails_fails(tmp_path):
    shapes = frame(1, 1) + [(layers.LI, 100, 1000, 360, 1400), (layers.MET1, 100, 1000, 360, 1400)]
    write_cell(tmp_path, "site", shapes + cuts_at(layers.MCON, (145, 1100)))
    assert singles(tmp_path) == [("site", "li1/met1", (0.23, 1.185))]


# cuts that join nothing

@pytest.mark.parametrize("shapes, fault", [
    ([(layers.POLY, 0, 0, 400, 400)] + cuts_at(layers.LICON, (100, 100)), "licon at (0.185, 0.185) joins no li1"),
    ([(layers.LI, 0, 0, 400, 400)] + cuts_at(layers.MCON, (100, 100)), "mcon at (0.185, 0.185) joins no met1"),
    ([(layers.MET2, 0, 0, 400, 400)] + cuts_at(layers.VIA, (100, 100)), "via at (0.185, 0.185) joins no met1"),
    ([(layers.TAP, 0, 0, 200, 400), (layers.TAP, 300, 0, 500, 400), (layers.LI, 0, 0, 500, 400)]
     + cuts_at(layers.LICON, (150, 100)), "licon at (0.235, 0.185) sits on 2 lower shapes (tap, tap)"),
], ids=["licon without li1", "mcon on no met1", "via on no met1", "licon over two taps"])
def test_stray_cut_fails(tmp_path, shapes, fault):
    write_cell(tmp_path, "stray", shapes)
    failures = check_folder(tmp_path)[1]
    assert [str(failure) for failure in failures if isinstance(failure, StrayCut)] == [f"stray: {fault}"]


def test_cut_on_nothing_fails(tmp_path):
    write_cell(tmp_path, "bare", cuts_at(layers.VIA, (100, 100)))
    failures = check_folder(tmp_path)[1]
    assert [str(failure) for failure in failures] == [
        "bare: via at (0.185, 0.185) joins no met1", "bare: via at (0.185, 0.185) joins no met2"]


# inputs that stop the check

def test_missing_folder_fails(tmp_path):
    with pytest.raises(CheckError, match="no such folder"):
        check_folder(tmp_path / "nokit")


def test_empty_folder_fails(tmp_path):
    (tmp_path / "notes.txt").write_text("no layout here\n")
    with pytest.raises(CheckError, match="holds no GDS"):
        check_folder(tmp_path)


@pytest.mark.parametrize("head", [0, 200], ids=["random bytes", "gds head, random tail"])
def test_garbled_gds_fails(tmp_path, head):
    good = write_cell(tmp_path, "a_good", frame(1, 1))
    (tmp_path / "b_bad.gds").write_bytes(good.read_bytes()[:head] + random.Random(9).randbytes(4096))
    with pytest.raises(CheckError, match=r"b_bad\.gds: cannot read it"):
        check_folder(tmp_path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(CheckError, match="2 top cells"):
        check_folder(tmp_path)


def test_differing_cell_boxes_fail(tmp_path):
    write_cell(tmp_path, "boxes", frame(1, 2)[1:] + [(layers.BOUNDARY, 0, 0, 920, 4080)])
    with pytest.raises(CheckError, match="differ"):
        check_folder(tmp_path)


# command line

def test_command_line(tmp_path, capsys):
    write_cell(tmp_path / "good", "good", frame(2, 2))
    assert cuts.main([str(tmp_path / "good")]) == 0
    assert "PASS" in capsys.readouterr().out

    write_cell(tmp_path / "bad", "bad", frame(2, 1))
    assert cuts.main([str(tmp_path / "bad")]) == 1
    assert "cuts: FAIL: bad: li1/met1 connection on one mcon at (0.230, 0.000)" in capsys.readouterr().err

    assert cuts.main([str(tmp_path / "nokit")]) == 1
    assert "no such folder" in capsys.readouterr().err


# the library

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("library")
    build(names(), out=out / "build", root=out / "root")
    return check_folder(out / "build" / "gds")


def test_built_cells_pass(library):
    lines, failures, cells = library
    assert {cell.name for cell in cells} == set(names())
    assert failures == []


def test_tie_poly_contacts_hold_two_licons(library):
    """HI's pad and LO's stacked pad each hold two licons (design review U2 and V1)."""
    lines, _, cells = library
    cell = next(cell for cell in cells if cell.name == "yolk_conb_1")
    assert cell.by_pair()["poly/li1"] == (2, 4)


def test_clkinv_2_count(library):
    """Counted by reading each record of the built GDS (the two-finger drawing of the sizing loop),
    every merged shape of the top cell listed with klayout.db: one poly pad with two licons; the two
    NMOS sources and the NMOS drain with two licons each, the two PMOS sources and the PMOS drain
    with four each; four mcons under each rail and two on each drain column under the output joint;
    no via. So 1 + 6 + 4 connections on 2 + 18 + 12 cuts."""
    lines, _, cells = library
    cell = next(cell for cell in cells if cell.name == "yolk_clkinv_2")
    assert cell.by_pair() == {"poly/li1": (1, 2), "diff/li1": (6, 18), "li1/met1": (4, 12)}
    assert cell.cuts == 32
    assert ("yolk_clkinv_2: 11 connections on 32 cuts, fewest per connection 2 "
            "(poly/li1 1 on 2, diff/li1 6 on 18, li1/met1 4 on 12)") in lines
