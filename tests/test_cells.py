import dataclasses
import re
import shutil

import klayout.db as db
import pytest

from yolk import ROOT, cells, layers, template
from yolk.build import build
from yolk.cells import divider, stages
from yolk.cells import tap as tap_family
from yolk.cells.stages import LayoutError
from yolk.cellspec import CELLS, CellError, Device, load_cell, shown, number_text
from yolk.families import FAMILIES, NFET, PFET
from yolk.views import lef
from yolk.rules import rule
from yolk.views.verilog import VerilogError

CELL_NAMES = ["yolk_clkinv_2", "yolk_clkinv_4", "yolk_clkinv_8", "yolk_clkbuf_4", "yolk_clkbuf_16", "yolk_dlygate4",
              "yolk_conb_1", "yolk_tap_1", "yolk_fill_1"]
INVERTERS = ["yolk_clkinv_2", "yolk_clkinv_4", "yolk_clkinv_8"]
# every drawn row cell, the divider too, which has no Liberty yet
DRAWN = CELL_NAMES + ["yolk_clkdiv2"]
# folded into more than two fingers, with landings on their pins
FOLDED = ["yolk_clkinv_8", "yolk_clkbuf_16"]
# with landings on their pins
LANDED = FOLDED + ["yolk_clkinv_2", "yolk_clkinv_4", "yolk_clkdiv2"]
# drawn by yolk.cells.stages
STAGED = INVERTERS + ["yolk_clkbuf_4", "yolk_clkbuf_16", "yolk_dlygate4"]
LIBERTY = ROOT / "lib" / "yolk_tt_025C_1v80.lib"


def drawn(name, tmp_path, cell=None):
    cell = cell or load_cell(name)
    path = cells.draw(cell, tmp_path / f"{name}.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == name
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def texts(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return {}
    return {shape.text.string: shape.text.trans.disp for shape in top.shapes(index).each() if shape.is_text()}


@pytest.mark.parametrize("name", DRAWN)
def test_outline(name, tmp_path):
    layout, top = drawn(name, tmp_path)
    width = template.width(load_cell(name).sites)
    box = db.Box(0, 0, round(width * 1000), round(template.HEIGHT * 1000))
    for layer in (layers.BOUNDARY, layers.STDCELL):
        shapes = region(layout, top, layer)
        assert shapes.count() == 1 and shapes.bbox() == box


@pytest.mark.parametrize("name", DRAWN)
def test_edge_clearances(name, tmp_path):
    """Half the relaxed spacing to every cell edge, so any two cells abut in any flip."""
    layout, top = drawn(name, tmp_path)
    width = round(template.width(load_cell(name).sites) * 1000)
    height = round(template.HEIGHT * 1000)
    um = lambda value: round(value * 1000)
    inner = {
        layers.DIFF: um(template.EDGE_DIFF), layers.TAP: um(template.EDGE_DIFF),
        layers.POLY: um(rule("poly_space") / 2), layers.NPC: um(rule("npc_space") / 2),
    }
    for layer, margin in inner.items():
        allowed = db.Region(db.Box(margin, margin, width - margin, height - margin))
        assert (region(layout, top, layer) - allowed).is_empty(), layer
    # li and met1 reach the edges only in the rails
    rails = db.Region()
    for y in (0, height):
        rails.insert(db.Box(0, y - 240, width, y + 240))
    for layer, margin in ((layers.LI, um(template.EDGE_LI)), (layers.MET1, um(template.EDGE_MET1))):
        allowed = db.Region(db.Box(margin, margin, width - margin, height - margin)) + rails
        assert (region(layout, top, layer) - allowed).is_empty(), layer


@pytest.mark.parametrize("name", DRAWN)
def test_rails(name, tmp_path):
    layout, top = drawn(name, tmp_path)
    sites = load_cell(name).sites
    labels = texts(layout, top, layers.MET1_LABEL)
    assert set(labels) == {"VPWR", "VGND"}
    mcons = region(layout, top, layers.MCON)
    rail_cuts = mcons.interacting(db.Region(db.Box(-1, -240, 10**6, 240)))
    assert rail_cuts.count() == sites


def stage_count(name):
    return max(1, len(FAMILIES[load_cell(name).family].stages))


@pytest.mark.parametrize("name", STAGED)
def test_stage_redundant_contacts(name, tmp_path):
    layout, top = drawn(name, tmp_path)
    licons = region(layout, top, layers.LICON)
    poly_cuts = licons & region(layout, top, layers.POLY)
    assert poly_cuts.count() == 2 * stage_count(name)
    npc = region(layout, top, layers.NPC)
    assert (poly_cuts - npc).is_empty()

    # every diffusion terminal of 0.65 um or more holds two licons or more, a narrower one at least one
    diff = region(layout, top, layers.DIFF)
    diff_cuts = licons & diff
    li = region(layout, top, layers.LI)
    for strip in li.each():
        inside = diff_cuts.interacting(db.Region(strip))
        if inside.count():
            finger = diff.interacting(inside).bbox().height()
            assert inside.count() >= (2 if finger >= 650 else 1)


def covered_crossings(layout, top, sites, where):
    """The li1 pin under a label, and the track crossings of the usable band that it covers."""
    width = template.width(sites)
    crossings = [(template.track_x(i), y) for i in range(round(width / 0.46)) for y in template.PIN_TRACKS_Y]
    pin = region(layout, top, layers.LI).interacting(db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1)))
    return pin, [p for p in crossings if pin.interacting(db.Region(db.Box(
        round(p[0] * 1000) - 1, round(p[1] * 1000) - 1, round(p[0] * 1000) + 1, round(p[1] * 1000) + 1))).count()]


@pytest.mark.parametrize("name", STAGED)
def test_stage_pins_on_tracks(name, tmp_path):
    layout, top = drawn(name, tmp_path)
    labels = texts(layout, top, layers.LI_LABEL)
    assert set(labels) == set(FAMILIES[load_cell(name).family].signals)
    sites = load_cell(name).sites
    for name, where in labels.items():
        pin, hits = covered_crossings(layout, top, sites, where)
        assert pin.count() == 1, name
        assert hits, f"{name} covers no track crossing"


def test_tap_taps_and_implants(tmp_path):
    layout, top = drawn("yolk_tap_1", tmp_path)
    taps = region(layout, top, layers.TAP)
    assert taps.count() == 2
    assert (region(layout, top, layers.LICON) & taps).count() == 4
    nwell = region(layout, top, layers.NWELL)
    ntap, ptap = sorted(taps.each(), key=lambda p: -p.bbox().bottom)
    assert db.Region(ntap).inside(nwell).count() == 1
    assert db.Region(ptap).outside(nwell).count() == 1
    assert db.Region(ntap).inside(region(layout, top, layers.NSDM)).count() == 1
    assert db.Region(ptap).inside(region(layout, top, layers.PSDM)).count() == 1
    # the logic cells' implant stays along both rails
    width = round(template.SITE_WIDTH * 1000)
    assert region(layout, top, layers.NSDM).interacting(db.Region(db.Box(0, 0, width, 1))).count() == 1
    top_edge = round(template.HEIGHT * 1000)
    assert region(layout, top, layers.PSDM).interacting(
        db.Region(db.Box(0, top_edge - 1, width, top_edge))).count() == 1


def test_tap_bands_follow_the_implant_edge():
    p_band, n_band = tap_family.plan()[:2]
    assert p_band[1] == n_band[0] == round(template.IMPLANT_EDGE + rule("nsdm_space"), 3)


def implants(name, tmp_path, mirrored, shift):
    layout, top = drawn(name, tmp_path)
    width = round(template.width(load_cell(name).sites) * 1000)
    move = db.Trans(db.Trans.M90, width + shift, 0) if mirrored else db.Trans(shift, 0)
    return [region(layout, top, layer).transformed(move) for layer in (layers.NSDM, layers.PSDM)], width


@pytest.mark.parametrize("left, right", [("yolk_tap_1", "yolk_clkinv_4"), ("yolk_clkinv_4", "yolk_tap_1"),
                                         ("yolk_tap_1", "yolk_fill_1"), ("yolk_fill_1", "yolk_tap_1")])
@pytest.mark.parametrize("flip_left, flip_right", [(False, False), (True, False), (False, True), (True, True)])
def test_tap_implants_beside_a_cell(left, right, flip_left, flip_right, tmp_path):
    """Design review T1: nsdm spacing and psdm width hold where the tap meets a cell, in every mirror order."""
    (nsdm, psdm), width = implants(left, tmp_path, flip_left, 0)
    (other_nsdm, other_psdm), _ = implants(right, tmp_path, flip_right, width)
    nsdm, psdm = (nsdm + other_nsdm).merged(), (psdm + other_psdm).merged()
    assert nsdm.space_check(round(rule("nsdm_space") * 1000)).is_empty()
    assert psdm.width_check(round(rule("psdm_width") * 1000)).is_empty()
    assert (nsdm & psdm).is_empty()


@pytest.mark.parametrize("name", ["yolk_clkinv_4", "yolk_clkbuf_4", "yolk_dlygate4"])
def test_stage_poly_contacts_clear_psdm(name, tmp_path):
    layout, top = drawn(name, tmp_path)
    limit = round(rule("polycon_psdm_space") * 1000)
    poly_cuts = region(layout, top, layers.LICON).interacting(region(layout, top, layers.POLY))
    psdm = region(layout, top, layers.PSDM)
    assert poly_cuts.count() == 2 * stage_count(name)
    assert (poly_cuts & psdm).is_empty()
    assert poly_cuts.separation_check(psdm, limit).is_empty()
    pdiff = region(layout, top, layers.DIFF) & region(layout, top, layers.NWELL)
    margin = round(rule("psdm_pdiff_enclosure") * 1000)
    assert (pdiff.sized(margin) - psdm).is_empty()
    # a neighbour's psdm comes no nearer than the cell's sides
    width = round(template.width(load_cell(name).sites) * 1000)
    for cut in poly_cuts.each():
        assert cut.bbox().left >= limit and cut.bbox().right <= width - limit


@pytest.mark.parametrize("tracks, rows", [
    ((1.19, 1.53), (1.325, 1.535)), ((1.53, 1.19), (1.325, 1.535)), ((1.19,), (1.185, 1.495)),
])
def test_inverter_pad_reaches_the_nearest_track(monkeypatch, tracks, rows):
    monkeypatch.setattr(template, "PIN_TRACKS_Y", tracks)
    bottom, pad, track = stages.pad_rows()
    assert bottom == template.POLYCON_LOW
    assert pad == rows and pad[0] < track < pad[1]
    assert pad[1] - pad[0] >= rule("li_width") - 1e-9


def test_inverter_refuses_a_closed_contact_window(monkeypatch):
    monkeypatch.setattr(template, "POLYCON_HIGH", template.POLYCON_LOW)
    stages.pad_rows()
    monkeypatch.setattr(template, "POLYCON_HIGH", round(template.POLYCON_LOW - template.GRID, 3))
    with pytest.raises(LayoutError, match="no poly contact fits"):
        stages.pad_rows()


def test_tap_refuses_a_low_well(monkeypatch):
    ptap_top = tap_family.plan()[2][1]
    lowest = round(ptap_top + rule("ptap_nwell_space"), 3)
    monkeypatch.setattr(tap_family, "WELL_EDGE", lowest)
    tap_family.plan()
    monkeypatch.setattr(tap_family, "WELL_EDGE", round(lowest - 0.005, 3))
    with pytest.raises(tap_family.TapLayoutError, match="P-tap"):
        tap_family.plan()


@pytest.mark.parametrize("change, message", [
    (lambda c: {"nfet": dataclasses.replace(c.devices["nfet"], fingers=9),
                "pfet": dataclasses.replace(c.devices["pfet"], fingers=9)}, "1 to 8 fingers"),
    (lambda c: {"nfet": c.devices["nfet"], "pfet": dataclasses.replace(c.devices["pfet"], fingers=1)},
     "equal fingers"),
    (lambda c: {"nfet": dataclasses.replace(c.devices["nfet"], w=template.NFINGER_MAX + 0.005),
                "pfet": c.devices["pfet"]}, "fit the template"),
])
def test_inverter_refuses_what_it_cannot_draw(change, message, tmp_path):
    cell = load_cell("yolk_clkinv_4")
    bad = dataclasses.replace(cell, devices=change(cell))
    with pytest.raises(LayoutError, match=message):
        cells.draw(bad, tmp_path / "bad.gds")
    assert not (tmp_path / "bad.gds").exists()


@pytest.mark.parametrize("name", INVERTERS)
def test_inverter_refuses_too_few_sites(name, tmp_path):
    cell = load_cell(name)
    cell = dataclasses.replace(cell, sites=cell.sites - 1)
    with pytest.raises(LayoutError, match="sites"):
        cells.draw(cell, tmp_path / "small.gds")


def test_bad_description_writes_nothing(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in CELL_NAMES:
        shutil.copy(CELLS / f"{name}.toml", folder)
    text = re.sub(r"\[nfet\]\nw = [0-9.]+", "[nfet]\nw = 0.40", (folder / "yolk_clkinv_4.toml").read_text())
    (folder / "yolk_clkinv_4.toml").write_text(text)
    out, root = tmp_path / "build", tmp_path / "root"
    with pytest.raises(CellError, match=r"yolk_clkinv_4.toml: nfet.w = 0.4 is under"):
        build(CELL_NAMES, commit=True, folder=folder, out=out, root=root)
    assert not out.exists() and not root.exists()


def test_cell_that_cannot_be_drawn_writes_nothing(tmp_path):
    """yolk_dlygate4 with an inner L of 0.8 passes the description but needs 11 sites to draw."""
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in CELL_NAMES:
        shutil.copy(CELLS / f"{name}.toml", folder)
    text = (folder / "yolk_dlygate4.toml").read_text()
    (folder / "yolk_dlygate4.toml").write_text(inner_lengths(text, ["stage2", "stage3"], 0.8))
    assert [device.l for device in load_cell("yolk_dlygate4", folder).devices.values()].count(0.8) == 4
    out, root = tmp_path / "build", tmp_path / "root"
    with pytest.raises(LayoutError, match="yolk_dlygate4"):
        build(CELL_NAMES, commit=True, folder=folder, out=out, root=root)
    assert not out.exists() and not root.exists()


def test_build_writes_every_view(tmp_path):
    out, root = tmp_path / "build", tmp_path / "root"
    build(CELL_NAMES, commit=True, out=out, root=root, liberty=LIBERTY)
    for name in CELL_NAMES:
        assert (out / "gds" / f"{name}.gds").exists()
        for view, suffix in (("schematics", "spice"), ("verilog", "v"), ("lef", "lef")):
            assert (root / view / f"{name}.{suffix}").read_text() == (out / view / f"{name}.{suffix}").read_text()
    assert (root / "lef" / "yolk12t.lef").exists()
    assert "(A => Y) = (" in (root / "verilog" / "yolk_clkinv_4.v").read_text()
    # the LEF names the GDS where the build leaves it
    first = (root / "lef" / "yolk_clkinv_4.lef").read_text().splitlines()[0]
    assert first == f"# yolk_clkinv_4 generated by yolk.views.lef from {shown(out / 'gds' / 'yolk_clkinv_4.gds')}"
    assert [path.name for path in out.iterdir() if path.name.startswith(".")] == []


def test_build_without_liberty_writes_no_verilog(tmp_path):
    out, root = tmp_path / "build", tmp_path / "root"
    build(CELL_NAMES, commit=True, out=out, root=root)
    for name in CELL_NAMES:
        assert (root / "schematics" / f"{name}.spice").exists()
        assert (root / "lef" / f"{name}.lef").exists()
    assert not (out / "verilog").exists() and not (root / "verilog").exists()


def test_build_with_missing_liberty_writes_nothing(tmp_path):
    out, root = tmp_path / "build", tmp_path / "root"
    with pytest.raises(VerilogError, match="cannot read the Liberty"):
        build(CELL_NAMES, commit=True, out=out, root=root, liberty=tmp_path / "none.lib")
    assert not (out / "schematics").exists() and not root.exists()


def test_inverter_single_finger(tmp_path):
    cell = load_cell("yolk_clkinv_4")
    single = dataclasses.replace(cell, name="single", devices={
        role: dataclasses.replace(device, fingers=1) for role, device in cell.devices.items()})
    layout, top = drawn("single", tmp_path, single)
    gates = region(layout, top, layers.POLY) & region(layout, top, layers.DIFF)
    assert gates.count() == 2
    assert (region(layout, top, layers.LICON) & region(layout, top, layers.POLY)).count() == 2


@pytest.mark.parametrize("name", STAGED)
def test_stage_input_has_a_via_site(name, tmp_path):
    """A router's mcon on a track of A, with its met1, keeps the met1 spacing to Y's joint."""
    layout, top = drawn(name, tmp_path)
    where = texts(layout, top, layers.LI_LABEL)["A"]
    pin = region(layout, top, layers.LI).interacting(db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1)))
    met1 = region(layout, top, layers.MET1)
    half = round((rule("mcon_size") / 2 + rule("met1_mcon_enclosure")) * 1000)
    cut = round(rule("mcon_size") / 2 * 1000)
    space = round(rule("met1_space") * 1000)
    box = pin.bbox()
    y = (box.bottom + box.top) // 2
    sites = []
    for i in range(load_cell(name).sites):
        x = round(template.track_x(i) * 1000)
        mcon = db.Region(db.Box(x - cut, y - cut, x + cut, y + cut))
        if not (mcon - pin).is_empty():
            continue
        landing = db.Region(db.Box(x - half, y - half, x + half, y + half))
        if (landing.sized(space - 1) & met1).is_empty():
            sites.append(x)
    assert sites


# the stage drawing: spacings, landings and the buffer's own errors

@pytest.mark.parametrize("name", STAGED)
def test_stage_spacings(name, tmp_path):
    layout, top = drawn(name, tmp_path)
    um = lambda value: round(value * 1000)
    for layer, space in ((layers.DIFF, "diff_space"), (layers.POLY, "poly_space"), (layers.NPC, "npc_space"),
                         (layers.LI, "li_space"), (layers.MET1, "met1_space")):
        assert region(layout, top, layer).space_check(um(rule(space))).is_empty(), space


def test_buffer_landing(tmp_path):
    """Stage 1's met1 lands on stage 2's pad with two mcons, and X's met1 keeps its spacing."""
    layout, top = drawn("yolk_clkbuf_4", tmp_path)
    rails = db.Region()
    for y in (0, round(template.HEIGHT * 1000)):
        rails.insert(db.Box(-10**5, y - 240, 10**5, y + 240))
    met1 = region(layout, top, layers.MET1) - rails
    assert met1.count() == 2
    x_label = texts(layout, top, layers.LI_LABEL)["X"]
    output = met1.interacting(region(layout, top, layers.LI).interacting(
        db.Region(db.Box(x_label.x - 1, x_label.y - 1, x_label.x + 1, x_label.y + 1))))
    inner = met1 - output
    assert output.count() == 1 and inner.count() == 1
    assert inner.separation_check(output, round(rule("met1_space") * 1000)).is_empty()

    # two mcons in the pad rows, on the li of stage 2's pad
    rows = stages.pad_rows()[1]
    band = db.Region(db.Box(0, round(rows[0] * 1000), 10**5, round(rows[1] * 1000)))
    landing = region(layout, top, layers.MCON) & band
    assert landing.count() == 2
    pad = region(layout, top, layers.LI).interacting(landing)
    assert pad.count() == 1
    assert (pad & region(layout, top, layers.LICON) & region(layout, top, layers.POLY)).count() == 2


def test_clkbuf_4_antenna_by_hand(tmp_path):
    """A drives one finger of 0.85 and one of 2.04, so (0.85 + 2.04) x 0.15 = 0.4335 um2 of gate.

    X holds the shared drains of stage 2, 0.32 x (0.75 + 1.565) = 0.7408 um2.
    S1 is no pin and carries no figure.
    """
    spec = load_cell("yolk_clkbuf_4")
    sizes = [(device.w, device.fingers) for device in spec.devices.values()]
    assert sizes == [(0.85, 1), (2.04, 1), (0.75, 2), (1.565, 2)]
    text = lef.text(spec, cells.draw(spec, tmp_path / "yolk_clkbuf_4.gds"))
    pins = {pin: re.findall(r"ANTENNA\w+ [0-9.]+", body) for pin, body in
            re.findall(r"  PIN (\w+)\n(.*?)  END \1", text, re.DOTALL)}
    assert pins["A"] == ["ANTENNAGATEAREA 0.433500"]
    assert pins["X"] == ["ANTENNADIFFAREA 0.740800"]
    assert set(pins) == {"A", "X", "VPWR", "VGND", "VPB", "VNB"}


def test_chain_of_four_with_a_long_inner_pair(tmp_path):
    """Four stages with L 0.15, 0.7, 0.7, 0.15: every pad, landing and spacing, and the gate pitch."""
    cell = load_cell("yolk_clkbuf_4")
    short = {"nfet": Device(NFET, 0.65, 0.15, 1), "pfet": Device(PFET, 1.0, 0.15, 1)}
    long = {"nfet": Device(NFET, 0.65, 0.7, 1), "pfet": Device(PFET, 1.0, 0.7, 1)}
    chain = [stages.Stage(f"stage{k + 1}", sizes["nfet"], sizes["pfet"])
             for k, sizes in enumerate((short, long, long, short))]
    wide = dataclasses.replace(cell, name="chain", sites=14)
    path = stages.draw(wide, chain, "A", "X", tmp_path / "chain.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    um = lambda value: round(value * 1000)
    gates = region(layout, top, layers.POLY) & region(layout, top, layers.DIFF)
    assert sorted(round(box.bbox().width()) for box in gates.each()) == [150] * 4 + [700] * 4
    assert (region(layout, top, layers.LICON) & region(layout, top, layers.POLY)).count() == 8
    rows = stages.pad_rows()[1]
    band = db.Region(db.Box(0, um(rows[0]), 10**5, um(rows[1])))
    assert (region(layout, top, layers.MCON) & band).count() == 6
    for layer, space in ((layers.DIFF, "diff_space"), (layers.POLY, "poly_space"), (layers.NPC, "npc_space"),
                         (layers.LI, "li_space"), (layers.MET1, "met1_space")):
        assert region(layout, top, layer).space_check(um(rule(space))).is_empty(), space


def restaged(cell, **changes):
    """The cell with some devices changed, given as role = {field: value}."""
    devices = dict(cell.devices)
    for role, fields in changes.items():
        devices[role.replace("_", ".")] = dataclasses.replace(devices[role.replace("_", ".")], **fields)
    return dataclasses.replace(cell, devices=devices)


@pytest.mark.parametrize("changes, message", [
    ({"stage1_pfet": {"l": 0.18}}, "stage1 shares its poly, so its nfet and pfet need equal fingers and l"),
    ({"stage2_nfet": {"l": 0.18}}, "stage2 shares its poly"),
    ({"stage2_nfet": {"fingers": 9}, "stage2_pfet": {"fingers": 9}}, "stage2 is drawn with 1 to 8 fingers, not 9"),
    ({"stage1_nfet": {"w": template.NFINGER_MAX + 0.005}}, "stage1 needs fingers of at most"),
    ({"stage2_pfet": {"w": template.PFINGER_MAX + 0.005}}, "stage2 needs fingers of at most"),
    ({"stage1_nfet": {"w": 0.64}}, "stage1's nfet_01v8 1 licon per terminal on a 0.64 um finger"),
    ({"stage2_pfet": {"w": 0.64}}, "stage2's pfet_01v8 1 licon per terminal on a 0.64 um finger"),
])
def test_buffer_refuses_what_it_cannot_draw(changes, message, tmp_path):
    bad = restaged(load_cell("yolk_clkbuf_4"), **changes)
    with pytest.raises(LayoutError, match=f"^yolk_clkbuf_4: {message}"):
        cells.draw(bad, tmp_path / "bad.gds")
    assert not (tmp_path / "bad.gds").exists()


@pytest.mark.parametrize("changes", [
    {"stage1_nfet": {"w": template.NFINGER_MAX}, "stage2_pfet": {"w": template.PFINGER_MAX}},
    {"stage1_nfet": {"w": 0.65}},
    {"stage1_nfet": {"w": 0.69}},
])
def test_buffer_fingers_just_inside_draw(changes, tmp_path):
    drawn("yolk_clkbuf_4", tmp_path, restaged(load_cell("yolk_clkbuf_4"), **changes))


def test_buffer_refuses_too_few_sites(tmp_path):
    cell = load_cell("yolk_clkbuf_4")
    drawn("yolk_clkbuf_4", tmp_path, cell)
    small = dataclasses.replace(cell, sites=cell.sites - 1)
    with pytest.raises(LayoutError, match=r"^yolk_clkbuf_4: stage2 finds no place within 5 sites"):
        cells.draw(small, tmp_path / "small.gds")
    assert not (tmp_path / "small.gds").exists()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.index("[stage2.nfet]")], r"yolk_clkbuf_4.toml: stage2 is missing"),
    (lambda text: text[:text.index("[stage2.pfet]")], r"yolk_clkbuf_4.toml: stage2.pfet is missing"),
    (lambda text: re.sub(r"\[stage1\.nfet\]\nw = [0-9.]+", "[stage1.nfet]\nw = 0.43", text),
     r"yolk_clkbuf_4.toml: stage1.nfet.w = 0.43 is under the smallest finger"),
    (lambda text: text.replace('family = "buffer"', 'family = "bufer"'),
     r"yolk_clkbuf_4.toml: family = 'bufer' is not one of"),
])
def test_bad_buffer_description_writes_nothing(edit, message, tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in CELL_NAMES:
        shutil.copy(CELLS / f"{name}.toml", folder)
    (folder / "yolk_clkbuf_4.toml").write_text(edit((folder / "yolk_clkbuf_4.toml").read_text()))
    out, root = tmp_path / "build", tmp_path / "root"
    with pytest.raises(CellError, match=message):
        build(CELL_NAMES, commit=True, folder=folder, out=out, root=root)
    assert not out.exists() and not root.exists()


# the delay gate: two pairs of stages, each pair on one diffusion

def test_dlygate4_pairs_share_a_diffusion(tmp_path):
    layout, top = drawn("yolk_dlygate4", tmp_path)
    diff, poly = region(layout, top, layers.DIFF), region(layout, top, layers.POLY)
    nwell = region(layout, top, layers.NWELL)
    spec = load_cell("yolk_dlygate4")
    lengths = [round(spec.devices[f"stage{k}.nfet"].l * 1000) for k in range(1, 5)]
    for pieces in (diff - nwell, diff & nwell):
        assert pieces.count() == 2
        for piece in pieces.each():
            assert (db.Region(piece) & poly).count() == 2
    gates = sorted((diff - nwell) & poly, key=lambda gate: gate.bbox().left)
    assert [gate.bbox().width() for gate in gates] == lengths


def test_dlygate4_landings(tmp_path):
    """Every pad but the input's holds the two mcons of the stage that drives it."""
    layout, top = drawn("yolk_dlygate4", tmp_path)
    licons, poly = region(layout, top, layers.LICON), region(layout, top, layers.POLY)
    pads = region(layout, top, layers.LI).interacting(licons & poly)
    mcons = region(layout, top, layers.MCON)
    where = texts(layout, top, layers.LI_LABEL)["A"]
    held = sorted((mcons & db.Region(pad)).count() for pad in pads.each())
    assert held == [0, 2, 2, 2]
    assert pads.interacting(db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1))).count() == 1
    assert (mcons & pads.interacting(db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1)))).is_empty()


def test_dlygate4_antenna_by_hand(tmp_path):
    """A drives stage 1's two fingers, (0.65 + 1.095) x 0.15 = 0.26175 um2 of gate.

    X holds stage 4's drains, each an outer terminal 0.325 wide, 0.325 x (0.65 + 0.65) = 0.4225 um2.
    """
    spec = load_cell("yolk_dlygate4")
    wn1, wp1 = spec.devices["stage1.nfet"].w, spec.devices["stage1.pfet"].w
    wn4, wp4 = spec.devices["stage4.nfet"].w, spec.devices["stage4.pfet"].w
    text = lef.text(spec, cells.draw(spec, tmp_path / "yolk_dlygate4.gds"))
    pins = {pin: re.findall(r"ANTENNA\w+ [0-9.]+", body) for pin, body in
            re.findall(r"  PIN (\w+)\n(.*?)  END \1", text, re.DOTALL)}
    assert pins["A"] == [f"ANTENNAGATEAREA {(wn1 + wp1) * 0.15:.6f}"]
    assert pins["X"] == [f"ANTENNADIFFAREA {(wn4 + wp4) * 0.325:.6f}"]
    assert pins["A"] == ["ANTENNAGATEAREA 0.261750"] and pins["X"] == ["ANTENNADIFFAREA 0.422500"]
    assert set(pins) == {"A", "X", "VPWR", "VGND", "VPB", "VNB"}


def inner_length(cell, l):
    return restaged(cell, **{f"stage{k}_{member}": {"l": l} for k in (2, 3) for member in ("nfet", "pfet")})


def test_dlygate4_longest_inner_pair_in_ten_sites(tmp_path):
    drawn("yolk_dlygate4", tmp_path, inner_length(load_cell("yolk_dlygate4"), 0.705))
    with pytest.raises(LayoutError, match=r"^yolk_dlygate4: stage3 and stage4 find no place within 10 sites"):
        cells.draw(inner_length(load_cell("yolk_dlygate4"), 0.71), tmp_path / "long.gds")
    assert not (tmp_path / "long.gds").exists()


@pytest.mark.parametrize("l, on_track", [(0.655, True), (0.66, False)])
def test_dlygate4_output_track_holds_the_inner_pair_to_0655(l, on_track, tmp_path):
    """X is stage 4's outer drain column, which moves right with the inner L and leaves track x = 3.91."""
    layout, top = drawn("yolk_dlygate4", tmp_path, inner_length(load_cell("yolk_dlygate4"), l))
    _, hits = covered_crossings(layout, top, 10, texts(layout, top, layers.LI_LABEL)["X"])
    assert bool(hits) == on_track


def test_dlygate4_longest_inner_pair_in_eleven_sites(tmp_path):
    wide = dataclasses.replace(inner_length(load_cell("yolk_dlygate4"), 0.8), sites=11)
    layout, top = drawn("yolk_dlygate4", tmp_path, wide)
    um = lambda value: round(value * 1000)
    for layer, space in ((layers.DIFF, "diff_space"), (layers.POLY, "poly_space"), (layers.NPC, "npc_space"),
                         (layers.LI, "li_space"), (layers.MET1, "met1_space")):
        assert region(layout, top, layer).space_check(um(rule(space))).is_empty(), space


def test_dlygate4_refuses_too_few_sites(tmp_path):
    small = dataclasses.replace(load_cell("yolk_dlygate4"), sites=9)
    with pytest.raises(LayoutError, match=r"^yolk_dlygate4: stage3 and stage4 find no place within 9 sites"):
        cells.draw(small, tmp_path / "small.gds")
    assert not (tmp_path / "small.gds").exists()


@pytest.mark.parametrize("changes, message", [
    ({"stage4_nfet": {"w": 0.5}}, "stage3 and stage4 share a diffusion, so they need equal widths"),
    ({"stage1_pfet": {"w": 1.2}}, "stage1 and stage2 share a diffusion, so they need equal widths"),
    ({"stage4_nfet": {"fingers": 2}, "stage4_pfet": {"fingers": 2}}, "stage4 shares a diffusion, so it is drawn "
                                                                      "with 1 finger, not 2"),
    ({"stage1_pfet": {"l": 0.18}}, "stage1 shares its poly, so its nfet and pfet need equal fingers and l"),
    ({"stage1_nfet": {"w": 0.64}, "stage2_nfet": {"w": 0.64}}, "stage1's nfet_01v8 1 licon per terminal"),
    ({"stage3_pfet": {"w": 0.64}, "stage4_pfet": {"w": 0.64}}, "stage3's pfet_01v8 1 licon per terminal"),
])
def test_dlygate4_refuses_what_it_cannot_draw(changes, message, tmp_path):
    bad = restaged(load_cell("yolk_dlygate4"), **changes)
    with pytest.raises(LayoutError, match=f"^yolk_dlygate4: {re.escape(message)}"):
        cells.draw(bad, tmp_path / "bad.gds")
    assert not (tmp_path / "bad.gds").exists()


@pytest.mark.parametrize("changes", [
    {f"stage{k}_nfet": {"w": 0.65} for k in range(1, 5)},
    {f"stage{k}_nfet": {"w": 0.69} for k in range(1, 5)},
    {**{f"stage{k}_nfet": {"w": template.NFINGER_MAX} for k in range(1, 5)},
     **{f"stage{k}_pfet": {"w": template.PFINGER_MAX} for k in range(1, 5)}},
    {f"stage{k}_pfet": {"w": 0.65} for k in range(1, 5)},
])
def test_dlygate4_fingers_just_inside_draw(changes, tmp_path):
    layout, top = drawn("yolk_dlygate4", tmp_path, restaged(load_cell("yolk_dlygate4"), **changes))
    um = lambda value: round(value * 1000)
    for layer, space in ((layers.LI, "li_space"), (layers.MET1, "met1_space")):
        assert region(layout, top, layer).space_check(um(rule(space))).is_empty(), space


def inner_lengths(text, stages, value):
    for stage in stages:
        for member in ("nfet", "pfet"):
            text = re.sub(rf"(\[{stage}\.{member}\]\nw = [0-9.]+\nl = )[0-9.]+", rf"\g<1>{value}", text)
    return text


INNER = number_text(load_cell("yolk_dlygate4").devices["stage2.nfet"].l)
OTHER = "0.8" if INNER != "0.8" else "0.6"

DELAY_CASES = [
    ("inner pair unequal", lambda text: inner_lengths(text, ["stage3"], OTHER),
     f"yolk_dlygate4.toml: stage3.nfet.l = {OTHER} differs from stage2.nfet.l = {INNER}"),
    ("inner pair too short", lambda text: inner_lengths(text, ["stage2", "stage3"], 0.55),
     "yolk_dlygate4.toml: stage2.nfet.l = 0.55 is outside the long gate length 0.6 to 0.8 um"),
    ("inner pair too long", lambda text: inner_lengths(text, ["stage2", "stage3"], 0.85),
     "yolk_dlygate4.toml: stage2.nfet.l = 0.85 is outside the long gate length 0.6 to 0.8 um"),
    ("stage missing", lambda text: text.replace("[stage4.nfet]", "[stage5.nfet]").replace("[stage4.pfet]", "[stage5.pfet]"),
     "yolk_dlygate4.toml: stage4 is missing"),
    ("width under 0.44", lambda text: re.sub(r"\[stage2\.nfet\]\nw = [0-9.]+", "[stage2.nfet]\nw = 0.435", text),
     "yolk_dlygate4.toml: stage2.nfet.w = 0.435 is under the smallest finger 0.44 um"),
    ("unequal widths in a pair", lambda text: re.sub(r"\[stage4\.pfet\]\nw = [0-9.]+", "[stage4.pfet]\nw = 2.0", text),
     "yolk_dlygate4.toml: stage4.pfet.w = 2 differs from stage3.pfet.w = "),
    ("unknown family", lambda text: text.replace('family = "delay"', 'family = "nokit"'),
     "yolk_dlygate4.toml: family = 'nokit' is not one of"),
]


@pytest.mark.parametrize("edit, message", [case[1:] for case in DELAY_CASES], ids=[case[0] for case in DELAY_CASES])
def test_bad_delay_description_writes_nothing(edit, message, tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in CELL_NAMES:
        shutil.copy(CELLS / f"{name}.toml", folder)
    text = (folder / "yolk_dlygate4.toml").read_text()
    assert edit(text) != text
    (folder / "yolk_dlygate4.toml").write_text(edit(text))
    out, root = tmp_path / "build", tmp_path / "root"
    with pytest.raises(CellError, match=re.escape(message)):
        build(CELL_NAMES, commit=True, folder=folder, out=out, root=root)
    assert not out.exists() and not root.exists()


# the tie

def pin_shapes(layout, top, name):
    where = texts(layout, top, layers.LI_LABEL)[name]
    return region(layout, top, layers.LI).interacting(db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1)))


def test_tie_cross_connections(tmp_path):
    """HI holds the pfet drains and the gates of the nfet and the pull-up, LO the nfet drain
    and XP's gate, in separate li1. The pull-up's gate is its own drain."""
    layout, top = drawn("yolk_conb_1", tmp_path)
    poly, diff = region(layout, top, layers.POLY), region(layout, top, layers.DIFF)
    nwell = region(layout, top, layers.NWELL)
    licons = region(layout, top, layers.LICON)
    gates = poly & diff
    poly_cuts = licons.interacting(poly)
    pieces = diff - poly
    hi, lo = pin_shapes(layout, top, "HI"), pin_shapes(layout, top, "LO")
    assert hi.count() == lo.count() == 1 and (hi & lo).is_empty()

    # gates: HI drives the nfet and the pull-up, LO drives XP
    for pin, nmos, pmos in ((hi, 1, 1), (lo, 0, 1)):
        driven = poly.interacting(poly_cuts.interacting(pin)) & gates
        assert (driven - nwell).count() == nmos and (driven & nwell).count() == pmos

    # drains: both pfet ends on HI, the nfet's on LO
    for pin, nmos, pmos in ((hi, 0, 2), (lo, 1, 0)):
        drains = pieces.interacting(licons.not_interacting(poly).interacting(pin))
        assert (drains - nwell).count() == nmos and (drains & nwell).count() == pmos

    # no poly licon on a rail's li1
    rails = region(layout, top, layers.LI) - hi - lo
    assert poly_cuts.interacting(rails).is_empty()


def test_tie_contacts(tmp_path):
    """Two licons on every poly contact: HI's pad in the band's licon row, LO's stacked in the NMOS band."""
    layout, top = drawn("yolk_conb_1", tmp_path)
    licons = region(layout, top, layers.LICON)
    poly = region(layout, top, layers.POLY)
    poly_cuts = licons.interacting(poly).not_interacting(region(layout, top, layers.DIFF))
    assert poly_cuts.count() == 4
    assert (poly_cuts - region(layout, top, layers.NPC)).is_empty()
    hi, lo = pin_shapes(layout, top, "HI"), pin_shapes(layout, top, "LO")
    row = (round(template.POLYCON_LOW * 1000), round((template.POLYCON_LOW + rule("licon_size")) * 1000))
    assert [(cut.bbox().bottom, cut.bbox().top) for cut in poly_cuts.interacting(hi).each()] == [row, row]
    stacked = [cut.bbox() for cut in poly_cuts.interacting(lo).each()]
    assert len(stacked) == 2 and stacked[0].left == stacked[1].left
    assert max(box.top for box in stacked) < round(template.NDIFF_TOP * 1000)
    diff_cuts = licons.interacting(region(layout, top, layers.DIFF))
    for strip in region(layout, top, layers.LI).each():
        assert diff_cuts.interacting(db.Region(strip)).count() in (0, 2, 4)
    assert diff_cuts.count() == 10


@pytest.mark.parametrize("name", ["HI", "LO"])
def test_tie_pins_have_via_sites(name, tmp_path):
    """A router's mcon on a track crossing lies inside the pin, its met1 clear of the rails."""
    layout, top = drawn("yolk_conb_1", tmp_path)
    pin = pin_shapes(layout, top, name)
    met1 = region(layout, top, layers.MET1)
    cut = round(rule("mcon_size") / 2 * 1000)
    half = round((rule("mcon_size") / 2 + rule("met1_mcon_enclosure_end")) * 1000)
    space = round(rule("met1_space") * 1000)
    sites = []
    for i in range(load_cell("yolk_conb_1").sites):
        for y in template.PIN_TRACKS_Y:
            x, y = round(template.track_x(i) * 1000), round(y * 1000)
            if not (db.Region(db.Box(x - cut, y - cut, x + cut, y + cut)) - pin).is_empty():
                continue
            if (db.Region(db.Box(x - half, y - half, x + half, y + half)).sized(space - 1) & met1).is_empty():
                sites.append((x, y))
    assert sites
    where = texts(layout, top, layers.LI_LABEL)[name]
    assert (where.x, where.y) in sites


def test_tie_has_no_gate_on_a_rail():
    family = FAMILIES["tie"]
    rails = {"VPWR", "VGND", "VPB", "VNB"}
    assert {transistor.gate for transistor in family.transistors} == {"HI", "LO"}
    lines = (ROOT / "schematics" / "yolk_conb_1.spice").read_text().splitlines()
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 3
    for name, drain, gate, source, bulk, *_ in devices:
        assert gate in ("HI", "LO") and source in rails
    # the pull-up is the one device whose gate is its own drain
    assert [name for name, drain, gate, *_ in devices if gate == drain] == ["XU"]


def tie_devices(cell, **changes):
    return {role: dataclasses.replace(device, **changes.get(role.replace(".", "_"), {}))
            for role, device in cell.devices.items()}


@pytest.mark.parametrize("changes, message", [
    ({"nfet": {"fingers": 2}}, "the tie draws one finger per device, not 2, 1 and 1"),
    ({"pull_pfet": {"w": 1.2}}, "pfet and pull.pfet share a diffusion, so they need equal widths"),
    ({"nfet": {"l": 0.18}}, "the tie's gates run in straight columns, so every device needs one length"),
    ({"pfet": {"l": 0.18}, "pull_pfet": {"l": 0.18}}, "the tie's gates run in straight columns"),
    ({"pfet": {"w": 0.64}, "pull_pfet": {"w": 0.64}}, "pfet_01v8 1 licon per terminal on a 0.64 um finger"),
    ({"pfet": {"w": template.PFINGER_MAX + 0.005}, "pull_pfet": {"w": template.PFINGER_MAX + 0.005}},
     "the tie needs fingers of at most"),
    ({"nfet": {"w": template.NFINGER_MAX + 0.005}}, "the tie needs fingers of at most"),
])
def test_tie_refuses_what_it_cannot_draw(changes, message, tmp_path):
    cell = load_cell("yolk_conb_1")
    bad = dataclasses.replace(cell, devices=tie_devices(cell, **changes))
    with pytest.raises(LayoutError, match=f"^yolk_conb_1: {re.escape(message)}"):
        cells.draw(bad, tmp_path / "bad.gds")
    assert not (tmp_path / "bad.gds").exists()


@pytest.mark.parametrize("changes", [
    {"nfet": {"w": 0.65}, "pfet": {"w": 0.65}, "pull_pfet": {"w": 0.65}},
    {"nfet": {"w": template.NFINGER_MAX}, "pfet": {"w": template.PFINGER_MAX},
     "pull_pfet": {"w": template.PFINGER_MAX}},
])
def test_tie_widths_just_inside_draw(changes, tmp_path):
    cell = load_cell("yolk_conb_1")
    layout, top = drawn("yolk_conb_1", tmp_path, dataclasses.replace(cell, devices=tie_devices(cell, **changes)))
    um = lambda value: round(value * 1000)
    for layer, space in ((layers.DIFF, "diff_space"), (layers.POLY, "poly_space"), (layers.NPC, "npc_space"),
                         (layers.LI, "li_space")):
        assert region(layout, top, layer).space_check(um(rule(space))).is_empty(), space


def test_tie_refuses_three_sites(tmp_path):
    """Three sites hold neither this drawing nor two pads of two cuts in the licon row (design review V1)."""
    cell = dataclasses.replace(load_cell("yolk_conb_1"), sites=3)
    with pytest.raises(LayoutError, match=r"^yolk_conb_1: the drawing needs 1\.775 um, 3 sites give 1\.38$"):
        cells.draw(cell, tmp_path / "small.gds")
    assert not (tmp_path / "small.gds").exists()


TIE_CASES = [
    ("pfet missing", "[pfet]\nw = 1.0\nl = 0.15\nfingers = 1\n", "", "yolk_conb_1.toml: pfet is missing"),
    ("pull-up missing", "[pull.pfet]\nw = 1.0\nl = 0.15\nfingers = 1\n", "", "yolk_conb_1.toml: pull is missing"),
    ("nfet under 0.44", "[nfet]\nw = 0.8", "[nfet]\nw = 0.435",
     "yolk_conb_1.toml: nfet.w = 0.435 is under the smallest finger 0.44 um"),
    ("unknown family", "family = \"tie\"", "family = \"nokit\"", "yolk_conb_1.toml: family = 'nokit' is not one of"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in TIE_CASES], ids=[case[0] for case in TIE_CASES])
def test_bad_tie_description_writes_nothing(old, new, message, tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in CELL_NAMES:
        shutil.copy(CELLS / f"{name}.toml", folder)
    text = (folder / "yolk_conb_1.toml").read_text()
    assert old in text
    (folder / "yolk_conb_1.toml").write_text(text.replace(old, new, 1))
    out, root = tmp_path / "build", tmp_path / "root"
    with pytest.raises(CellError, match=re.escape(message)):
        build(CELL_NAMES, commit=True, folder=folder, out=out, root=root)
    assert not out.exists() and not root.exists()


# folded stages and landings

@pytest.mark.parametrize("name", FOLDED)
def test_folded_drains_share_one_met1(name, tmp_path):
    """Every drain column of the last stage lands, through its mcons, on one piece of met1."""
    cell = load_cell(name)
    layout, top = drawn(name, tmp_path)
    last = cell.devices[f"{FAMILIES[cell.family].stages[-1]}.nfet" if FAMILIES[cell.family].stages else "nfet"]
    where = texts(layout, top, layers.LI_LABEL)[FAMILIES[cell.family].outputs[0]]
    mcons = region(layout, top, layers.MCON)
    met1 = region(layout, top, layers.MET1)
    output = met1.interacting(mcons.interacting(region(layout, top, layers.LI).interacting(
        db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1)))))
    assert output.count() == 1
    drains = (region(layout, top, layers.LI) & db.Region(output.bbox())).interacting(mcons & output)
    # two columns, N and P, for each drain of the last stage
    assert drains.count() >= 2 * (last.fingers // 2)


@pytest.mark.parametrize("name", LANDED)
def test_landings_on_track_crossings(name, tmp_path):
    """Each signal pin's label sits on a track crossing that holds a whole mcon inside the pin."""
    assert load_cell(name).landings
    layout, top = drawn(name, tmp_path)
    cut = round(rule("mcon_size") / 2 * 1000)
    tracks_x = {round(template.track_x(i) * 1000) for i in range(load_cell(name).sites)}
    tracks_y = {round(y * 1000) for y in template.PIN_TRACKS_Y}
    for port, where in texts(layout, top, layers.LI_LABEL).items():
        assert where.x in tracks_x and where.y in tracks_y, port
        pin = region(layout, top, layers.LI).interacting(
            db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1)))
        assert (db.Region(db.Box(where.x - cut, where.y - cut, where.x + cut, where.y + cut)) - pin).is_empty(), port


def test_cells_drawn_before_u5_keep_their_pins(tmp_path):
    """Design review U5 left the earlier cells as they are. The same buffer with landings asked
    for holds an mcon on a crossing of its A pad, which the committed one does not."""
    cell = load_cell("yolk_clkbuf_4")
    assert not cell.landings
    cut = round(rule("mcon_size") / 2 * 1000)
    for landings, holds in ((False, False), (True, True)):
        changed = dataclasses.replace(cell, landings=landings, sites=cell.sites + landings)
        layout, top = drawn("yolk_clkbuf_4", tmp_path, changed)
        where = texts(layout, top, layers.LI_LABEL)["A"]
        pin = region(layout, top, layers.LI).interacting(
            db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1)))
        inside = (db.Region(db.Box(where.x - cut, where.y - cut, where.x + cut, where.y + cut)) - pin).is_empty()
        assert inside == holds


# the output joint beside the input pad

BESIDE = ["yolk_clkinv_2", "yolk_clkinv_4", "yolk_clkinv_8"]


def joint_nets(layout, top):
    """A's li and poly, and Y's met1, each found from its label through the cuts."""
    labels = texts(layout, top, layers.LI_LABEL)
    at = lambda where: db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1))
    li = region(layout, top, layers.LI)
    a_li = li.interacting(at(labels["A"]))
    a_poly = region(layout, top, layers.POLY).interacting(region(layout, top, layers.LICON).interacting(a_li))
    y_met1 = region(layout, top, layers.MET1).interacting(
        region(layout, top, layers.MCON).interacting(li.interacting(at(labels["Y"]))))
    assert not (a_li.is_empty() or a_poly.is_empty() or y_met1.is_empty())
    return a_li, a_poly, y_met1


@pytest.mark.parametrize("name", BESIDE)
def test_joint_beside_the_pad(name, tmp_path):
    """Y's met1 stays off A's li. In the gate band it crosses A's poly only on the strip between
    the fingers, once for each drain, and no crossing is taller than the strip (the ties of folded
    drains cross the inner fingers). Drawn over the pad, the same cell's joint covers A's li."""
    cell = load_cell(name)
    assert cell.joint == "beside"
    a_li, a_poly, y_met1 = joint_nets(*drawn(name, tmp_path))
    assert (y_met1 & a_li).is_empty()
    crossings = y_met1 & a_poly
    band = db.Region(db.Box(0, round(template.NDIFF_TOP * 1000), round(template.width(cell.sites) * 1000),
                            round(template.PDIFF_BOTTOM * 1000)))
    assert (crossings & band).count() == cell.devices["nfet"].fingers // 2
    for crossing in crossings.each():
        assert crossing.bbox().height() <= round(rule("poly_width") * 1000)

    over = dataclasses.replace(cell, joint="over")
    a_li, a_poly, y_met1 = joint_nets(*drawn(name, tmp_path, over))
    assert not (y_met1 & a_li).is_empty()


def test_joint_beside_refuses_other_families(tmp_path):
    cell = dataclasses.replace(load_cell("yolk_clkbuf_4"), joint="beside")
    with pytest.raises(ValueError, match="joint = 'beside' is drawn for the inverter family only"):
        cells.draw(cell, tmp_path / "bad.gds")
    assert not (tmp_path / "bad.gds").exists()


# the divider

def divider_cell(sites=None, landings=True, **widths):
    """yolk_clkdiv2 with some widths changed, keyed role_side (keep_p=1.2), and enough sites."""
    cell = load_cell("yolk_clkdiv2")
    devices = dict(cell.devices)
    for key, w in widths.items():
        role, side = key.rsplit("_", 1)
        devices[f"{role}.{side}fet"] = dataclasses.replace(devices[f"{role}.{side}fet"], w=w)
    return dataclasses.replace(cell, devices=devices, sites=sites or cell.sites + 3, landings=landings)


def test_divider_pads_and_contacts(tmp_path):
    """Ten pads of two licons in the pad row, each inside npc and clear of psdm, and two licons or
    more on every contacted terminal."""
    layout, top = drawn("yolk_clkdiv2", tmp_path)
    poly = region(layout, top, layers.POLY)
    diff = region(layout, top, layers.DIFF)
    licons = region(layout, top, layers.LICON)
    poly_cuts = licons.interacting(poly).not_interacting(diff)
    assert poly_cuts.count() == 20
    row = round(template.POLYCON_LOW * 1000)
    assert {cut.bbox().bottom for cut in poly_cuts.each()} == {row}
    assert (poly_cuts - region(layout, top, layers.NPC)).is_empty()
    assert poly_cuts.separation_check(region(layout, top, layers.PSDM), round(rule("polycon_psdm_space") * 1000)).is_empty()
    diff_cuts = licons & diff
    for strip in region(layout, top, layers.LI).each():
        assert diff_cuts.interacting(db.Region(strip)).count() != 1


def test_divider_transistors(tmp_path):
    """26 gates, one per device, with the cell file's widths."""
    cell = load_cell("yolk_clkdiv2")
    layout, top = drawn("yolk_clkdiv2", tmp_path)
    gates = region(layout, top, layers.POLY) & region(layout, top, layers.DIFF)
    nwell = region(layout, top, layers.NWELL)
    widths = sorted(round(gate.bbox().height() / 1000, 3) for gate in gates.each())
    expected = sorted(cell.devices[transistor.role].w for transistor in FAMILIES["divider"].transistors)
    assert widths == expected
    assert (gates & nwell).count() == 13 and (gates - nwell).count() == 13


@pytest.mark.parametrize("widths", [
    {},
    {f"{role}_n": 0.85 for role in divider.ROLES.values()},
    {f"{role}_{side}": 0.65 for role in divider.ROLES.values() for side in "np"},
    {"keep_p": 1.365, "nand_p": 1.365, "pass_p": 1.725, "phase_p": 1.725, "out_p": template.PFINGER_MAX,
     "clock_p": template.PFINGER_MAX},
    {"out_n": 0.85, "keep_n": 0.65, "pass_n": 0.75, "out_p": 1.5, "keep_p": 0.65, "pass_p": 1.2},
])
def test_divider_widths_at_the_limits_draw(widths, tmp_path):
    cell = divider_cell(**widths)
    layout, top = drawn("yolk_clkdiv2", tmp_path, cell)
    gates = region(layout, top, layers.POLY) & region(layout, top, layers.DIFF)
    assert gates.count() == 26
    um = lambda value: round(value * 1000)
    for layer, space in ((layers.DIFF, "diff_space"), (layers.POLY, "poly_space"), (layers.LI, "li_space"),
                         (layers.MET1, "met1_space")):
        assert region(layout, top, layer).space_check(um(rule(space))).is_empty(), space


@pytest.mark.parametrize("widths, message", [
    ({"keep_p": 1.37}, "keep.pfet w = 1.37 um is wider than the 1.365 um that the divider draws for this role"),
    ({"nand_p": 1.37}, "nand.pfet w = 1.37 um is wider than the 1.365 um"),
    ({"pass_p": 1.73}, "pass.pfet w = 1.73 um is wider than the 1.725 um"),
    ({"phase_p": 1.73}, "phase.pfet w = 1.73 um is wider than the 1.725 um"),
    ({"out_p": template.PFINGER_MAX + 0.005}, f"out.pfet w = {template.PFINGER_MAX + 0.005} um is wider than"),
    ({"clock_n": 0.855}, "clock.nfet w = 0.855 um is wider than the 0.85 um"),
    ({"nand_n": 0.645}, "nand.nfet w = 0.645 um holds 1 licon per terminal, and every terminal needs two (at least 0.65 um)"),
    ({"keep_p": 0.645}, "keep.pfet w = 0.645 um holds 1 licon per terminal"),
])
def test_divider_refuses_what_it_cannot_draw(widths, message, tmp_path):
    with pytest.raises(LayoutError, match=f"^yolk_clkdiv2: {re.escape(message)}"):
        cells.draw(divider_cell(**widths), tmp_path / "bad.gds")
    assert not (tmp_path / "bad.gds").exists()


def test_divider_refuses_two_fingers(tmp_path):
    cell = load_cell("yolk_clkdiv2")
    devices = dict(cell.devices, **{"pass.nfet": dataclasses.replace(cell.devices["pass.nfet"], fingers=2)})
    with pytest.raises(LayoutError, match=r"^yolk_clkdiv2: pass\.nfet is drawn as one finger of l = 0\.15 um, not 2 x 0\.15$"):
        cells.draw(dataclasses.replace(cell, devices=devices), tmp_path / "bad.gds")


def test_divider_refuses_too_few_sites(tmp_path):
    cell = load_cell("yolk_clkdiv2")
    cells.draw(cell, tmp_path / "fits.gds")
    small = dataclasses.replace(cell, sites=cell.sites - 1)
    with pytest.raises(LayoutError, match=rf"^yolk_clkdiv2: the drawing needs [0-9.]+ um, {cell.sites - 1} sites give "):
        cells.draw(small, tmp_path / "small.gds")


def test_divider_needs_landings(tmp_path):
    with pytest.raises(LayoutError, match="landings = true"):
        cells.draw(divider_cell(landings=False), tmp_path / "bad.gds")
