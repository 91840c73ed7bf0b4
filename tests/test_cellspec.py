from pathlib import Path

import pytest

from yolk.cellspec import CellError, load_cell, number_text
from yolk.families import FAMILIES, MODELS, family, model

CASES = Path(__file__).parent / "cases" / "cells"
INVERTER = (CASES / "yolk_clkinv_4.toml").read_text()


def write(folder, text, name="yolk_clkinv_4"):
    path = folder / f"{name}.toml"
    path.write_bytes(text.encode() if isinstance(text, str) else text)
    return path


def edited(old, new):
    assert old in INVERTER
    return INVERTER.replace(old, new, 1)


# good cells

def test_inverter():
    cell = load_cell("yolk_clkinv_4", CASES)
    assert cell.name == "yolk_clkinv_4"
    assert cell.family == "inverter"
    assert cell.sites == 7
    assert cell.source == "tests/cases/cells/yolk_clkinv_4.toml"
    assert set(cell.devices) == {"nfet", "pfet"}
    nfet, pfet = cell.devices["nfet"], cell.devices["pfet"]
    assert (nfet.model, nfet.w, nfet.l, nfet.fingers) == ("sky130_fd_pr__nfet_01v8", 0.77, 0.15, 2)
    assert (pfet.model, pfet.w, pfet.l, pfet.fingers) == ("sky130_fd_pr__pfet_01v8", 2.12, 0.15, 2)


@pytest.mark.parametrize("name, kind", [("yolk_tap_1", "tap"), ("yolk_fill_1", "fill")])
def test_cells_without_devices(name, kind):
    cell = load_cell(name, CASES)
    assert (cell.family, cell.sites, cell.devices) == (kind, 1, {})


def test_limits_themselves_pass(tmp_path):
    text = INVERTER.replace("w = 0.77 ", "w = 0.44 ").replace("l = 0.15\nfingers = 2\n\n[pfet]",
                                                              "l = 0.15\nfingers = 1\n\n[pfet]")
    write(tmp_path, text)
    cell = load_cell("yolk_clkinv_4", tmp_path)
    assert cell.devices["nfet"].w == 0.44
    assert cell.devices["nfet"].l == 0.15
    assert cell.devices["nfet"].fingers == 1


def test_integer_width_is_a_number(tmp_path):
    write(tmp_path, edited("w = 2.12", "w = 2"))
    assert load_cell("yolk_clkinv_4", tmp_path).devices["pfet"].w == 2.0


# every way a cell file can be wrong

BAD = [
    ("unknown family", "family = \"inverter\"", "family = \"nokit\"", "family"),
    ("family not a string", "family = \"inverter\"", "family = 3", "family"),
    ("family missing", "family = \"inverter\"\n", "", "family is missing"),
    ("sites missing", "sites = 7\n", "", "sites is missing"),
    ("device table missing", "[pfet]\nw = 2.12\nl = 0.15\nfingers = 2\n", "", "pfet is missing"),
    ("extra top key", "sites = 7\n", "sites = 7\ndrive = 4\n", "drive"),
    ("extra device key", "fingers = 2\n\n[pfet]", "fingers = 2\nnf = 2\n\n[pfet]", "nfet.nf"),
    ("width missing", "w = 0.77        # per finger, um\n", "", "nfet.w is missing"),
    ("length missing", "w = 2.12\nl = 0.15\n", "w = 2.12\n", "pfet.l is missing"),
    ("fingers missing", "fingers = 2\n\n[pfet]", "\n[pfet]", "nfet.fingers is missing"),
    ("width a string", "w = 0.77", "w = \"0.77\"", "nfet.w"),
    ("width a boolean", "w = 2.12", "w = true", "pfet.w"),
    ("width not finite", "w = 2.12", "w = nan", "pfet.w"),
    ("length a string", "w = 2.12\nl = 0.15", "w = 2.12\nl = \"0.15\"", "pfet.l"),
    ("no fingers", "fingers = 2\n\n[pfet]", "fingers = 0\n\n[pfet]", "nfet.fingers"),
    ("negative fingers", "fingers = 2\n\n[pfet]", "fingers = -1\n\n[pfet]", "nfet.fingers"),
    ("fractional fingers", "fingers = 2\n\n[pfet]", "fingers = 1.5\n\n[pfet]", "nfet.fingers"),
    ("fingers as float", "fingers = 2\n\n[pfet]", "fingers = 2.0\n\n[pfet]",
     "nfet.fingers = 2.0 must be written as an integer"),
    ("fingers a boolean", "fingers = 2\n\n[pfet]", "fingers = true\n\n[pfet]", "nfet.fingers"),
    ("finger just under", "w = 0.77", "w = 0.435", "nfet.w = 0.435 is under the smallest finger 0.44 um"),
    ("narrow pfet finger", "w = 2.12", "w = 0.4", "pfet.w = 0.4 is under the smallest finger 0.44 um"),
    ("length just under", "w = 2.12\nl = 0.15", "w = 2.12\nl = 0.145", "pfet.l = 0.145 is under"),
    ("width off grid", "w = 0.77", "w = 0.772", "nfet.w = 0.772 is off the 0.005 um grid"),
    ("length off grid", "w = 2.12\nl = 0.15", "w = 2.12\nl = 0.151", "pfet.l = 0.151 is off"),
    ("no sites", "sites = 7", "sites = 0", "sites"),
    ("fractional sites", "sites = 7", "sites = 6.5", "sites"),
    ("sites a string", "sites = 7", "sites = \"7\"", "sites"),
    ("syntax error", "sites = 7", "sites = = 7", "line 3"),
    ("unclosed table", "[pfet]", "[pfet", "line"),
]


@pytest.mark.parametrize("old, new, key", [case[1:] for case in BAD], ids=[case[0] for case in BAD])
def test_bad_cell_file(tmp_path, old, new, key):
    path = write(tmp_path, edited(old, new))
    with pytest.raises(CellError) as error:
        load_cell("yolk_clkinv_4", tmp_path)
    assert str(path) in str(error.value)
    assert key in str(error.value)


def test_device_not_a_table(tmp_path):
    text = INVERTER.replace("sites = 7\n", "sites = 7\npfet = 3\n")
    path = write(tmp_path, text[: text.index("[pfet]")])
    with pytest.raises(CellError, match="pfet must be a table") as error:
        load_cell("yolk_clkinv_4", tmp_path)
    assert str(path) in str(error.value)


def test_device_table_in_a_tap(tmp_path):
    path = write(tmp_path, "family = \"tap\"\nsites = 1\n\n[nfet]\nw = 0.5\nl = 0.15\nfingers = 1\n",
                 "yolk_tap_1")
    with pytest.raises(CellError, match="nfet is not a key") as error:
        load_cell("yolk_tap_1", tmp_path)
    assert str(path) in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(CellError, match="cannot read") as error:
        load_cell("yolk_clkinv_4", tmp_path)
    assert str(tmp_path / "yolk_clkinv_4.toml") in str(error.value)


def test_garbled_file(tmp_path):
    write(tmp_path, b"family = \"inverter\"\n\xff\xfe\x00")
    with pytest.raises(CellError, match="yolk_clkinv_4.toml: is not UTF-8"):
        load_cell("yolk_clkinv_4", tmp_path)


def test_message_names_the_repository_path():
    with pytest.raises(CellError, match="^tests/cases/cells/yolk_nothing.toml: cannot read"):
        load_cell("yolk_nothing", CASES)


# the family table itself

@pytest.mark.parametrize("name", sorted(FAMILIES))
def test_family_is_complete(name):
    kind = FAMILIES[name]
    assert kind.ports[: len(kind.signals)] == kind.signals
    assert kind.supplies in (("VPWR", "VGND"), ("VPWR", "VGND", "VPB", "VNB"))
    assert len(set(kind.ports)) == len(kind.ports)
    assert set(kind.function) == set(kind.outputs)
    assert {model(role) for role in kind.roles} <= set(MODELS.values())
    inner = {transistor.drain for transistor in kind.transistors} - set(kind.ports)
    for transistor in kind.transistors:
        assert transistor.gate in kind.ports or transistor.gate in inner
        assert transistor.bulk in ("VPB", "VNB")
    assert kind.lef_class.startswith("CORE")


def test_inverter_family():
    inverter = family("inverter")
    assert inverter.ports == ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
    assert inverter.function == {"Y": "!A"}
    assert inverter.roles == ("nfet", "pfet")
    assert [inverter.direction(port) for port in ("A", "Y", "VPWR")] == ["input", "output", "inout"]
    assert family("tap").ports == ("VPWR", "VGND")
    assert family("fill").ports == ("VPWR", "VGND", "VPB", "VNB")


def test_buffer_family():
    buffer = family("buffer")
    assert buffer.ports == ("A", "X", "VPWR", "VGND", "VPB", "VNB")
    assert buffer.function == {"X": "A"}
    assert buffer.tables == ("stage1", "stage2")
    assert buffer.stages == ("stage1", "stage2")


def test_tie_family():
    tie = family("tie")
    assert tie.ports == ("HI", "LO", "VPWR", "VGND", "VPB", "VNB")
    assert tie.function == {"HI": "1", "LO": "0"}
    for transistor in tie.transistors:
        assert transistor.gate not in tie.supplies


def test_unknown_family_name():
    with pytest.raises(KeyError, match="nokit"):
        family("nokit")


@pytest.mark.parametrize("value, text", [(0.77, "0.77"), (2.12, "2.12"), (0.1 + 0.2, "0.3"),
                                         (1.0, "1"), (0.445, "0.445"), (-0.0, "0")])
def test_number_text(value, text):
    assert number_text(value) == text


# staged families

BUFFER = (CASES / "yolk_clkbuf_4.toml").read_text()


def test_buffer():
    cell = load_cell("yolk_clkbuf_4", CASES)
    assert cell.family == "buffer"
    assert set(cell.devices) == {"stage1.nfet", "stage1.pfet", "stage2.nfet", "stage2.pfet"}
    last = cell.devices["stage2.pfet"]
    assert (last.model, last.w, last.l, last.fingers) == ("sky130_fd_pr__pfet_01v8", 1.9, 0.15, 2)
    assert cell.devices["stage1.nfet"].model == "sky130_fd_pr__nfet_01v8"


def test_tie():
    cell = load_cell("yolk_conb_1", CASES)
    assert (cell.family, cell.sites, set(cell.devices)) == ("tie", 4, {"nfet", "pfet", "pull.pfet"})
    assert cell.devices["pull.pfet"].model == "sky130_fd_pr__pfet_01v8"


BAD_BUFFER = [
    ("stage missing", "[stage2.nfet]\nw = 0.8\nl = 0.15\nfingers = 2\n\n[stage2.pfet]\nw = 1.9\nl = 0.15\nfingers = 2\n",
     "", "stage2 is missing"),
    ("stage device missing", "[stage1.pfet]\nw = 1.0\nl = 0.15\nfingers = 1\n", "", "stage1.pfet is missing"),
    ("stage not a table", "sites = 6\n", "sites = 6\nstage3 = 1\n", "stage3 is not a key"),
    ("stage a number", "[stage1.nfet]\nw = 0.44\nl = 0.15\nfingers = 1\n\n[stage1.pfet]\nw = 1.0\nl = 0.15\nfingers = 1\n",
     "stage1 = 2\n", "stage1 must be a table"),
    ("width just under", "w = 0.44", "w = 0.435", "stage1.nfet.w = 0.435 is under the smallest finger 0.44 um"),
    ("extra stage key", "[stage1.nfet]\n", "[stage1.nmos]\nw = 1\n\n[stage1.nfet]\n", "stage1.nmos is not a key"),
    ("unknown family", "family = \"buffer\"", "family = \"nokit\"", "family = 'nokit' is not one of"),
    ("flat device table", "[stage1.nfet]", "[nfet]\nw = 1\n\n[stage1.nfet]", "nfet is not a key"),
]


@pytest.mark.parametrize("old, new, key", [case[1:] for case in BAD_BUFFER], ids=[case[0] for case in BAD_BUFFER])
def test_bad_buffer_file(tmp_path, old, new, key):
    assert old in BUFFER
    path = write(tmp_path, BUFFER.replace(old, new, 1), "yolk_clkbuf_4")
    with pytest.raises(CellError) as error:
        load_cell("yolk_clkbuf_4", tmp_path)
    assert str(path) in str(error.value)
    assert key in str(error.value)


@pytest.mark.parametrize("old, new, key", [
    ("w = 0.8", "w = 0.435", "nfet.w = 0.435 is under the smallest finger 0.44 um"),
    ("[pfet]\nw = 1.0\nl = 0.15\nfingers = 1\n", "", "pfet is missing"),
    ("[pull.pfet]\nw = 1.0\nl = 0.15\nfingers = 1\n", "", "pull is missing"),
    ("[pull.pfet]", "[pull.nfet]\nw = 1\nl = 0.15\nfingers = 1\n\n[pull.pfet]", "pull.nfet is not a key"),
    ("family = \"tie\"", "family = \"nokit\"", "family = 'nokit' is not one of"),
    ("[nfet]", "[stage1.nfet]\nw = 1\n\n[nfet]", "stage1 is not a key"),
])
def test_bad_tie_file(tmp_path, old, new, key):
    text = (CASES / "yolk_conb_1.toml").read_text()
    assert old in text
    path = write(tmp_path, text.replace(old, new, 1), "yolk_conb_1")
    with pytest.raises(CellError) as error:
        load_cell("yolk_conb_1", tmp_path)
    assert str(path) in str(error.value)
    assert key in str(error.value)


# the delay family: one long gate length for the inner pair, equal widths in each pair

DELAY = (CASES / "yolk_dlygate4.toml").read_text()


def test_delay_family():
    delay = family("delay")
    assert delay.ports == ("A", "X", "VPWR", "VGND", "VPB", "VNB")
    assert delay.function == {"X": "A"}
    assert delay.stages == ("stage1", "stage2", "stage3", "stage4")
    assert delay.long_stages == ("stage2", "stage3") and delay.long_length == (0.6, 0.8)
    chain = [(t.gate, t.drain) for t in delay.transistors if t.role.endswith("nfet")]
    assert chain == [("A", "S1"), ("S1", "S2"), ("S2", "S3"), ("S3", "X")]


def test_delay():
    cell = load_cell("yolk_dlygate4", CASES)
    assert (cell.family, cell.sites) == ("delay", 10)
    assert [cell.devices[f"stage{k}.nfet"].l for k in range(1, 5)] == [0.15, 0.65, 0.65, 0.15]
    assert cell.devices["stage3.pfet"].w == cell.devices["stage4.pfet"].w == 0.9


def delay_case(*edits):
    text = DELAY
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    return text


@pytest.mark.parametrize("low, high", [(0.6, 0.6), (0.8, 0.8)])
def test_delay_inner_length_at_each_limit(tmp_path, low, high):
    text = DELAY.replace("l = 0.65", f"l = {low}", 2).replace("l = 0.65", f"l = {high}", 2)
    write(tmp_path, text, "yolk_dlygate4")
    assert load_cell("yolk_dlygate4", tmp_path).devices["stage3.pfet"].l == high


BAD_DELAY = [
    ("inner length just under", [("l = 0.65", "l = 0.595")] * 4,
     "stage2.nfet.l = 0.595 is outside the long gate length 0.6 to 0.8 um"),
    ("inner length just over", [("l = 0.65", "l = 0.805")] * 4,
     "stage2.nfet.l = 0.805 is outside the long gate length 0.6 to 0.8 um"),
    ("stage 3 over, stage 2 inside", [("[stage3.nfet]\nw = 0.5\nl = 0.65", "[stage3.nfet]\nw = 0.5\nl = 0.85")],
     "stage3.nfet.l = 0.85 is outside"),
    ("stage 3 longer", [("[stage3.nfet]\nw = 0.5\nl = 0.65", "[stage3.nfet]\nw = 0.5\nl = 0.7"),
                        ("[stage3.pfet]\nw = 0.9\nl = 0.65", "[stage3.pfet]\nw = 0.9\nl = 0.7")],
     "stage3.nfet.l = 0.7 differs from stage2.nfet.l = 0.65"),
    ("stage 2 longer", [("[stage2.nfet]\nw = 0.44\nl = 0.65", "[stage2.nfet]\nw = 0.44\nl = 0.7"),
                        ("[stage2.pfet]\nw = 1.0\nl = 0.65", "[stage2.pfet]\nw = 1.0\nl = 0.7")],
     "stage3.nfet.l = 0.65 differs from stage2.nfet.l = 0.7"),
    ("pfet of the inner pair shorter", [("[stage2.pfet]\nw = 1.0\nl = 0.65", "[stage2.pfet]\nw = 1.0\nl = 0.6")],
     "stage2.pfet.l = 0.6 differs from stage2.nfet.l = 0.65"),
    ("stage missing", [("[stage3.nfet]\nw = 0.5\nl = 0.65\nfingers = 1\n\n[stage3.pfet]\nw = 0.9\nl = 0.65\nfingers = 1\n",
                        "")], "stage3 is missing"),
    ("width under the smallest finger", [("[stage2.nfet]\nw = 0.44", "[stage2.nfet]\nw = 0.435")],
     "stage2.nfet.w = 0.435 is under the smallest finger 0.44 um"),
    ("wider nfet in a pair", [("[stage4.nfet]\nw = 0.5", "[stage4.nfet]\nw = 0.505")],
     "stage4.nfet.w = 0.505 differs from stage3.nfet.w = 0.5"),
    ("narrower pfet in a pair", [("[stage2.pfet]\nw = 1.0", "[stage2.pfet]\nw = 0.995")],
     "stage2.pfet.w = 0.995 differs from stage1.pfet.w = 1"),
    ("unknown family", [("family = \"delay\"", "family = \"nokit\"")], "family = 'nokit' is not one of"),
]


@pytest.mark.parametrize("edits, key", [case[1:] for case in BAD_DELAY], ids=[case[0] for case in BAD_DELAY])
def test_bad_delay_file(tmp_path, edits, key):
    path = write(tmp_path, delay_case(*edits), "yolk_dlygate4")
    with pytest.raises(CellError) as error:
        load_cell("yolk_dlygate4", tmp_path)
    assert str(path) in str(error.value)
    assert key in str(error.value)


@pytest.mark.parametrize("value, landings", [("true", True), ("false", False)])
def test_landings(tmp_path, value, landings):
    text = INVERTER.replace("sites = 7\n", f"sites = 7\nlandings = {value}\n")
    write(tmp_path, text, "yolk_clkinv_4")
    assert load_cell("yolk_clkinv_4", tmp_path).landings is landings
    assert load_cell("yolk_clkinv_4", CASES).landings is False


@pytest.mark.parametrize("value", ['"yes"', "1"])
def test_landings_must_be_true_or_false(tmp_path, value):
    write(tmp_path, INVERTER.replace("sites = 7\n", f"sites = 7\nlandings = {value}\n"), "yolk_clkinv_4")
    with pytest.raises(CellError, match="landings = .* must be true or false"):
        load_cell("yolk_clkinv_4", tmp_path)


@pytest.mark.parametrize("value, joint", [('"over"', "over"), ('"beside"', "beside")])
def test_joint(tmp_path, value, joint):
    write(tmp_path, INVERTER.replace("sites = 7\n", f"sites = 7\njoint = {value}\n"), "yolk_clkinv_4")
    assert load_cell("yolk_clkinv_4", tmp_path).joint == joint
    assert load_cell("yolk_clkinv_4", CASES).joint == "over"


@pytest.mark.parametrize("value", ['"Beside"', '"around"', '""', "1", "true", '["beside"]'])
def test_garbled_joint(tmp_path, value):
    path = write(tmp_path, INVERTER.replace("sites = 7\n", f"sites = 7\njoint = {value}\n"), "yolk_clkinv_4")
    with pytest.raises(CellError, match="joint = .* is not one of over, beside") as error:
        load_cell("yolk_clkinv_4", tmp_path)
    assert str(path) in str(error.value)
