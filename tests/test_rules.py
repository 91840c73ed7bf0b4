import dataclasses
from fractions import Fraction
from pathlib import Path

import pytest

from yolk import rules
from yolk.kitrules import Kit, KitError

CASES = Path(__file__).parent / "cases" / "rules"
TABLE = rules.load()

FAKE_VALUES = {
    "nwell_width": "0.84",
    "licon_gate_space": "0.055",
    "li_area": "0.0561",
    "npc_polycon_enclosure": "0.1",
    "npc_width": "0.27",
    "nsdm_space": "0.38",
    "met2_via_enclosure": "0.055",
    "via_size": "0.15",
    "met1_via_enclosure": "0.055",
    "via_space": "0.17",
    "met1_via_enclosure_end": "0.085",
}


@pytest.fixture(scope="module")
def installed():
    return Kit.installed()


@pytest.fixture(scope="module")
def fake():
    return Kit(CASES / "fake.tech", CASES / "fake.drc")


@pytest.fixture(scope="module")
def fake_table():
    return rules.load(CASES / "fake.toml")


def changed(table, name, **fields):
    return dataclasses.replace(table[name], **fields)


# real table against the installed kit

@pytest.mark.parametrize("name", TABLE)
def test_table_against_kit(installed, name):
    rule = TABLE[name]
    kit = installed.check(rule, TABLE)
    assert Fraction(repr(rule.value)) >= kit
    assert abs(rule.value - (float(kit) + rule.margin)) <= 1e-9


def test_kit_licon11_needs_its_line(installed):
    rule = changed(TABLE, "licon_gate_space", line=None)
    with pytest.raises(KitError, match="several lines"):
        installed.value(rule, TABLE)


def test_missing_pdk_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match=r"nokit.*sky130A\.tech: cannot read it for nwell\.1"):
        Kit.installed().value(TABLE["nwell_width"])


# rules that neither deck holds as drawn (design review S1 and T4)

PERIPHERY = "SkyWater SKY130 PDK documentation, Periphery rules"


def test_periphery_entries_state_the_document():
    """The kit values as the periphery rule table states them, and each of ours kit + margin."""
    stated = {name: (rule.kit, rule.kit_value) for name, rule in TABLE.items() if rule.source == "periphery"}
    assert stated == {"polycon_psdm_space": ("licon.9", 0.11), "psdm_pdiff_enclosure": ("psdm.5a", 0.125)}
    for name in stated:
        rule = TABLE[name]
        assert rule.document == PERIPHERY
        assert Fraction(repr(rule.value)) == Fraction(repr(rule.kit_value)) + Fraction(repr(rule.margin))


def test_periphery_pair_adds_up_to_magic(installed):
    magic = installed.value(TABLE["polycon_pdiff_space"])
    assert magic == Fraction("0.235")
    pair = [installed.check(TABLE[name], TABLE) for name in ("polycon_psdm_space", "psdm_pdiff_enclosure")]
    assert sum(pair) == magic


def test_periphery_wrong_pair_fails(installed):
    wrong = rules.load(CASES / "periphery_wrong_pair.toml")
    magic = installed.value(TABLE["polycon_pdiff_space"])
    assert sum(Fraction(repr(rule.kit_value)) for rule in wrong.values()) > magic
    for rule in wrong.values():
        with pytest.raises(KitError, match=r"add up to 0\.255, but Magic holds 0\.235"):
            installed.check(rule, wrong)


def test_periphery_value_off_its_margin_fails(installed):
    rule = changed(TABLE, "polycon_psdm_space", value=0.14)
    with pytest.raises(KitError, match="plus the margin"):
        installed.check(rule, TABLE)


@pytest.mark.parametrize("kit_value", [0.105, 0.115])
def test_periphery_one_value_off_fails(installed, kit_value):
    table = dict(TABLE)
    table["polycon_psdm_space"] = changed(TABLE, "polycon_psdm_space", kit_value=kit_value,
                                          value=round(kit_value + 0.02, 3))
    for name in ("polycon_psdm_space", "psdm_pdiff_enclosure"):
        with pytest.raises(KitError, match="but Magic holds 0.235"):
            installed.check(table[name], table)


def test_periphery_partner_missing_fails(installed):
    table = {name: rule for name, rule in TABLE.items() if name != "psdm_pdiff_enclosure"}
    with pytest.raises(KitError, match="needs psdm.5a, which no entry"):
        installed.value(table["polycon_psdm_space"], table)


def test_periphery_partner_without_kit_value_fails(installed):
    table = dict(TABLE)
    table["psdm_pdiff_enclosure"] = changed(TABLE, "psdm_pdiff_enclosure", source="magic", kit_value=None)
    with pytest.raises(KitError, match="states no kit_value"):
        installed.value(table["polycon_psdm_space"], table)


def test_periphery_form_magic_does_not_hold_fails(installed):
    rule = changed(TABLE, "polycon_psdm_space", form="licon.9 + nokit.5a")
    with pytest.raises(KitError, match="holds no rule"):
        installed.value(rule, TABLE)


# reading the fake kit

@pytest.mark.parametrize("tech", ["fake.tech", "centimicron.tech"])
def test_fake_values(tech, fake_table):
    kit = Kit(CASES / tech, CASES / "fake.drc")
    assert set(fake_table) == set(FAKE_VALUES)
    for name, rule in fake_table.items():
        assert kit.value(rule, fake_table) == Fraction(FAKE_VALUES[name]), name
        kit.check(rule, fake_table)


@pytest.mark.parametrize("name", ["nwell_width", "li_area", "npc_polycon_enclosure",
                                  "npc_width", "via_space", "met1_via_enclosure"])
def test_at_kit_passes_below_fails(fake, fake_table, name):
    kit = float(Fraction(FAKE_VALUES[name]))
    fake.check(changed(fake_table, name, margin=0.0, value=kit), fake_table)
    below = changed(fake_table, name, margin=0.0, value=kit - 0.001)
    with pytest.raises(KitError, match="below the kit"):
        fake.check(below, fake_table)


def test_value_off_its_margin_fails(fake, fake_table):
    with pytest.raises(KitError, match="plus the margin"):
        fake.check(changed(fake_table, "nwell_width", value=0.9))


# several lines under one identifier

def test_several_lines_without_line_fail(fake, fake_table):
    with pytest.raises(KitError, match=r"licon\.11 .*several lines"):
        fake.value(changed(fake_table, "licon_gate_space", line=None))
    with pytest.raises(KitError, match=r"m2\.4 .*several lines"):
        fake.value(changed(fake_table, "met2_via_enclosure", line=None))


def test_line_picks_one(fake, fake_table):
    sonos = changed(fake_table, "licon_gate_space", line="Diffusion contact to SONOS gate")
    assert fake.value(sonos) == Fraction("0.075")
    core = changed(fake_table, "met2_via_enclosure", line="min. m2 enclosure of via inside areaid:core")
    assert fake.value(core) == Fraction("0.045")


def test_line_that_nothing_reads_fails(fake, fake_table):
    rule = changed(fake_table, "licon_gate_space", line="Diffusion contact to nokit gate")
    with pytest.raises(KitError, match="no line of licon.11"):
        fake.value(rule)


# contact forms

@pytest.mark.parametrize("form, problem", [
    ("via.2 + 2 * via.4a", "holds no rule"),
    ("via.2 - via.4a", "holds no rule"),
    ("via.1a + 2 * via.4a", "does not hold via.2"),
    ("via.2 -- 2 via.4a", "cannot parse form"),
])
def test_wrong_form_fails(fake, fake_table, form, problem):
    with pytest.raises(KitError, match=problem):
        fake.value(changed(fake_table, "via_space", form=form), fake_table)


def test_form_without_its_cut_fails(fake, fake_table):
    with pytest.raises(KitError, match="needs via.1a"):
        fake.value(fake_table["via_space"], {name: rule for name, rule in fake_table.items()
                                             if name != "via_size"})


def test_forms_that_refer_to_each_other_fail(fake, fake_table):
    table = dict(fake_table)
    table["via_size"] = changed(fake_table, "via_size", kit="via.1a", source="magic",
                                form="via.1a + 2 * via.4a")
    with pytest.raises(KitError, match="refer to each other"):
        fake.value(table["via_space"], table)


def test_form_on_deck_fails(fake, fake_table):
    rule = changed(fake_table, "via_space", source="klayout")
    with pytest.raises(KitError, match="contact form is Magic's"):
        fake.value(rule, fake_table)


# identifiers and lines the sources do not hold or cannot give

@pytest.mark.parametrize("name, fields, problem", [
    ("nwell_width", {"kit": "nokit"}, "holds no rule nokit"),
    ("npc_width", {"kit": "nokit"}, "holds no rule nokit"),
    ("npc_width", {"kit": "npc.2"}, "holds no rule npc.2"),
    ("npc_polycon_enclosure", {"line": "layer nokit pc"}, "holds no 'layer nokit pc'"),
    ("npc_polycon_enclosure", {"line": None}, "must name the layer statement"),
])
def test_identifier_not_held_fails(fake, fake_table, name, fields, problem):
    with pytest.raises(KitError, match=problem):
        fake.value(changed(fake_table, name, **fields))


@pytest.mark.parametrize("name, fields, problem", [
    ("nwell_width", {"kit": "via2.1a"}, "cannot parse '28O'"),
    ("nwell_width", {"kit": "via.1b"}, "cannot read a value from a rect_only rule"),
    ("nwell_width", {"kit": "nwell.1", "kind": "area"}, "wants an area"),
    ("li_area", {"kind": "width"}, "wants a distance"),
    ("npc_width", {"kit": "via.1a"}, "cannot read one value"),
])
def test_unreadable_line_fails(fake, fake_table, name, fields, problem):
    with pytest.raises(KitError, match=problem):
        fake.value(changed(fake_table, name, **fields))


def test_drc_style_without_scalefactor_fails(tmp_path, fake_table):
    text = (CASES / "fake.tech").read_text().replace(" scalefactor 10\n", "")
    (tmp_path / "noscale.tech").write_text(text)
    kit = Kit(tmp_path / "noscale.tech", CASES / "fake.drc")
    with pytest.raises(KitError, match="states no scalefactor"):
        kit.value(fake_table["nwell_width"])


# missing sources

def test_missing_tech_file_fails(tmp_path, fake_table):
    kit = Kit(tmp_path / "nokit.tech", CASES / "fake.drc")
    with pytest.raises(KitError, match=r"nokit\.tech: cannot read it for nwell\.1"):
        kit.value(fake_table["nwell_width"])


def test_missing_deck_fails(tmp_path, fake_table):
    kit = Kit(CASES / "fake.tech", tmp_path / "nokit.drc")
    with pytest.raises(KitError, match=r"nokit\.drc: cannot read it for npc\.1"):
        kit.value(fake_table["npc_width"])


# garbled table entries

@pytest.mark.parametrize("case, problem", [
    ("missing_key.toml", "missing margin"),
    ("non_number.toml", "value must be a number"),
    ("unknown_kind.toml", "kind 'overlap' is not one of"),
    ("periphery_no_kit_value.toml", "a periphery rule needs kit_value"),
    ("kit_value_on_magic.toml", "kit_value belongs to a periphery rule only"),
])
def test_garbled_table_fails(case, problem):
    with pytest.raises(rules.RuleError, match=problem):
        rules.load(CASES / case)
