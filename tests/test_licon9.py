import klayout.db as db
import pytest

from yolk import layers
from yolk.build import build
from yolk.checks import licon9
from yolk.checks.licon9 import CheckError, check_folder
from yolk.rules import rule

LIMIT = rule("polycon_psdm_space")
CUT = 170
CELL_NAMES = ["yolk_clkinv_4", "yolk_clkbuf_4", "yolk_dlygate4", "yolk_conb_1", "yolk_tap_1", "yolk_fill_1"]


def nm(value):
    return round(value * 1000)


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


def poly_contact(x=0, y=0):
    """A poly pad with one licon, the licon's lower-left corner at (x, y)."""
    return [(layers.POLY, x - 70, y - 70, x + CUT + 70, y + CUT + 70),
            (layers.LICON, x, y, x + CUT, y + CUT)]


def psdm_above(gap, x=0, y=0):
    return (layers.PSDM, x - 500, y + CUT + gap, x + CUT + 500, y + CUT + gap + 1000)


def psdm_below(gap, x=0, y=0):
    return (layers.PSDM, x - 500, y - gap - 1000, x + CUT + 500, y - gap)


def failures(folder):
    return check_folder(folder)[1]


# spacing against the limit

def test_gap_just_under_the_limit_fails(tmp_path):
    write_cell(tmp_path, "under", poly_contact() + [psdm_above(nm(LIMIT) - 1)])
    found = failures(tmp_path)
    assert len(found) == 1
    assert found[0].cell == "under"
    assert found[0].gap == pytest.approx(LIMIT - 0.001)


def test_gap_at_the_limit_passes(tmp_path):
    write_cell(tmp_path, "at", poly_contact() + [psdm_above(nm(LIMIT))])
    lines, found = check_folder(tmp_path)
    assert not found
    assert lines == [f"at: 1 poly licons, least gap to psdm {LIMIT:.4f} um"]


def test_first_cells_gap_fails(tmp_path):
    """Design review S1: licon top at 1.515 under psdm from 1.575."""
    write_cell(tmp_path, "first", poly_contact(0, 1345) + [(layers.PSDM, -500, 1575, 1000, 4080)])
    found = failures(tmp_path)
    assert [round(gap.gap, 4) for gap in found] == [0.06]
    assert (round(found[0].x, 3), round(found[0].y, 3)) == (0.085, 1.43)


@pytest.mark.parametrize("offset, fails", [(92, False), (91, True)])
def test_corner_gap_is_euclidean(tmp_path, offset, fails):
    """Diagonal gaps of 0.1301 and 0.1287 um."""
    corner = (layers.PSDM, CUT + offset, CUT + offset, CUT + offset + 1000, CUT + offset + 1000)
    write_cell(tmp_path, "corner", poly_contact() + [corner])
    assert bool(failures(tmp_path)) == fails


@pytest.mark.parametrize("shape", [
    (layers.PSDM, -500, CUT, 700, 1200),
    (layers.PSDM, -500, 100, 700, 1200),
    (layers.PSDM, -500, -500, 700, 1200),
], ids=["touching", "overlapping", "covering"])
def test_psdm_on_the_licon_fails(tmp_path, shape):
    write_cell(tmp_path, "on", poly_contact() + [shape])
    assert [gap.gap for gap in failures(tmp_path)] == [0.0]


@pytest.mark.parametrize("near, far", [(psdm_above, psdm_below), (psdm_below, psdm_above)],
                         ids=["near above", "near below"])
def test_least_of_two_gaps(tmp_path, near, far):
    write_cell(tmp_path, "two", poly_contact() + [near(120), far(200)])
    found = failures(tmp_path)
    assert [round(gap.gap, 4) for gap in found] == [0.12]


@pytest.mark.parametrize("order", [(0, 2000), (2000, 0)], ids=["bad first", "bad second"])
def test_each_licon_is_measured(tmp_path, order):
    bad, good = order
    shapes = poly_contact(bad, 0) + [psdm_above(100, bad)] + poly_contact(good, 0) + [psdm_above(300, good)]
    write_cell(tmp_path, "pair", shapes)
    found = failures(tmp_path)
    assert [(round(gap.x, 3), round(gap.gap, 4)) for gap in found] == [(bad / 1000 + 0.085, 0.1)]


def test_other_licons_are_not_measured(tmp_path):
    shapes = [
        (layers.DIFF, -100, -100, 270, 270), (layers.POLY, 300, -200, 450, 600),
        (layers.LICON, 0, 0, CUT, CUT),
        (layers.TAP, 1900, -100, 2270, 270), (layers.LICON, 2000, 0, 2000 + CUT, CUT),
        (layers.PSDM, -500, 200, 3000, 1200),
    ]
    write_cell(tmp_path, "diffusion", shapes)
    lines, found = check_folder(tmp_path)
    assert not found
    assert lines == ["diffusion: no poly licon"]


def test_every_file_is_checked(tmp_path):
    write_cell(tmp_path, "a_good", poly_contact() + [psdm_above(200)])
    write_cell(tmp_path, "b_bad", poly_contact() + [psdm_above(50)])
    assert [gap.cell for gap in failures(tmp_path)] == ["b_bad"]


# inputs that stop the check

def test_missing_folder_fails(tmp_path):
    with pytest.raises(CheckError, match="no such folder"):
        check_folder(tmp_path / "nokit")


def test_empty_folder_fails(tmp_path):
    (tmp_path / "notes.txt").write_text("no layout here\n")
    with pytest.raises(CheckError, match="holds no GDS"):
        check_folder(tmp_path)


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58garbled" * 5], ids=["empty", "garbled"])
def test_unreadable_gds_fails(tmp_path, content):
    write_cell(tmp_path, "a_good", poly_contact() + [psdm_above(200)])
    (tmp_path / "b_bad.gds").write_bytes(content)
    with pytest.raises(CheckError, match=r"b_bad\.gds: cannot read it"):
        check_folder(tmp_path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(CheckError, match="2 top cells"):
        check_folder(tmp_path)


# command line

def test_command_line(tmp_path, capsys):
    write_cell(tmp_path / "good", "good", poly_contact() + [psdm_above(nm(LIMIT))])
    assert licon9.main([str(tmp_path / "good")]) == 0
    assert "PASS" in capsys.readouterr().out

    write_cell(tmp_path / "bad", "bad", poly_contact() + [psdm_above(nm(LIMIT) - 5)])
    assert licon9.main([str(tmp_path / "bad")]) == 1
    assert "bad: poly licon at (0.085, 0.085) is 0.1250 um from psdm, under 0.13" in capsys.readouterr().err

    assert licon9.main([str(tmp_path / "nokit")]) == 1
    assert "no such folder" in capsys.readouterr().err


# the library

def test_built_cells_pass(tmp_path):
    out = tmp_path / "build"
    build(CELL_NAMES, out=out, root=tmp_path / "root")
    lines, found = check_folder(out / "gds")
    assert not found
    assert "yolk_clkinv_4: 2 poly licons, least gap to psdm 0.1350 um" in lines
    assert "yolk_clkbuf_4: 4 poly licons, least gap to psdm 0.1350 um" in lines
    assert "yolk_dlygate4: 8 poly licons, least gap to psdm 0.1350 um" in lines
    assert "yolk_conb_1: 4 poly licons, least gap to psdm 0.1350 um" in lines
