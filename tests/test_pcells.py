import klayout.db as db
import pytest

from yolk import layers, template
from yolk.pcells import FetGeometry, PCellError, TapGeometry, ViaStackGeometry, place


def count(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return 0
    region = db.Region(cell.begin_shapes_rec(index))
    return region.merged().count()


def placed(name, params):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    place(layout, top, name, params)
    top.flatten(True)
    return layout, top


# Fet
@pytest.mark.parametrize("w, fingers, per_terminal", [
    (0.65, 1, 2), (0.79, 2, 2), (1.0, 2, 2), (1.01, 3, 3), (2.1, 2, 6),
])
def test_fet_cuts_as_many_as_fit(w, fingers, per_terminal):
    geometry = FetGeometry("nfet_01v8", w, 0.15, fingers)
    assert geometry.contacts == per_terminal
    assert geometry.drawing.cuts() == per_terminal * (fingers + 1)
    layout, top = placed("Fet", {"device": "nfet_01v8", "w": w, "l": 0.15, "fingers": fingers})
    assert count(layout, top, layers.LICON) == per_terminal * (fingers + 1)
    assert count(layout, top, layers.POLY) == fingers


def test_fet_contacted_pitch():
    geometry = FetGeometry("pfet_01v8", 2.1, 0.15, 3)
    lefts = [gate.left for gate in geometry.gates]
    assert [round(b - a, 3) for a, b in zip(lefts, lefts[1:])] == [template.GATE_PITCH] * 2 == [0.47, 0.47]
    assert geometry.end == 0.325
    assert geometry.length == round(2 * 0.325 + 3 * 0.15 + 2 * 0.32, 3)


def test_fet_strap_joins_fingers():
    layout, top = placed("Fet", {"device": "nfet_01v8", "w": 0.79, "l": 0.15, "fingers": 2, "gate_strap": "top"})
    assert count(layout, top, layers.POLY) == 1


def test_fet_fewer_contacts_on_request():
    geometry = FetGeometry("nfet_01v8", 2.1, 0.15, 1, contacts=2)
    assert geometry.drawing.cuts() == 4


@pytest.mark.parametrize("w", [0.435, 0.42, 0.3])
def test_fet_refuses_narrow_finger(w):
    with pytest.raises(PCellError, match="under the smallest finger 0.44"):
        FetGeometry("nfet_01v8", w, 0.15, 1)
    with pytest.raises(PCellError):
        placed("Fet", {"device": "pfet_01v8", "w": w, "l": 0.15, "fingers": 1})


@pytest.mark.parametrize("w, contacts", [(0.44, 0), (0.64, 0), (0.9, 1), (2.1, 1)])
def test_fet_refuses_a_terminal_on_one_licon(w, contacts):
    with pytest.raises(PCellError, match="every contacted terminal needs two, which a finger of 0.65 um holds"):
        FetGeometry("nfet_01v8", w, 0.15, 1, contacts=contacts)
    with pytest.raises(PCellError):
        placed("Fet", {"device": "pfet_01v8", "w": w, "l": 0.15, "fingers": 1, "contacts": contacts})


def test_fet_refuses_contacts_that_do_not_fit():
    FetGeometry("nfet_01v8", 0.65, 0.15, 1, contacts=2)
    with pytest.raises(PCellError, match="do not fit"):
        FetGeometry("nfet_01v8", 0.64, 0.15, 1, contacts=2)


@pytest.mark.parametrize("params, message", [
    ({"device": "nfet_nokit"}, "device"),
    ({"l": 0.14}, "shortest gate"),
    ({"fingers": 0}, "fingers"),
    ({"w": 0.7725}, "grid"),
    ({"gate_strap": "left"}, "gate_strap"),
    ({"contacts": -1}, "contacts"),
])
def test_fet_refuses_bad_parameters(params, message):
    values = {"device": "nfet_01v8", "w": 0.79, "l": 0.15, "fingers": 2}
    values.update(params)
    with pytest.raises(PCellError, match=message):
        FetGeometry(**values)


# Tap
def test_tap_two_licons():
    geometry = TapGeometry("ptap", 0.17, 0.81)
    assert geometry.contacts == 2
    layout, top = placed("Tap", {"type": "ntap", "width": 0.17, "height": 0.81, "contacts": 2})
    assert count(layout, top, layers.LICON) == 2
    assert count(layout, top, layers.TAP) == 1


def test_tap_refuses_contacts_that_do_not_fit():
    TapGeometry("ntap", 0.17, 0.81, contacts=2)
    with pytest.raises(PCellError, match="do not fit"):
        TapGeometry("ntap", 0.17, 0.805, contacts=2)
    with pytest.raises(PCellError, match="tap type"):
        TapGeometry("wtap", 0.17, 0.81)
    with pytest.raises(PCellError, match="cannot hold"):
        TapGeometry("ptap", 0.165, 0.81)


# ViaStack
@pytest.mark.parametrize("bottom, top, rows, columns, cuts", [
    ("li", "met1", 1, 2, 2), ("li", "met1", 2, 3, 6), ("met1", "met2", 1, 2, 2), ("li", "met2", 2, 2, 8),
])
def test_viastack_cuts(bottom, top, rows, columns, cuts):
    geometry = ViaStackGeometry(bottom, top, rows, columns)
    assert geometry.drawing.cuts() == cuts
    layout, cell = placed("ViaStack", {"bottom": bottom, "top": top, "rows": rows, "columns": columns})
    found = count(layout, cell, layers.MCON) + count(layout, cell, layers.VIA)
    assert found == cuts


def test_viastack_enclosures():
    geometry = ViaStackGeometry("li", "met1", 1, 2)
    met1 = geometry.metals["met1"]
    assert met1.height == round(0.17 + 2 * 0.05, 3)
    assert met1.width == round(2 * 0.17 + 0.21 + 2 * 0.08, 3)


def test_viastack_refuses_single_cut_and_bad_layers():
    with pytest.raises(PCellError, match="at least two cuts"):
        ViaStackGeometry("li", "met1", 1, 1)
    with pytest.raises(PCellError, match="no via stack"):
        ViaStackGeometry("met1", "li", 1, 2)


def test_viastack_column_ends_along_y():
    geometry = ViaStackGeometry("li", "met1", 2, 1)
    met1 = geometry.metals["met1"]
    assert met1.width == round(0.17 + 2 * 0.05, 3)
    assert met1.height == round(2 * 0.17 + 0.21 + 2 * 0.08, 3)
