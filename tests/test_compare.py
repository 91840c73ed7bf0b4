import re
from pathlib import Path

import pytest

from yolk import ROOT, compare, template
from yolk.cellspec import shown
from yolk.characterise import decks, reader
from yolk.characterise.decks import Corner
from yolk.compare import CompareError, Entry, Measured, Nearest, Pick
from yolk.spice import model_faults
from yolk.experiment import SIZINGS
from yolk.families import FAMILIES

CASES = Path(__file__).parent / "cases" / "compare"
CELL_CASES = Path(__file__).parent / "cases" / "cells"
EXTRACTED = ROOT / "build" / "extracted"
OUR_LIBERTY = ROOT / "lib" / "yolk_tt_025C_1v80.lib"
KIT_LIBERTY = compare.KIT_LIBERTY

TT = Corner("tt", "tt", 1.8, 25)
SS = Corner("ss", "ss", 1.6, 100)
INVERTER = FAMILIES["inverter"]
BUFFER = FAMILIES["buffer"]
TIE = FAMILIES["tie"]


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# kit area from the LEF

def test_kit_area():
    assert compare.kit_area("testkit__inv_2", CASES / "kit.lef") == pytest.approx(1.38 * 2.72)
    assert compare.kit_area("testkit__inv_20", CASES / "kit.lef") == pytest.approx(9.66 * 2.72)


@pytest.mark.parametrize("name, message", [
    ("testkit__nosize_1", "0 SIZE lines"),
    ("testkit__twice_1", "2 SIZE lines"),
    ("testkit__garbled_1", "cannot read SIZE"),
    ("testkit__inv", "no MACRO of that name"),
    ("nokit", "no MACRO of that name"),
])
def test_kit_area_refuses(name, message):
    with pytest.raises(CompareError, match=message):
        compare.kit_area(name, CASES / "kit.lef")


def test_kit_area_without_the_lef(tmp_path):
    with pytest.raises(CompareError, match="cannot read the kit's LEF"):
        compare.kit_area("testkit__inv_2", tmp_path / "sky130_fd_sc_hd.lef")


# stated loads

@pytest.mark.parametrize("cell, load", [("yolk_inv_2", 0.01), ("yolk_inv_4", 0.02)])
def test_stated_load(cell, load):
    assert compare.stated_load(cell, CASES / "limits.toml") == pytest.approx(load)


@pytest.mark.parametrize("cell, message", [
    ("yolk_inv_8", "0 rows named balance_inv_8"),
    ("yolk_twice", "2 rows named balance_twice"),
    ("yolk_two_loads", "2 stated loads"),
    ("yolk_garbled", "cannot read the stated load '20 fF'"),
])
def test_stated_load_refuses(cell, message):
    with pytest.raises(CompareError, match=message):
        compare.stated_load(cell, CASES / "limits.toml")


def test_stated_loads_of_the_locked_rows():
    assert compare.stated_load("yolk_clkinv_2") == pytest.approx(0.01)
    assert compare.stated_load("yolk_clkinv_4") == pytest.approx(0.02)


# pair list

def test_pairs():
    pairs = compare.entries()
    assert [(ours.name, kit.name) for ours, kit in pairs] == list(compare.PAIRS)
    ours, kit = dict((ours.name, (ours, kit)) for ours, kit in pairs)["yolk_clkinv_4"]
    assert ours.load == kit.load == pytest.approx(compare.stated_load("yolk_clkinv_4"))
    assert ours.family is kit.family is INVERTER
    assert ours.area / (template.SITE_WIDTH * template.HEIGHT) == pytest.approx(round(ours.area / (0.46 * 4.08)))
    assert compare.cell_names(pairs) == [name for pair in compare.PAIRS for name in pair]


def test_pairs_of_cells_being_built():
    """A buffer and a delay gate get their rows' loads, a tie none."""
    buffer, delay, tie = compare.entries([("yolk_clkbuf_4", "sky130_fd_sc_hd__clkbuf_4"),
                                          ("yolk_dlygate4", "sky130_fd_sc_hd__dlygate4sd3_1"),
                                          ("yolk_conb_1", "sky130_fd_sc_hd__conb_1")], CELL_CASES)
    assert buffer[0].load == buffer[1].load == pytest.approx(0.02)
    assert delay[0].load == delay[1].load == pytest.approx(0.01)
    # ten of our sites against the kit's eight of 0.46 x 2.72
    assert (delay[0].area, delay[1].area) == (pytest.approx(10 * 0.46 * 4.08), pytest.approx(8 * 0.46 * 2.72))
    assert tie[0].load is None and tie[1].load is None


@pytest.mark.parametrize("pairs, message", [
    ([("yolk_clkinv_4", "nokit")], "nokit: no MACRO of that name"),
    ([("yolk_clkinv_3", "sky130_fd_sc_hd__clkinv_4")], "yolk_clkinv_3 is none of our cells"),
    ([("sky130_fd_sc_hd__clkinv_4", "yolk_clkinv_4")], "sky130_fd_sc_hd__clkinv_4 is none of our cells"),
    ([("yolk_clkinv_4", "sky130_fd_sc_hd__clkinv_4"), ("yolk_clkinv_4", "sky130_fd_sc_hd__clkinv_2")],
     "yolk_clkinv_4 stands in the pair list more than once"),
    ([], "the pair list is empty"),
])
def test_pairs_refuse(pairs, message):
    with pytest.raises(CompareError, match=message):
        compare.entries(pairs)


def test_pairs_without_the_kit_lef(tmp_path):
    with pytest.raises(CompareError, match="cannot read the kit's LEF"):
        compare.entries(lef=tmp_path / "sky130_fd_sc_hd.lef")


# nearest kit cells

KIT_CASE = CASES / "kit.lib"
CANDIDATES = {"inverter": ("testkit__inv_1", "testkit__inv_2", "testkit__inv_4"), "buffer": ("testkit__buf_4",)}


def pick(rise, capacitance, load=0.02, candidates=CANDIDATES, family=INVERTER, fall=None, liberty=KIT_CASE):
    """The choice for one of our cells with made-up tt figures, of equal input charge on both edges."""
    entry = Entry("yolk_cell_2", family, 5.63, load)
    charge = capacitance * TT.vdd
    measured = {(entry.name, load, "tt"): Measured(rise, rise if fall is None else fall, charge, -charge, 10.0, 0.3)}
    [found] = compare.choose([(entry,)], measured, candidates, liberty)
    return found


def test_choose():
    # inv_2 gives 50 / 40 ps and a rise capacitance of 4.0 fF at every point
    assert pick(42.0, 3.2) == Nearest("yolk_cell_2", 0.02, Pick("testkit__inv_2", pytest.approx(45.0), 42.0),
                                      Pick("testkit__inv_2", pytest.approx(4.0), pytest.approx(3.2)))


def test_choose_takes_our_mean_delay_and_rising_edge():
    entry = Entry("yolk_cell_2", INVERTER, 5.63, 0.02)
    measured = {("yolk_cell_2", 0.02, "tt"): Measured(52.0, 24.0, 6.3, -9.0, 10.0, 0.3)}
    [found] = compare.choose([(entry,)], measured, CANDIDATES, KIT_CASE)
    assert found.drive.ours == pytest.approx(38.0)
    assert found.capacitance.ours == pytest.approx(6.3 / 1.8)


@pytest.mark.parametrize("rise, fall", [(52.0, 24.0), (24.0, 52.0)])
def test_choose_by_the_mean_delay_in_both_orders(rise, fall):
    """A mean of 38 ps lies nearest inv_4 (35 ps into 20 fF), either edge alone nearer inv_2 or inv_1."""
    assert pick(rise, 3.0, fall=fall).drive.cell == "testkit__inv_4"


@pytest.mark.parametrize("candidates", [CANDIDATES, {"inverter": ("testkit__inv_4", "testkit__inv_2", "testkit__inv_1")}])
@pytest.mark.parametrize("delay, capacitance, by_drive, by_capacitance", [
    (42.0, 3.2, "testkit__inv_2", "testkit__inv_2"),
    (38.0, 2.5, "testkit__inv_4", "testkit__inv_1"),
])
def test_choose_in_either_candidate_order(candidates, delay, capacitance, by_drive, by_capacitance):
    found = pick(delay, capacitance, candidates=candidates)
    assert (found.drive.cell, found.capacitance.cell) == (by_drive, by_capacitance)


@pytest.mark.parametrize("delay, chosen", [(57.5, "testkit__inv_1"), (57.49, "testkit__inv_2"), (57.51, "testkit__inv_1")])
def test_drive_just_past_the_tie(delay, chosen):
    """inv_1 gives 70 ps and inv_2 45 ps, so 57.5 ps ties and goes to inv_1, the first listed."""
    assert pick(delay, 3.8).drive.cell == chosen


@pytest.mark.parametrize("capacitance, chosen", [(6.0, "testkit__inv_2"), (5.999, "testkit__inv_2"),
                                                 (6.001, "testkit__inv_4")])
def test_capacitance_just_past_the_tie(capacitance, chosen):
    """inv_2 has 4.0 fF and inv_4 8.0 fF on the rising edge, so 6.0 fF ties and goes to inv_2, the first listed."""
    assert pick(45.0, capacitance).capacitance.cell == chosen


def test_a_tie_goes_to_the_candidate_listed_first():
    found = pick(57.5, 6.0, candidates={"inverter": ("testkit__inv_4", "testkit__inv_2", "testkit__inv_1")})
    assert (found.drive.cell, found.capacitance.cell) == ("testkit__inv_2", "testkit__inv_4")


def test_drive_into_our_load():
    """inv_4 gives 20 ps into 5 fF and 35 ps into 20 fF."""
    assert pick(39.0, 3.8, load=0.005).drive.cell == "testkit__inv_2"
    assert pick(39.0, 3.8, load=0.02).drive.cell == "testkit__inv_4"


def test_a_buffer_takes_buffers_only():
    found = pick(70.0, 1.9, family=BUFFER)
    assert (found.drive.cell, found.capacitance.cell) == ("testkit__buf_4", "testkit__buf_4")
    assert found.drive.figure == pytest.approx(110.0)


def test_choose_skips_cells_without_candidates(tmp_path):
    assert compare.choose([TIE_ENTRIES], {}, CANDIDATES, tmp_path / "kit.lib") == []


@pytest.mark.parametrize("candidate, message", [
    ("nokit", "nokit: 0 cells of that name in the kit's Liberty"),
    ("testkit__twice_1", "testkit__twice_1: 2 cells of that name"),
    ("testkit__garbled_1", "2 values do not fill 2 x 2"),
    ("testkit__nocap_1", "cannot read the rise capacitance of pin A"),
    ("testkit__open_1", "its group in the kit's Liberty .* does not close"),
    ("testkit__buf_4", "0 pin groups named Y"),
])
def test_choose_refuses(candidate, message):
    with pytest.raises(CompareError, match=message):
        pick(42.0, 3.0, candidates={"inverter": ("testkit__inv_2", candidate)})


def test_choose_refuses_a_family_without_candidates():
    with pytest.raises(CompareError, match="yolk_cell_2: no kit cell of the inverter family to choose from"):
        pick(42.0, 3.0, candidates={"inverter": ()})


def test_choose_refuses_a_load_off_the_table():
    with pytest.raises(CompareError, match=r"testkit__inv_1 in the kit's Liberty .*: \(0.03, 0.08\) lies outside"):
        pick(42.0, 3.0, load=0.08)


def test_choose_without_the_kit_liberty(tmp_path):
    with pytest.raises(CompareError, match=r"cannot read the kit's Liberty .*kit.lib \(No such file"):
        pick(42.0, 3.0, liberty=tmp_path / "kit.lib")


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "does not state time_unit 1ns"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "ff");',
     "does not state capacitive_load_unit 1 pf"),
])
def test_choose_refuses_other_units(tmp_path, old, new, message):
    (tmp_path / "kit.lib").write_text(replaced(case("kit.lib"), old, new))
    with pytest.raises(CompareError, match=message):
        pick(42.0, 3.0, liberty=tmp_path / "kit.lib")


def test_candidates_are_the_kits_clock_inverters_and_buffers():
    named = re.findall(r'\bcell\s*\(\s*"?(sky130_fd_sc_hd__clk(?:inv|invlp|buf)_\d+)"?\s*\)', compare.kit_library())
    assert sorted(compare.CANDIDATES["inverter"] + compare.CANDIDATES["buffer"]) == sorted(named)
    assert len(named) == 12
    assert all("__clkbuf_" in name for name in compare.CANDIDATES["buffer"])
    assert not any("__clkbuf_" in name for name in compare.CANDIDATES["inverter"])
    for name in named:
        assert compare.kit_area(name) > 0


def test_with_nearest_adds_each_nearest_cell_once():
    picks = [Nearest("yolk_inv_2", 0.01, Pick("testkit__inv_20", 30.0, 31.0), Pick("testkit__inv_20", 9.0, 8.0))]
    group, ties = compare.with_nearest([(OURS, KIT), TIE_ENTRIES], picks, CASES / "kit.lef")
    assert group == (OURS, KIT, Entry("testkit__inv_20", INVERTER, pytest.approx(9.66 * 2.72), 0.01))
    assert ties == TIE_ENTRIES
    picks = [Nearest("yolk_inv_2", 0.01, Pick("testkit__inv_2", 30.0, 31.0), Pick("testkit__inv_20", 9.0, 8.0))]
    [group, _] = compare.with_nearest([(OURS, KIT), TIE_ENTRIES], picks, CASES / "kit.lef")
    assert [entry.name for entry in group] == ["yolk_inv_2", "testkit__inv_2", "testkit__inv_20"]


def test_cells_lists_every_cell_to_extract(monkeypatch, capsys):
    """Our tt figures made up clear of every tie, against the kit's own Liberty and our locked loads."""
    ours = {"yolk_clkinv_2": (49.3, 3.98), "yolk_clkinv_4": (47.2, 7.6), "yolk_clkinv_8": (47.4, 14.96),
            "yolk_clkbuf_4": (98.2, 3.74), "yolk_clkbuf_16": (119.8, 7.55)}

    def measure(groups, corners, jobs):
        assert [corner.name for corner in corners] == ["tt"]
        assert sorted(entry.name for group in groups for entry in group) == sorted(ours)
        return {(entry.name, entry.load, "tt"): Measured(ours[entry.name][0], ours[entry.name][0],
                                                         ours[entry.name][1] * 1.8, -ours[entry.name][1] * 1.8,
                                                         10.0, 0.3)
                for entry, in groups}

    monkeypatch.setattr(compare, "measure", measure)
    assert compare.main(["--cells"]) == 0
    kit = "sky130_fd_sc_hd__"
    assert capsys.readouterr().out.split() == [
        "yolk_clkinv_2", f"{kit}clkinv_2", f"{kit}clkinv_1",
        "yolk_clkinv_4", f"{kit}clkinv_4", f"{kit}clkinv_8", f"{kit}clkinvlp_4",
        "yolk_clkinv_8", f"{kit}clkinv_16",
        "yolk_clkbuf_4", f"{kit}clkbuf_4", f"{kit}clkbuf_16", f"{kit}clkbuf_8",
        "yolk_clkbuf_16",
        "yolk_dlygate4", f"{kit}dlygate4sd3_1", "yolk_conb_1", f"{kit}conb_1"]


# netlists and decks

def test_pins_in_the_kits_order():
    pins = compare.pins("testkit__inv_2", INVERTER, case("kit_order.spice"), "kit_order.spice")
    assert pins.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert compare.transistors(case("kit_order.spice")) == 2


@pytest.mark.parametrize("name, text, message", [
    ("testkit__inv_2", case("wrong_ports.spice"), "ports B VGND VNB VPB VPWR Y in .* are not those"),
    ("testkit__inv_4", case("kit_order.spice"), "0 subcircuits of that name"),
    ("testkit__inv_2", case("kit_order.spice") * 2, "2 subcircuits of that name"),
])
def test_pins_refuse(name, text, message):
    with pytest.raises(CompareError, match=message):
        compare.pins(name, INVERTER, text, "case")


def test_missing_netlist(tmp_path):
    with pytest.raises(CompareError, match=r"no extracted netlist .* \(run signoff extract first\)"):
        compare.bench("testkit__inv_2", INVERTER, [0.02], tmp_path / "testkit__inv_2.spice", TT)


def kit_bench(corner=TT, loads=(0.02,)):
    return compare.bench("testkit__inv_2", INVERTER, loads, CASES / "kit_order.spice", corner)


def test_bench_deck():
    plan = kit_bench(SS, [0.01])
    deck = plan.deck.splitlines()
    assert deck[0] == "* testkit__inv_2 beside the kit at ss, timing at 10 fF and leakage, generated by yolk.compare"
    assert [line for line in deck if line.startswith((".lib", ".temp", ".end"))] == [
        f'.lib "{compare.MODELS}" ss', ".temp 100", ".endc", ".end"]
    assert "x0 in0 0 0 vpb0 vpwr0 out0 testkit__inv_2" in deck
    # a 50 ps edge from 0 % to 100 %, rising first
    assert "vin0 in0 0 pwl(0 0 0.1n 0 0.15n 1.6 5.6n 1.6 5.65n 0)" in deck
    assert "cl0 out0 0 0.01p" in deck

    # the leakage instances follow the timing instance, and their operating point comes before the transient
    assert "vin1_a in1_a 0 0" in deck and "vin2_a in2_a 0 1.6" in deck
    assert "x1 in1_a 0 0 vpb1 vpwr1 out1_y testkit__inv_2" in deck
    control = deck.index(".control")
    assert deck[control + 1:control + 5] == ["op", "let leak1 = -1.6 * (i(vvpwr1) + i(vvpb1))",
                                             "let leak2 = -1.6 * (i(vvpwr2) + i(vvpb2))",
                                             "print leak1 leak2 out1_y out2_y"]
    assert deck[control + 5].startswith("tran ")
    assert (plan.leakage_names, plan.levels) == (["leak1", "leak2"], [("out1_y", 1.6), ("out2_y", 0.0)])
    assert plan.transistors == 2


def test_bench_runs_every_load_in_one_deck():
    plan = kit_bench(TT, [0.01, 0.04])
    deck = plan.deck.splitlines()
    assert deck[0] == "* testkit__inv_2 beside the kit at tt, timing at 10, 40 fF and leakage, generated by yolk.compare"
    assert "cl0 out0 0 0.01p" in deck and "cl1 out1 0 0.04p" in deck
    assert "x2 in2_a 0 0 vpb2 vpwr2 out2_y testkit__inv_2" in deck
    assert plan.loads == (0.01, 0.04)


def test_one_deck_refuses_decks_of_different_models():
    timing = kit_bench(TT).deck
    with pytest.raises(CompareError, match="load different models, netlists or temperatures"):
        compare.one_deck(timing, timing.replace(".temp 25", ".temp 100"))


def test_bench_includes_the_whole_path(monkeypatch):
    """Each deck runs in its own folder, where a relative include would miss."""
    monkeypatch.chdir(CASES)
    plan = compare.bench("testkit__inv_2", INVERTER, [0.02], "kit_order.spice", TT)
    assert plan.deck.splitlines().count(f'.include "{CASES.resolve() / "kit_order.spice"}"') == 1


# reading the deck's output

def output(timing="timing_good.out", leakage="leakage_good.out"):
    """What ngspice prints for the deck: the operating point, then the transient."""
    return case(leakage) + case(timing)


def test_read():
    """Figures of the good cases, worked from the numbers they hold.

    Edges start at 0.1 ns (input rising) and 5.6 ns, ramps take 0.05 ns and
    each window is 5.5 ns. The inverter's output falls in the first window.
    """
    [(load, measured)] = kit_bench().read(output()).items()
    assert load == 0.02
    assert measured.fall == pytest.approx((0.1705933 - 0.125) * 1e3)
    assert measured.rise == pytest.approx((5.674246 - 5.625) * 1e3)
    assert measured.charge_rise == pytest.approx(13.3913)
    assert measured.charge_fall == pytest.approx(-13.3827)

    # supply charge less standing current x 5.5 ns, times 1.8 V, less 20 fF x 1.8 V squared on the rising output
    window = 5.5e-9
    falling = (-3.377047e-15 - 7.18577e-10 * window) + (4.36431e-16 - 6.15824e-12 * window)
    rising = (4.79974e-14 - 3.91972e-12 * window) + (-4.142148e-16 - 4.08353e-17 * window)
    energy = 1.8 * (falling + rising) - 20e-15 * 1.8 ** 2
    assert measured.energy == pytest.approx(energy * 1e15, rel=1e-6)
    assert measured.energy == pytest.approx(15.549, abs=0.001)
    assert measured.leakage == pytest.approx((0.007055428 + 1.304523) / 2)


@pytest.mark.parametrize("timing, leakage, message", [
    ("timing_missing.out", "leakage_good.out", "testkit__inv_2 at tt: ngspice output lacks p0e1_qin0"),
    ("timing_garbled.out", "leakage_good.out", "p0e0_delay = '1.7O5933e-10', which is not a number"),
    ("timing_error.out", "leakage_good.out", "ngspice reported 3 errors, first: Error: measure  p0e1_delay"),
    ("timing_good.out", "timing_good.out", "lacks leak1, leak2"),
])
def test_read_refuses(timing, leakage, message):
    with pytest.raises(CompareError, match=message):
        kit_bench().read(output(timing, leakage))


@pytest.mark.parametrize("text, message", [(case("leakage_good.out"), "marker 'yolk-figures' 0 times"),
                                           (case("timing_good.out"), "lacks leak1"), ("", "lacks leak1")])
def test_read_without_a_part(text, message):
    with pytest.raises(CompareError, match=message):
        kit_bench().read(text)


@pytest.mark.parametrize("old, new, message", [
    ("p0e0_qin0 = -1.33913e-14", "p0e0_qin0 = 1.33913e-14", "input charge on the rising edge comes out at -13.39"),
    ("p0e1_qin0 = 1.338270e-14", "p0e1_qin0 = -1.338270e-14", "input charge on the falling edge comes out at -13.38"),
    ("p0e1_delay = 5.674246e-09", "p0e1_delay = 5.620000e-09", "rise delay comes out at -5"),
    ("p0e0_delay = 1.705933e-10", "p0e0_delay = 1.250000e-10", "fall delay comes out at 0"),
    ("p0e1_qvpwr0 = -4.79974e-14", "p0e1_qvpwr0 = -3.60000e-14", "switching energy comes out at -6.046"),
])
def test_read_refuses_a_figure_out_of_sign(old, new, message):
    timing = replaced(case("timing_good.out"), old, new)
    with pytest.raises(CompareError, match=message):
        kit_bench().read(case("leakage_good.out") + timing)


def tie_bench(transistors):
    return compare.Bench("testkit__tie_1", TT, transistors, "", ["leak0"], [("out0_hi", 1.8), ("out0_lo", 0.0)])


def test_read_a_tie_of_resistors():
    measured = tie_bench(0).read(case("leakage_tie.out"))
    assert measured == {None: Measured(None, None, None, None, None, 0.0)}


def test_read_refuses_an_output_off_its_level():
    leakage = replaced(case("leakage_tie.out"), "out0_hi = 1.800000e+00", "out0_hi = 1.700000e+00")
    with pytest.raises(CompareError, match="out0_hi: the output stands at 1.7 V, where its function puts it at 1.8 V"):
        tie_bench(0).read(leakage)


def test_read_refuses_zero_leakage_from_transistors():
    with pytest.raises(CompareError, match="leakage of 2 transistors comes out at 0 nW"):
        tie_bench(2).read(case("leakage_tie.out"))


# table and summary

OURS = Entry("yolk_inv_2", INVERTER, 5.6304, 0.01)
KIT = Entry("testkit__inv_2", INVERTER, 3.7536, 0.01)
TIE_ENTRIES = (Entry("yolk_tie_1", TIE, 1.8768, None), Entry("testkit__tie_1", TIE, 3.7536, None))


def made_up():
    return {
        ("yolk_inv_2", 0.01, "tt"): Measured(51.0, 47.0, 7.05, -7.04, 10.4, 0.33),
        ("yolk_inv_2", 0.01, "ss"): Measured(63.75, 70.5, 6.18, -6.17, 9.0, 1.56),
        ("testkit__inv_2", 0.01, "tt"): Measured(40.0, 50.0, 9.92, -9.9, 12.7, 0.0122),
        ("testkit__inv_2", 0.01, "ss"): Measured(60.0, 55.0, 8.65, -8.6, 10.8, 0.0106),
        ("yolk_tie_1", None, "tt"): Measured(None, None, None, None, None, 0.0213),
        ("yolk_tie_1", None, "ss"): Measured(None, None, None, None, None, 0.5),
        ("testkit__tie_1", None, "tt"): Measured(None, None, None, None, None, 0.0),
        ("testkit__tie_1", None, "ss"): Measured(None, None, None, None, None, 0.0),
    }


def rows(text):
    """The table's rows, each a list of its cells' text."""
    found = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            found.append([line[7:]])
        elif line.startswith("     - "):
            found[-1].append(line[7:])
    return found


def test_table():
    text = compare.table([(OURS, KIT), TIE_ENTRIES], made_up())
    assert text.splitlines()[0].startswith(".. generated by yolk.compare")
    header, *body = rows(text)
    assert header == compare.HEADER
    assert body[0] == ["yolk_inv_2", "tt", "10", "51.0", "47.0", "7.05", "10.4", "0.33", "5.63"]
    # the ss rows carry ss over tt of each edge, where the two edges move apart
    assert body[1][3:5] == ["63.8 (1.25 x tt)", "70.5 (1.50 x tt)"]
    assert body[3][3:5] == ["60.0 (1.50 x tt)", "55.0 (1.10 x tt)"]
    assert body[4] == ["yolk_tie_1", "tt"] + ["n/a, no input"] * 5 + ["0.0213", "1.88"]
    assert body[6][7] == "0, no transistor"
    assert len(body) == 8


def test_summary():
    text = compare.summary([(OURS, KIT), TIE_ENTRIES], made_up())
    assert "yolk_inv_2 beside testkit__inv_2, 10 fF load" in text
    # mean of rise and fall: (63.75 + 70.5) / (51 + 47) and (60 + 55) / (40 + 50)
    assert "yolk_inv_2 ss / tt delay: 1.370 (rise 1.250, fall 1.500)" in text
    assert "testkit__inv_2 ss / tt delay: 1.278 (rise 1.500, fall 1.100)" in text
    assert "yolk_tie_1 beside testkit__tie_1, no input" in text
    assert "yolk_tie_1 ss / tt" not in text


NEAREST = [Nearest("yolk_inv_2", 0.01, Pick("testkit__inv_2", 45.0, 49.0), Pick("testkit__inv_2", 3.8, 3.9161))]


def test_table_with_the_nearest_cells():
    text = compare.table([(OURS, KIT)], made_up(), picks=NEAREST)
    assert text.splitlines()[0].endswith("and the kit's tt Liberty")
    header, nearest, bench_header, *body = rows(text)
    assert header == compare.NEAREST_HEADER
    assert nearest == ["yolk_inv_2", "10", "49.00", "testkit__inv_2", "45.00", "3.916", "testkit__inv_2", "3.800"]
    assert bench_header == compare.HEADER
    assert len(body) == 4


def test_summary_with_the_nearest_cells():
    text = compare.summary([(OURS, KIT)], made_up(), picks=NEAREST)
    assert "  nearest by drive: testkit__inv_2, 45.00 ps in the kit's tt Liberty against our 49.00 ps" in text
    assert ("  nearest by input capacitance: testkit__inv_2, 3.800 fF rise capacitance in the kit's tt Liberty against "
            "our 3.916 fF" in text)


# second checks on ngspice

def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{shown(path)} is missing: run `make kit-extract` first")
    return path


def run_cell(entry, tmp_path, corner=TT):
    plan = compare.bench(entry.name, entry.family, [entry.load], netlist(entry.name), corner)
    return compare.run(plan, tmp_path)[entry.load]


def run_pair_cell(name, tmp_path, corner=TT):
    entry = {entry.name: entry for pair in compare.entries() for entry in pair}[name]
    return entry, run_cell(entry, tmp_path, corner)


def liberty_point(library, cell, slew, load):
    """Delays in ps, rise plus fall energy in fJ and pin capacitances in fF at one point."""
    group = library.one("cell", cell)
    tables = reader.arc_tables(library, cell, "Y", "A")
    [power] = [found for found in group.one("pin", "Y").all("internal_power")
               if found.attributes.get("related_pin") == "A"]
    energy = sum(reader.table(child, child.kind).at(slew, load) for child in power.groups
                 if child.kind in ("rise_power", "fall_power"))
    pin = group.one("pin", "A").attributes
    return {"rise": tables["cell_rise"].at(slew, load) * 1e3, "fall": tables["cell_fall"].at(slew, load) * 1e3,
            "energy": energy * 1e3, "rise_capacitance": float(pin["rise_capacitance"]) * 1e3,
            "fall_capacitance": float(pin["fall_capacitance"]) * 1e3, "leakage": group.attributes.get("cell_leakage_power")}


@pytest.mark.ngspice
def test_clkinv_4_against_our_liberty(tmp_path):
    entry, measured = run_pair_cell("yolk_clkinv_4", tmp_path)
    library = reader.parse(OUR_LIBERTY.read_text())
    expected = liberty_point(library, "yolk_clkinv_4", compare.EDGE * decks.SLEW_SHARE, entry.load)
    assert measured.rise == pytest.approx(expected["rise"], rel=0.05)
    assert measured.fall == pytest.approx(expected["fall"], rel=0.05)
    assert measured.energy == pytest.approx(expected["energy"], rel=0.10)
    assert measured.charge_rise == pytest.approx(expected["rise_capacitance"] * TT.vdd, rel=0.10)
    assert -measured.charge_fall == pytest.approx(expected["fall_capacitance"] * TT.vdd, rel=0.10)
    assert measured.leakage == pytest.approx(float(expected["leakage"]), rel=0.05)


@pytest.mark.ngspice
def test_kit_clkinv_4_against_the_kits_liberty(tmp_path):
    entry, measured = run_pair_cell("sky130_fd_sc_hd__clkinv_4", tmp_path)
    library = compare.kit_cell(compare.kit_library(), entry.name, KIT_LIBERTY)
    expected = liberty_point(library, entry.name, compare.EDGE * decks.SLEW_SHARE, entry.load)
    assert measured.rise == pytest.approx(expected["rise"], rel=0.10)
    assert measured.fall == pytest.approx(expected["fall"], rel=0.10)
    assert measured.energy == pytest.approx(expected["energy"], rel=0.10)
    assert measured.charge_rise == pytest.approx(expected["rise_capacitance"] * TT.vdd, rel=0.10)


@pytest.mark.ngspice
def test_nearest_by_capacitance_of_clkinv_4_against_the_kits_liberty(tmp_path):
    """The kit cell that stands nearest yolk_clkinv_4 by input capacitance, on our bench against its own tt Liberty.

    The kit cell nearest yolk_clkinv_8 by drive (clkinv_16) is no such check: on this bench it runs a quarter
    faster than its Liberty says.
    """
    ours, figures = run_pair_cell("yolk_clkinv_4", tmp_path / "ours")
    [nearest] = compare.choose([(ours,)], {(ours.name, ours.load, "tt"): figures})
    kit = Entry(nearest.capacitance.cell, INVERTER, compare.kit_area(nearest.capacitance.cell), ours.load)
    measured = run_cell(kit, tmp_path / "kit")
    library = compare.kit_cell(compare.kit_library(), kit.name, KIT_LIBERTY)
    expected = liberty_point(library, kit.name, compare.EDGE * decks.SLEW_SHARE, kit.load)
    assert expected["rise_capacitance"] == pytest.approx(nearest.capacitance.figure)
    assert measured.rise == pytest.approx(expected["rise"], rel=0.10)
    assert measured.fall == pytest.approx(expected["fall"], rel=0.10)
    assert measured.charge_rise == pytest.approx(expected["rise_capacitance"] * TT.vdd, rel=0.10)


@pytest.mark.ngspice
def test_edges_on_the_unbalanced_inverter(tmp_path):
    """The bench on the experiment's 1 / 1 inverter, where rise / fall is 2.37, at its 27 C."""
    plan = compare.bench("inverter_1_1", INVERTER, [0.02],
                         Path(__file__).parent / "cases" / "characterise" / "inverter_1_1.spice",
                         Corner("tt", "tt", 1.8, 27))
    measured = compare.run(plan, tmp_path)[0.02]
    fall, rise, ratio, charge = SIZINGS[0].published
    assert measured.rise == pytest.approx(rise, rel=0.05)
    assert measured.fall == pytest.approx(fall, rel=0.05)
    assert measured.rise / measured.fall == pytest.approx(ratio, rel=0.05)
    assert measured.charge_rise == pytest.approx(charge, rel=0.05)


# ngspice's model check

FAULTY = Measured(None, None, None, None, None, None, ("Dsub = -0.0586198 is negative", "Pclm = -0.145303 is not positive"))


def test_model_faults_read():
    text = ("Fatal: Dsub = -0.0586198 is negative.\nFatal: Pclm = -0.145303 is not positive.\n"
            "Warning: Pdibl2 = -0.000340201 is negative.\n")
    assert model_faults(text) == ["Dsub = -0.0586198 is negative", "Pclm = -0.145303 is not positive"]
    # one bin refused in every instance that uses it
    assert model_faults(text * 3) == ["Dsub = -0.0586198 is negative", "Pclm = -0.145303 is not positive"]
    assert model_faults("Warning: Eta0 = -0.0149909 is negative.\n") == []
    assert model_faults("") == []


def check_bench(deck):
    return compare.Bench("testkit__inv_2", TT, 1, deck, ["leak0"], [])


@pytest.mark.ngspice
def test_run_marks_a_model_that_the_check_refuses(tmp_path):
    [measured] = compare.run(check_bench(case("bad_model.sp")), tmp_path).values()
    assert measured.faults == ("Dsub = -0.05 is negative",)
    assert measured.rise is None and measured.leakage is None


@pytest.mark.ngspice
def test_run_fails_on_another_ngspice_stop(tmp_path):
    deck = case("bad_model.sp").replace("paramchk=1 dsub=-0.05", "dsub=0.5").replace("vg g 0 1.8", "vg g 0 {undefined}")
    with pytest.raises(CompareError, match="testkit__inv_2 at tt: ngspice"):
        compare.run(check_bench(deck), tmp_path)


def fake_runs(monkeypatch, faulty=None):
    """bench and run replaced: a plan is the cell's name, its loads and its corner, and run answers from made_up."""
    plans = []

    def bench(name, family, loads, netlist, corner):
        plans.append((name, tuple(loads), corner.name))
        return plans[-1]

    def run(plan, folder):
        name, loads, corner = plan
        return {load: FAULTY if name == faulty else made_up()[(name, 0.01, corner)] for load in loads}

    monkeypatch.setattr(compare, "bench", bench)
    monkeypatch.setattr(compare, "run", run)
    return plans


def test_measure_refuses_our_cell_with_a_refused_model(monkeypatch, tmp_path):
    fake_runs(monkeypatch, "yolk_inv_2")
    with pytest.raises(CompareError, match="yolk_inv_2 at tt: ngspice's model check refuses Dsub = -0.0586198"):
        compare.measure([(OURS, KIT)], corners=[TT], out=tmp_path, jobs=1)


def test_measure_keeps_a_kit_cell_with_a_refused_model(monkeypatch, tmp_path):
    fake_runs(monkeypatch, "testkit__inv_2")
    measured = compare.measure([(OURS, KIT)], corners=[TT], out=tmp_path, jobs=1)
    assert measured[("testkit__inv_2", 0.01, "tt")] == FAULTY


def test_measure_runs_a_cell_once_at_every_load(monkeypatch, tmp_path):
    plans = fake_runs(monkeypatch)
    heavy = Entry("yolk_inv_4", INVERTER, 7.5, 0.04)
    groups = [(OURS, KIT), (heavy, Entry("testkit__inv_2", INVERTER, 3.75, 0.04))]
    known = {("yolk_inv_2", 0.01, "tt"): made_up()[("yolk_inv_2", 0.01, "tt")],
             ("yolk_inv_4", 0.04, "tt"): made_up()[("yolk_inv_2", 0.01, "tt")]}
    measured = compare.measure(groups, corners=[TT], out=tmp_path, jobs=1, known=known)
    assert plans == [("testkit__inv_2", (0.01, 0.04), "tt")]
    assert set(measured) == set(known) | {("testkit__inv_2", 0.01, "tt"), ("testkit__inv_2", 0.04, "tt")}


def test_table_and_summary_with_a_refused_model():
    measured = made_up() | {("testkit__inv_2", 0.01, "ss"): FAULTY}
    text = compare.table([(OURS, KIT)], measured)
    body = rows(text)[1:]
    assert body[3] == ["testkit__inv_2", "ss", "10"] + ["not valid, model check"] * 5 + ["3.75"]
    assert "* testkit__inv_2 at ss: Dsub = -0.0586198 is negative, Pclm = -0.145303 is not positive" in text
    summary = compare.summary([(OURS, KIT)], measured)
    assert ("testkit__inv_2 at ss is not valid: ngspice's model check refuses Dsub = -0.0586198 is negative, "
            "Pclm = -0.145303 is not positive") in summary
    assert "yolk_inv_2 ss / tt delay: 1.370" in summary
    assert "testkit__inv_2 ss / tt delay" not in summary
