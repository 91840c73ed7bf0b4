import math
from pathlib import Path

import pytest

from yolk import ROOT, compare_divider
from yolk.characterise.decks import Corner
from yolk.compare import CompareError
from yolk.compare_divider import Cell, Measured, Step, Toggle
from yolk.spice import SpiceError, figures, run_deck

CASES = Path(__file__).parent / "cases" / "divider"
BENCHES = ROOT / "benches"
KIT_NETLIST = ROOT / "build" / "extracted" / f"{compare_divider.KIT_CELL}.spice"

TT = Corner("tt", "tt", 1.8, 25)
SS = Corner("ss", "ss", 1.6, 100)
LOAD = 0.01


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# the kit flop as a divider

def test_kit_wrapper_takes_ports_by_name():
    wrapper = compare_divider.kit_wrapper(case("kit_flop.spice"), "kit_flop.spice").splitlines()
    assert wrapper == [".subckt dfrbp_1_divider CLK RESET_B Q VPWR VGND VPB VNB",
                       "xkit CLK QN RESET_B VGND VNB VPB VPWR Q QN sky130_fd_sc_hd__dfrbp_1",
                       ".ends dfrbp_1_divider"]


@pytest.mark.parametrize("text, message", [
    (replaced(case("kit_flop.spice"), "Q Q_N", "Q"), "are not those of a flop"),
    (replaced(case("kit_flop.spice"), "RESET_B", "SET_B"), "are not those of a flop"),
    (replaced(case("kit_flop.spice"), "sky130_fd_sc_hd__dfrbp_1", "nokit__dfrbp_1"), "0 subcircuits"),
    (case("kit_flop.spice") * 2, "2 subcircuits"),
])
def test_kit_wrapper_refuses(text, message):
    with pytest.raises(CompareError, match=message):
        compare_divider.kit_wrapper(text, "kit_flop.spice")


# decks

def ours():
    return Cell("yolk_clkdiv2", CASES / "divider.spice", 1.0)


def kit():
    return Cell(compare_divider.KIT_CELL, CASES / "kit_flop.spice", 1.0,
                compare_divider.kit_wrapper(case("kit_flop.spice"), "kit_flop.spice"))


def test_deck_of_our_cell():
    bench = (BENCHES / "toggle_clkdiv2.sp").read_text()
    lines = compare_divider.deck(bench, ours(), SS, LOAD).splitlines()
    assert lines[0] == bench.splitlines()[0]
    assert lines[1:3] == [f'.lib "{compare_divider.MODELS}" ss', f'.include "{(CASES / "divider.spice").resolve()}"']
    assert ".temp 100" in lines and ".param vdd=1.6 cload=1e-14" in lines
    assert "xdut CLK RESET_B Q VPWR VGND VPB VNB yolk_clkdiv2" in lines


def test_deck_of_the_kit_cell():
    bench = (BENCHES / "balance_clkdiv2.sp").read_text()
    lines = compare_divider.deck(bench, kit(), TT, 0.02).splitlines()
    assert "xdut CLK RESET_B Q VPWR VGND VPB VNB dfrbp_1_divider" in lines
    assert lines.index(".ends dfrbp_1_divider") < lines.index("xdut CLK RESET_B Q VPWR VGND VPB VNB dfrbp_1_divider")
    assert ".param vdd=1.8 cload=2e-14" in lines


@pytest.mark.parametrize("old, new, cell, message", [
    ("* Balance", "Balance", ours, "no title line"),
    (".param vdd=1.8 cload=10f", ".param vdd=1.8", ours, "0 lines '.param vdd=... cload=...'"),
    ("yolk_clkdiv2\n", "nokit\n", kit, "0 instances of yolk_clkdiv2"),
])
def test_deck_refuses(old, new, cell, message):
    bench = replaced((BENCHES / "balance_clkdiv2.sp").read_text(), old, new)
    with pytest.raises(CompareError, match=message):
        compare_divider.deck(bench, cell(), TT, LOAD)


# reading the toggle bench

def test_read_toggle():
    toggle = compare_divider.read_toggle(case("toggle_good.out"))
    assert toggle.fmax_mhz == 2500
    assert [step.mhz for step in toggle.steps] == [500, 630, 800, 1000, 1250, 1600, 2000, 2500, 3150]
    assert toggle.failing.levels == (0, 0, 1, 1, 0, 0, 0, 1, 1, 0, 0)


def test_read_toggle_that_divides_at_no_step():
    toggle = compare_divider.read_toggle(case("toggle_none.out"))
    assert toggle.fmax_mhz is None
    assert toggle.steps == (Step(500, (0,) * 11),)


def test_read_toggle_to_the_lists_end():
    text = replaced(case("toggle_good.out"), "Q from the first edge: 0 0 1 1 0 0 0 1 1 0 0",
                    "Q from the first edge: 0 1 0 1 0 1 0 1 0 1 0")
    text = replaced(text, "fmax_mhz = 2.500000e+03", "fmax_mhz = 3150")
    toggle = compare_divider.read_toggle(text)
    assert toggle.fmax_mhz == 3150 and toggle.failing is None


@pytest.mark.parametrize("old, new, message", [
    ("fmax_mhz = 2.500000e+03", "", "0 lines fmax_mhz and 0 lines"),
    ("fmax_mhz = 2.500000e+03", "fmax_mhz = 2.5e+03x", "is not a number"),
    ("fmax_mhz = 2.500000e+03", "fmax_mhz = 2000", "fmax_mhz = 2000, while the steps pass up to 2500"),
    ("fmax_mhz = 2.500000e+03", "fmax_mhz = 3150", "fmax_mhz = 3150, while the steps pass up to 2500"),
    ("fmax_mhz = 2.500000e+03", "fmax_mhz = 2500\nfmax_mhz = 2500", "2 lines fmax_mhz"),
    ("fmax_mhz = 2.500000e+03", "toggle: Q does not divide by two at 500 MHz", "no fmax_mhz, while the steps"),
    ("toggle at 800 MHz, Q from the first edge: 0 1 0 1 0 1 0 1 0 1 0",
     "toggle at 800 MHz, Q from the first edge: 0 1 0 1 0 1 0 1 0 1 x", "cannot read"),
    ("toggle at 800 MHz, Q from the first edge: 0 1 0 1 0 1 0 1 0 1 0",
     "toggle at 800 MHz, Q from the first edge: 0 1 1 0 1 1 0 1 1 0 1", "went on past a failing step"),
    ("toggle at 800 MHz, Q from the first edge: 0 1 0 1 0 1 0 1 0 1 0",
     "toggle at 800 MHz, Q from the first edge: 0 1 0 1 0 1 0 1", "fewer than 8 cycles"),
    ("toggle at 800 MHz", "toggle at 80O MHz", "step = '80O', which is not a number"),
    ("toggle at 800 MHz", "toggle at 300 MHz", "the steps do not rise"),
    ("No. of Data Rows : 22187", "Error: no such vector q", "ngspice reported 1 errors"),
])
def test_read_toggle_refuses(old, new, message):
    with pytest.raises(CompareError, match=message):
        compare_divider.read_toggle(replaced(case("toggle_good.out"), old, new))


def test_read_toggle_refuses_an_empty_output():
    with pytest.raises(CompareError, match="no step printed"):
        compare_divider.read_toggle("")


# the benches on stand-ins without the PDK

def stand_in(tmp_path, text):
    path = tmp_path / "stand_in.spice"
    path.write_text(text)
    return path


def standing(bench, netlist):
    """A bench with a stand-in in place of the cell: no models, the title line first."""
    title, *rest = (BENCHES / f"{bench}.sp").read_text().splitlines()
    return "\n".join([title, f'.include "{netlist}"', *rest]) + "\n"


def divider(tmp_path, slow=None, limit_mhz=None):
    """The stand-in divider; with slow = 'rise' or 'fall' its feedback takes one period of limit_mhz to cross half."""
    text = case("divider.spice")
    if slow:
        tau = 1e6 / (limit_mhz * math.log(2))
        text = replaced(text, f"tau_{slow}=1p", f"tau_{slow}={tau:.2f}p")
    return stand_in(tmp_path, text)


def toggle(tmp_path, netlist):
    return compare_divider.read_toggle(run_deck(standing("toggle_clkdiv2", netlist), tmp_path, "toggle"))


@pytest.mark.ngspice
def test_toggle_of_a_divider_that_divides_at_every_step(tmp_path):
    found = toggle(tmp_path, divider(tmp_path))
    assert found.fmax_mhz == 8000 and found.failing is None
    assert len(found.steps) == 13


@pytest.mark.ngspice
@pytest.mark.parametrize("slow, pattern", [
    ("fall", (0, 1, 1, 0, 1, 1, 0, 1, 1, 0, 1)),
    ("rise", (0, 1, 0, 0, 1, 0, 0, 1, 0, 0, 1)),
])
def test_toggle_just_past_the_limit(tmp_path, slow, pattern):
    """A divider whose limit lies 2 % under the 2500 MHz step divides by three there, and 2000 MHz stands."""
    found = toggle(tmp_path, divider(tmp_path, slow, 2450))
    assert found.fmax_mhz == 2000
    assert found.failing == Step(2500, pattern)


@pytest.mark.ngspice
@pytest.mark.parametrize("slow", ["fall", "rise"])
def test_toggle_just_inside_the_limit(tmp_path, slow):
    found = toggle(tmp_path, divider(tmp_path, slow, 2550))
    assert found.fmax_mhz == 2500
    assert found.failing.mhz == 3150


@pytest.mark.ngspice
def test_toggle_of_a_divider_that_never_divides_prints_no_figure(tmp_path):
    output = run_deck(standing("toggle_clkdiv2", CASES / "stuck.spice"), tmp_path, "toggle")
    with pytest.raises(SpiceError, match="lacks fmax_mhz"):
        figures(output, ["fmax_mhz"])
    assert compare_divider.read_toggle(output) == Toggle(None, (Step(500, (0,) * 11),))


@pytest.mark.ngspice
def test_balance_on_a_divider(tmp_path):
    output = run_deck(standing("balance_clkdiv2", divider(tmp_path)), tmp_path, "balance")
    measured = figures(output, ["ratio", "rise_ps", "fall_ps"])
    assert measured["ratio"] == pytest.approx(measured["rise_ps"] / measured["fall_ps"])
    assert 0 < measured["rise_ps"] < 5 and 0 < measured["fall_ps"] < 5


@pytest.mark.ngspice
def test_balance_refuses_a_divider_that_never_toggles(tmp_path):
    with pytest.raises(SpiceError, match="exit code 1"):
        run_deck(standing("balance_clkdiv2", CASES / "stuck.spice"), tmp_path, "balance")
    assert "did not clear, rise and fall in turn" in (tmp_path / "balance.out").read_text()


@pytest.mark.ngspice
def test_balance_refuses_a_divider_that_starts_high(tmp_path):
    """Q set while RESET_B is low: the first edge would make Q fall, and the delays would be swapped."""
    text = replaced(case("divider.spice"), "- v(SLAVE) * (v(RESET_B)", "+ (v(VPWR) - v(SLAVE)) * (v(RESET_B)")
    with pytest.raises(SpiceError, match="exit code 1"):
        run_deck(standing("balance_clkdiv2", stand_in(tmp_path, text)), tmp_path, "balance")


# report

def made_up():
    cells = [Cell("yolk_clkdiv2", Path("ours.spice"), 43.1664), Cell(compare_divider.KIT_CELL, Path("kit.spice"), 28.7776)]
    steps = tuple(Step(mhz, tuple(k % 2 for k in range(11))) for mhz in (500, 630))
    measured = {
        ("yolk_clkdiv2", "tt"): Measured(222.53, 223.88, Toggle(630, steps), 83.61, 1000),
        ("yolk_clkdiv2", "ss"): Measured(329.75, 329.82, Toggle(500, steps[:1] + (Step(630, (0, 1, 1) * 3 + (0, 1)),)),
                                         66.02, 1000),
        (compare_divider.KIT_CELL, "tt"): Measured(419.2, 458.8, Toggle(500, steps[:1] + (Step(630, (0,) * 11),)),
                                                   113.5, 1000),
        (compare_divider.KIT_CELL, "ss"): Measured(702.6, 773.3, Toggle(None, (Step(500, (0,) * 11),)), 87.6, 1000),
    }
    return cells, measured


def test_table():
    cells, measured = made_up()
    text = compare_divider.table(cells, measured, {"tt": (392.57, 442.04), "ss": (766.9, 912.93)}, schematic=True)
    assert text.startswith(".. generated by yolk.compare_divider (python -m yolk.compare_divider --schematic), "
                           "yolk_clkdiv2 from its schematic")
    rows = [block.split("\n     - ") for block in text.split("   * - ")[1:]]
    assert rows[1] == ["yolk_clkdiv2", "tt", "222.5", "223.9", "630", "none up to the list's end", "83.6",
                       "43.17\n"]
    assert rows[2][4:6] == ["500", "630"]
    assert rows[4][4:6] == ["none", "500"]
    assert rows[6] == ["tt", "419.2 / 458.8", "392.57 / 442.04", "+6.8 %, +3.8 %\n"]
    assert rows[7][3] == "-8.4 %, -15.3 %\n"


def test_summary():
    cells, measured = made_up()
    lines = compare_divider.summary(cells, measured).splitlines()
    assert lines[1].split() == ["yolk_clkdiv2", "tt", "222.5", "223.9", "630", "none", "83.6", "43.17"]
    assert "  Q at 630 MHz: 0 1 1 0 1 1 0 1 1 0 1" in lines
    assert lines[-2].split()[4:6] == ["none", "500"]


def test_cells_without_a_netlist(tmp_path):
    with pytest.raises(CompareError, match="no netlist"):
        compare_divider.cells(extracted=tmp_path)


def test_kit_liberty_missing(tmp_path):
    with pytest.raises(CompareError, match="cannot read the kit's Liberty"):
        compare_divider.kit_clk_to_q(TT, LOAD, {"tt": tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"})


# second check on ngspice: the kit's dfrbp_1 on the balance bench against its own Liberty

@pytest.mark.ngspice
@pytest.mark.parametrize("corner", [
    TT,
    pytest.param(SS, marks=pytest.mark.xfail(strict=True, reason=(
        "the bench's fall on the extracted dfrbp_1 at ss runs about 15 % under the kit's ss Liberty "
        "(773.3 against 912.93 ps at 30 ps and 10 fF), while tt holds within 7 %"))),
], ids=["tt", "ss"])
def test_kit_clk_to_q_against_the_kits_liberty(tmp_path, corner):
    if not KIT_NETLIST.is_file():
        pytest.fail(f"{KIT_NETLIST} is missing: run `signoff extract signoff/yolk.toml {compare_divider.KIT_CELL}`")
    cell = Cell(compare_divider.KIT_CELL, KIT_NETLIST, 1.0,
                compare_divider.kit_wrapper(KIT_NETLIST.read_text(), str(KIT_NETLIST)))
    bench = (BENCHES / "balance_clkdiv2.sp").read_text()
    output = compare_divider.run_one(compare_divider.deck(bench, cell, corner, LOAD), tmp_path, "kit balance")
    measured = compare_divider.positive(output, ["rise_ps", "fall_ps"], "kit balance")
    rise, fall = compare_divider.kit_clk_to_q(corner, LOAD)
    assert measured["rise_ps"] == pytest.approx(rise, rel=0.10)
    assert measured["fall_ps"] == pytest.approx(fall, rel=0.10)
