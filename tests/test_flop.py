import dataclasses
from pathlib import Path

import numpy as np
import pytest

from yolk.cellspec import load_cell
from yolk.characterise import flop, liberty, reader, run, tables
from yolk.characterise.decks import Corner, DeckError, Point
from yolk.characterise.flop import Search, Step
from yolk.characterise.liberty import LibertyError
from yolk.characterise.tables import CellFigures, FlopTables, Timing
from yolk.families import FAMILIES
from yolk.spice import SpiceError
from yolk.views import verilog
from yolk.views.verilog import VerilogError

CASES = Path(__file__).parent / "cases" / "characterise"
TT = Corner("tt", "tt", 1.8, 25)
DIVIDER = FAMILIES["divider"]
NAMES = flop.pins(DIVIDER)


def case(name):
    return (CASES / name).read_text()


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# the flop's pins

def test_pins_of_the_divider():
    assert NAMES == flop.Pins("CLK", "RESET_B", "Q")


@pytest.mark.parametrize("change, message", [
    ({"next_state": "D"}, "only a flop that toggles"),
    ({"clear": "RESET"}, "only an active-low clear"),
    ({"clocked_on": "CK"}, "are not the clock CK"),
])
def test_pins_refuse_other_flops(change, message):
    family = dataclasses.replace(DIVIDER, flop=DIVIDER.flop | change)
    with pytest.raises(DeckError, match=message):
        flop.pins(family)


def test_pins_refuse_a_family_without_a_flop():
    with pytest.raises(DeckError, match="family inverter has no flop state"):
        flop.pins(FAMILIES["inverter"])


# timing deck

POINT = Point(None, 0.06, 0.01, (0, 0))


def read_timing(text):
    _, names, times = flop.timing_deck("yolk_clkdiv2", DIVIDER, "unused.spice", TT, [POINT], "unused.lib", "t")
    return flop.read_timing(text, names, [POINT], TT, times)


def test_timing_sequence_toggles_and_clears():
    levels = flop.levels()
    assert [event.q for event in flop.EVENTS] == [0, 1, 0, 0, 0, 1, 1, 0, 0, 1, 1, 0]
    assert [levels[e]["clock"] for e in flop.CLEARS] == [1, 0]
    rise, fall = flop.CLOCK_TO_Q["rise"], flop.CLOCK_TO_Q["fall"]
    assert flop.EVENTS[rise] == flop.Event("clock", True, 1) and flop.EVENTS[fall] == flop.Event("clock", True, 0)


def test_timing_deck_text():
    text, names, times = flop.timing_deck("yolk_clkdiv2", DIVIDER, "/cells/yolk_clkdiv2.spice", TT, [POINT],
                                          "/models/sky130.lib.spice", "title line")
    lines = text.splitlines()
    assert lines[:3] == ["* title line", '.lib "/models/sky130.lib.spice" tt', '.include "/cells/yolk_clkdiv2.spice"']
    # a ramp of 0.1 ns; windows of ramp + 1.2 ns where Q moves and ramp + 0.6 ns where it stays
    assert times == pytest.approx([0.1, 0.8, 2.1, 3.4, 4.1, 4.8, 6.1, 6.8, 8.1, 8.8, 10.1, 10.8, 12.1])
    assert "x0 clk0 clr0 q0 vpwr0 0 vpb0 0 yolk_clkdiv2" in lines
    assert "vclr0 clr0 0 pwl(0n 0 0.1n 0 0.2n 1.8 2.1n 1.8 2.2n 0 3.4n 0 3.5n 1.8 10.8n 1.8 10.9n 0)" in lines
    assert "meas tran p0e1_delay when v(q0)=0.9 rise=1 td=0.8n" in lines
    assert "meas tran p0e11_qin integ i(vclr0) from=10.8n to=12.1n" in lines
    assert "meas tran p0e0_delay when v(q0)=0.9 rise=1 td=0.1n" not in lines
    assert len(names) == len(set(names)) == 12 * 4 + 6 * 3


def test_read_timing_by_hand():
    """Figures of flop_timing_good.out: Q crosses half the supply 0.2 + 0.01 e ns after each edge's middle."""
    [steps] = read_timing(case("flop_timing_good.out"))
    assert [step.delay is None for step in steps] == [True, False, False, True, True, False, True, False, True,
                                                       False, True, False]
    for e in (1, 2, 5, 7, 9, 11):
        assert steps[e].delay == pytest.approx(0.2 + 0.01 * e)
        assert steps[e].slew == pytest.approx(0.08)

    # VPWR 2 (e + 1) fC and VPB 0.01 fC at 1.8 V; the load's 0.01 pF x 1.8 V squared comes off where Q rises
    assert steps[0].energy == pytest.approx(1.8 * 2.01e-3)
    assert steps[1].energy == pytest.approx(1.8 * 4.01e-3 - 0.0324)
    assert steps[2].energy == pytest.approx(1.8 * 6.01e-3)
    assert steps[4].energy == pytest.approx(1.8 * 10.01e-3)

    # pC, positive on a rising input
    assert steps[0].input_charge == pytest.approx(0.002)
    assert steps[1].input_charge == pytest.approx(0.001)
    assert steps[4].input_charge == pytest.approx(-0.001)
    assert steps[2].input_charge == pytest.approx(-0.002)


@pytest.mark.parametrize("old, new, error, message", [
    ("p0e7_end            = 1.000000e-06", "p0e7_end            = 1.799999e+00", DeckError,
     r"event 8 \(clock rise\): Q stands at 1.800 V at the end of the window, where the flop with clock 1 puts it at 0"),
    ("p0e3_end            = 1.000000e-06", "p0e3_end            = 1.000000e-01", DeckError,
     r"event 4 \(clear rise\): Q stands at 0.100 V"),
    ("p0e5_upper           = 5.150000e-09", "p0e5_upper           = 5.050000e-09", DeckError,
     "event 6 .*slew comes out at -0.02"),
    ("p0e5_upper           = 5.150000e-09", "p0e5_upper           = 5.15000e-O9", SpiceError, "not a number"),
    ("p0e11_qin            = 2.000000e-15\n", "", SpiceError, "lacks p0e11_qin"),
    ("yolk-figures\n", "", SpiceError, "marker 'yolk-figures' 0 times"),
])
def test_read_timing_refuses(old, new, error, message):
    with pytest.raises(error, match=message):
        read_timing(replaced(case("flop_timing_good.out"), old, new))


def test_read_timing_empty():
    with pytest.raises(SpiceError):
        read_timing("")


# leakage deck

def read_leakage(text):
    _, names = flop.leakage_deck("yolk_clkdiv2", DIVIDER, "unused.spice", TT, "unused.lib", "t")
    return flop.read_leakage(text, names, DIVIDER, TT.vdd)


def test_read_leakage_by_hand():
    found = read_leakage(case("flop_leakage_good.out"))
    assert [when for when, _ in found] == ["!CLK&!RESET_B&!Q", "CLK&!RESET_B&!Q", "!CLK&RESET_B&!Q",
                                           "CLK&RESET_B&!Q", "!CLK&RESET_B&Q", "CLK&RESET_B&Q"]
    # (k + 1) nA from VPWR and 1 pA from VPB at 1.8 V, in nW
    assert [power for _, power in found] == pytest.approx([1.8 * (k + 1.001) for k in range(6)])


@pytest.mark.parametrize("old, new, message", [
    ("leak4_q            = 1.799998e+00", "leak4_q            = 2.000000e-06", "state !CLK&RESET_B&Q: Q stands at"),
    ("leak1_q            = -2.000000e-06", "leak1_q            = 1.799998e+00", "state CLK&!RESET_B&!Q: Q stands at"),
    ("leak2_ivpwr        = -3.000000e-09", "leak2_ivpwr        = 3.000000e-09", "take 5.4e-09 W back"),
    ("leak5_ivpb         = -1.000000e-12\n", "", "lacks leak5_ivpb"),
])
def test_read_leakage_refuses(old, new, message):
    with pytest.raises((DeckError, SpiceError), match=message):
        read_leakage(replaced(case("flop_leakage_good.out"), old, new))


def test_leakage_deck_reaches_each_state():
    text, _ = flop.leakage_deck("yolk_clkdiv2", DIVIDER, "unused.spice", TT, "unused.lib", "t")
    lines = text.splitlines()
    # Q high with the clock low: the clear released, one rising clock edge and the fall back
    assert "vclk4 clk4 0 pwl(0n 0 2n 0 2.05n 1.8 3n 1.8 3.05n 0)" in lines
    assert "vclr4 clr4 0 pwl(0n 0 1n 0 1.05n 1.8)" in lines
    assert "vclk0 clk0 0 pwl(0n 0)" in lines
    # a long hold, because the well currents settle over microseconds
    assert "tran 10p 20000n 0 100n" in lines
    assert "meas tran leak3_ivpb avg i(vvpb3) from=19000n to=20000n" in lines


# searches

def test_search_ends_bracket_the_change():
    fast = 0.01 / 0.6
    recovery, removal = Search("recovery", 0.01, 0.01), Search("removal", 0.01, 0.01)
    assert recovery.ends == pytest.approx((-(fast / 2 + 0.4), fast / 2 + 0.4))
    assert removal.ends == pytest.approx((fast / 2 + 0.4, -(fast / 2 + 0.4)))
    slow = Search("clock_high", 1.5, 0.05)
    # from a pulse that turns back at a quarter of the supply to one that reaches past its ramps
    assert slow.ends == pytest.approx((1.25 + 0.4, -1.25))
    assert Search("clear_low", 0.05, 1.5, 1).ends == slow.ends
    with pytest.raises(DeckError, match="no search of kind 'setup'"):
        Search("setup", 0.01, 0.01)


@pytest.mark.parametrize("clock, clear", [(1.5, 0.01), (0.01, 1.5), (1.5, 1.5), (0.01, 0.01)])
def test_search_edges_start_after_the_clear(clock, clear):
    """The clock ramp and the earliest release both start after the clear's set-up, whichever ramp is slower."""
    search = Search("recovery", clock, clear)
    assert search.edge - search.clock_ramp / 2 >= flop.CLEAR_RELEASE - 1e-12
    assert search.edge - search.span - search.clear_ramp / 2 >= flop.CLEAR_RELEASE - 1e-12


def test_pulses_start_on_a_settled_flop():
    for search in (Search("clock_high", 0.01, 0.05), Search("clock_low", 1.5, 0.05), Search("clear_low", 0.05, 0.01)):
        assert search.edge - search.ramp / 2 - (flop.CLOCK_BACK + flop.SET_UP_RAMP) == pytest.approx(3.0)


def search_text(searches, steps=flop.STEPS):
    return flop.search_deck("yolk_clkdiv2", DIVIDER, "unused.spice", TT, searches, "unused.lib", "t", steps)


@pytest.mark.parametrize("search, condition", [
    # recovery: past half the supply by 1.1 times the delay with the clear long released, and high at the end
    (Search("recovery", 0.01, 0.01), "if m0 > 0.9 and e0 > 1.62"),
    # removal: below a tenth of the supply from the clock edge to the end
    (Search("removal", 0.01, 0.01), "if m0 < 0.18"),
    (Search("clock_high", 0.01, 0.05), "if m0 > 1.62 and e0 < 0.18"),
    (Search("clock_low", 0.01, 0.05), "if e0 > 1.62"),
    (Search("clear_low", 0.05, 0.01, 1), "if e0 < 0.18"),
])
def test_search_criterion(search, condition):
    text, _ = search_text([search])
    assert text.count(condition) == 3


def test_search_deck_text():
    recovery = Search("recovery", 0.01, 0.01)
    text, names = search_text([recovery, Search("clock_low", 0.01, 0.05)], steps=7)
    lines = text.splitlines()
    assert names == ["good0", "bad0", "atgood0", "atbad0", "good1", "bad1", "atgood1", "atbad1"]
    assert lines.count("repeat 7") == 1
    # the longer of the two, the low pulse: 3.95 ns of set-up and hold, 0.41 ns of widths, its ramp and
    # 0.8 ns of settling; two end runs and one inside the loop
    assert [line.strip() for line in lines].count("tran 1p 5.175n 0 50p") == 3
    # the delay that sets the recovery limit is measured once, at the end where the cell works
    assert sum(line.startswith("meas tran d0 when v(q0)=0.9 rise=1") for line in lines) == 1
    assert 'set good0 = "-4.08333e-10"' in lines and 'set bad0 = "4.08333e-10"' in lines
    assert "alter @vclr0[pwl] = [ 0 0 $&t0a 0 $&t0b 1.8 ]" in lines
    assert "vclk1 clk1 0 pwl(0n 1.8 5.175n 1.8)" in lines


def read_searches(text, steps=10):
    searches = [Search("recovery", 0.01, 0.01), Search("removal", 0.01, 0.01)]
    return flop.read_searches(text, search_text(searches, steps)[1], searches, steps)


def test_read_searches():
    assert read_searches(case("flop_search_good.out")) == pytest.approx([0.002, 0.0407])


@pytest.mark.parametrize("old, new, error, message", [
    ("atgood0 = 1", "atgood0 = 0", DeckError, "recovery at clock slew 0.01 ns, clear slew 0.01 ns: the cell fails "
                                              "even at -0.408333 ns, so the search never passes"),
    ("atbad1 = 0", "atbad1 = 1", DeckError, "removal .*works even at -0.408333 ns, so the search never fails"),
    # one step of 0.816667 ns over 2 ** 10 is 0.000798 ns
    ("bad0 = 2.797E-12", "bad0 = 2.81E-12", DeckError, "not one step of 10"),
    ("bad0 = 2.797E-12", "bad0 = 1.203E-12", DeckError, "not one step of 10"),
    ("bad1 = 3.9903E-11", "bad1 = 4.1497E-11", DeckError, "not one step of 10"),
    ("good1 = 4.07E-11", "good1 = 4.07E-1l", SpiceError, "not a number"),
    ("atbad1 = 0\n", "", SpiceError, "lacks atbad1"),
    ("yolk-figures\n", "", SpiceError, "marker 'yolk-figures' 0 times"),
])
def test_read_searches_refuses(old, new, error, message):
    with pytest.raises(error, match=message):
        read_searches(replaced(case("flop_search_good.out"), old, new))


def test_read_searches_empty():
    with pytest.raises(SpiceError):
        read_searches("")


def test_read_searches_with_another_count():
    with pytest.raises(DeckError, match="not one step of 11"):
        read_searches(case("flop_search_good.out"), steps=11)


# plan and assembly

def netlist(tmp_path, devices=26):
    path = tmp_path / "yolk_clkdiv2.spice"
    path.write_text("".join(f"X{k} Q CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" for k in range(devices)))
    return path


def test_plan_of_the_divider(tmp_path):
    family, slews, loads, axis, jobs = run.plan(load_cell("yolk_clkdiv2"), TT, netlist(tmp_path))
    assert family is DIVIDER and axis == pytest.approx([0.01, slews[3], 1.5])
    kinds = [job[0] for job in jobs]
    assert kinds.count("leakage") == 1
    instances = {kind: sum(line.startswith("x") for job in jobs if job[0] == kind for line in job[2].splitlines())
                 for kind in ("timing", "search")}
    assert instances == {"timing": 49, "search": 9 + 9 + 3 + 3 + 6}
    for job in jobs:
        assert sum(line.startswith("x") for line in job[2].splitlines()) * 26 <= run.DECK_TRANSISTORS


def test_divider_without_an_extraction(tmp_path):
    with pytest.raises(run.CharacteriseError, match=r"yolk_clkdiv2 \(divider\): no extracted netlist .*"
                                                    r"yolk_clkdiv2.spice \(run signoff extract first\)"):
        run.characterise_all([load_cell("yolk_clkdiv2")], (TT,), extracted=tmp_path, runs=tmp_path / "runs")


SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.001, 0.01]


def measured(slower_clear, descending=False):
    """Timing results over a 3 x 2 grid; slower_clear (2 or 11) is the clear event with the larger delay.

    Charge and energy grow with the event's number, or shrink with it where descending.
    """
    found = []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            steps = []
            for e, event in enumerate(flop.EVENTS):
                moves = flop.moves(e)
                delay = 0.1 + 0.01 * i + 0.001 * j + (0.05 if e == slower_clear else 0) if moves else None
                rank = 11 - e if descending else e
                charge = (0.001 + 0.0001 * rank) * (1 if event.rising else -1)
                steps.append(Step(delay, 0.02 + 0.001 * e if moves else None, 0.01 + 0.001 * rank, charge))
            found.append((Point(None, slew, load, (i, j)), steps))
    return found


def assembled(slower_clear=11, levels=(0.3, 0.2), descending=False):
    searches = run.searches(SLEWS)[1]
    value = {"recovery": -0.01, "removal": 0.04, "clock_high": 0.08, "clock_low": 0.1}
    results = [[("!CLK&!RESET_B&!Q", 1.0)] * 6, measured(slower_clear, descending),
               [(search, value.get(search.kind, levels[search.clock_level] + search.clear_slew))
                for search in searches]]
    jobs = [("leakage",), ("timing",), ("search",)]
    planned = (DIVIDER, SLEWS, LOADS, [0.01, 0.1, 1.5], jobs)
    return run.assemble_flop(load_cell("yolk_clkdiv2"), TT, planned, results)


@pytest.mark.parametrize("slower", [2, 11], ids=["clock high", "clock low"])
def test_clear_arc_is_the_slower_clock_level(slower):
    figures = assembled(slower_clear=slower)
    clock, clear = figures.timings
    assert (clock.type, clear.type, clear.sense) == ("rising_edge", "clear", "positive_unate")
    assert list(clear.fine["delay"]) == ["fall"]
    assert clear.fine["delay"]["fall"][2, 1] == pytest.approx(0.1 + 0.02 + 0.001 + 0.05)
    assert clear.fine["slew"]["fall"][0, 0] == pytest.approx(0.02 + 0.001 * slower)
    assert clock.fine["delay"]["rise"][1, 0] == pytest.approx(0.11)
    assert clock.fine["slew"]["fall"][0, 0] == pytest.approx(0.027)


@pytest.mark.parametrize("levels", [(0.3, 0.2), (0.2, 0.3)], ids=["clock low longer", "clock high longer"])
def test_clear_pulse_is_the_longer_clock_level(levels):
    found = assembled(levels=levels).flop
    assert found.clear_low == pytest.approx([0.3 + slew for slew in SLEWS])


def test_constraints_and_pin_figures():
    figures = assembled()
    found = figures.flop
    # recovery is the time from the release to the clock edge, so the searched x changes its sign
    assert found.recovery == pytest.approx(np.full((3, 3), 0.01))
    assert found.removal == pytest.approx(np.full((3, 3), 0.04))
    assert (found.clock_high, found.clock_low) == ([0.08] * 3, [0.1] * 3)
    # charge at the slew nearest 0.05 ns and the lightest load, largest over the edges of a kind:
    # clock rise events 1, 5, 7, 9, clock fall 4, 6, 8, 10, clear fall 2, 11 and rise 0, 3
    assert figures.capacitance["CLK"] == pytest.approx({"rise": 0.0019 / 1.8, "fall": 0.002 / 1.8})
    assert figures.capacitance["RESET_B"] == pytest.approx({"rise": 0.0013 / 1.8, "fall": 0.0021 / 1.8})
    # the energy of edges that leave Q, largest over events 4, 6, 8, 10 and over 0, 3
    assert found.energy["CLK"] == {"fall": pytest.approx([0.02] * 3)}
    assert found.energy["RESET_B"] == {"rise": pytest.approx([0.013] * 3)}


def test_pin_figures_take_the_largest_in_either_order():
    """The same picks with charge and energy falling with the event's number: the first of each kind wins."""
    figures = assembled(descending=True)
    assert figures.capacitance["CLK"] == pytest.approx({"rise": 0.002 / 1.8, "fall": 0.0017 / 1.8})
    assert figures.capacitance["RESET_B"] == pytest.approx({"rise": 0.0021 / 1.8, "fall": 0.0019 / 1.8})
    assert figures.flop.energy["CLK"] == {"fall": pytest.approx([0.017] * 3)}
    assert figures.flop.energy["RESET_B"] == {"rise": pytest.approx([0.021] * 3)}


def test_assembly_needs_every_point():
    results = [[("", 1.0)] * 6, measured(11)[:-1], []]
    planned = (DIVIDER, SLEWS, LOADS, [0.01, 0.1, 1.5], [("leakage",), ("timing",), ("search",)])
    with pytest.raises(tables.TableError, match="5 timing points measured of 6"):
        run.assemble_flop(load_cell("yolk_clkdiv2"), TT, planned, results)


# Liberty

def flop_figures():
    figures = CellFigures("yolk_clkdiv2", 43.1664)
    figures.slews, figures.loads = [0.01, 0.1, 1.5], [0.001, 0.01]
    table = np.array([[0.2, 0.25], [0.22, 0.27], [0.4, 0.45]])
    clock = Timing("CLK", "Q", "non_unate", type="rising_edge")
    clock.fine = {"delay": {"rise": table, "fall": table + 0.01}, "slew": {"rise": table / 4, "fall": table / 5},
                  "energy": {"rise": table / 10, "fall": table / 11}}
    clear = Timing("RESET_B", "Q", "positive_unate", type="clear")
    clear.fine = {"delay": {"fall": table / 2}, "slew": {"fall": table / 6}, "energy": {"fall": table / 12}}
    figures.timings = [clock, clear]
    figures.capacitance = {"CLK": {"rise": 0.0021, "fall": 0.0022}, "RESET_B": {"rise": 0.004, "fall": 0.0041}}
    figures.leakage = [(flop.when(NAMES, state), 1.0 + k) for k, (state, _) in enumerate(flop.LEAKAGE)]
    figures.max_capacitance = 0.01
    figures.flop = FlopTables([0.01, 0.1, 1.5], [0.01, 0.1, 1.5], np.full((3, 3), -0.01), np.full((3, 3), 0.04),
                              [0.08, 0.1, 0.2], [0.1, 0.12, 0.4], [0.09, 0.17, 0.5], [0.01, 0.1, 1.5],
                              {"CLK": {"fall": [0.03, 0.031, 0.04]}, "RESET_B": {"rise": [0.001, 0.002, 0.007]}})
    return figures


def flop_library():
    return reader.parse(liberty.text(TT, [load_cell("yolk_clkdiv2")], [flop_figures()]))


def test_liberty_ff_group():
    cell = flop_library().one("cell", "yolk_clkdiv2")
    ff = cell.one("ff")
    assert ff.names == ["IQ", "IQN"]
    assert ff.attributes == {"clocked_on": "CLK", "next_state": "IQN", "clear": "!RESET_B"}
    assert cell.one("pin", "CLK").attributes["clock"] == "true"
    assert "clock" not in cell.one("pin", "RESET_B").attributes
    assert cell.one("pin", "Q").attributes["function"] == "IQ"
    assert [(group.attributes["when"], float(group.attributes["value"])) for group in cell.all("leakage_power")] == [
        ("!CLK&!RESET_B&!Q", 1.0), ("CLK&!RESET_B&!Q", 2.0), ("!CLK&RESET_B&!Q", 3.0), ("CLK&RESET_B&!Q", 4.0),
        ("!CLK&RESET_B&Q", 5.0), ("CLK&RESET_B&Q", 6.0)]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(3.5)


def test_liberty_flop_arcs():
    library = flop_library()
    cell = library.one("cell", "yolk_clkdiv2")
    timings = {group.attributes["related_pin"]: group for group in cell.one("pin", "Q").all("timing")}
    assert timings["CLK"].attributes["timing_type"] == "rising_edge"
    assert timings["RESET_B"].attributes["timing_type"] == "clear"
    assert timings["RESET_B"].attributes["timing_sense"] == "positive_unate"
    assert sorted(group.kind for group in timings["RESET_B"].groups) == ["cell_fall", "fall_transition"]
    clock = reader.arc_tables(library, "yolk_clkdiv2", "Q", "CLK")
    assert sorted(clock) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert clock["cell_fall"].values[2, 1] == pytest.approx(0.46)
    powers = {group.attributes["related_pin"]: group for group in cell.one("pin", "Q").all("internal_power")}
    assert sorted(group.kind for group in powers["RESET_B"].groups) == ["fall_power"]


def test_liberty_flop_constraints():
    library = flop_library()
    templates = {group.names[0]: group.attributes for group in library.all("lu_table_template")}
    assert templates["yolk_constraint_3x3"]["variable_1"] == "related_pin_transition"
    assert templates["yolk_constraint_3x3"]["variable_2"] == "constrained_pin_transition"
    assert templates["yolk_pulse_3"]["variable_1"] == "related_pin_transition"
    cell = library.one("cell", "yolk_clkdiv2")
    reset = {group.attributes["timing_type"]: group for group in cell.one("pin", "RESET_B").all("timing")}
    assert sorted(reset) == ["min_pulse_width", "recovery_rising", "removal_rising"]
    assert reset["recovery_rising"].attributes["related_pin"] == "CLK"
    recovery = reader.table(reset["recovery_rising"].one("rise_constraint"), "recovery")
    assert recovery.values == pytest.approx(np.full((3, 3), -0.01))
    assert reset["min_pulse_width"].attributes["related_pin"] == "RESET_B"
    pulse = reset["min_pulse_width"].one("fall_constraint")
    assert reader.numbers(pulse.attributes["values"][0], "pulse").tolist() == [0.09, 0.17, 0.5]
    [clock] = cell.one("pin", "CLK").all("timing")
    assert clock.attributes["timing_type"] == "min_pulse_width"
    assert reader.numbers(clock.one("rise_constraint").attributes["values"][0], "high").tolist() == [0.08, 0.1, 0.2]
    assert reader.numbers(clock.one("fall_constraint").attributes["values"][0], "low").tolist() == [0.1, 0.12, 0.4]
    power = cell.one("pin", "CLK").one("internal_power")
    assert [group.kind for group in power.groups] == ["fall_power"]


def test_liberty_without_a_flop_has_no_constraint_templates():
    inverter = load_cell("yolk_clkinv_4")
    figures = CellFigures("yolk_clkinv_4", 7.5072)
    timing = Timing("A", "Y", "negative_unate")
    timing.fine = {kind: {edge: np.ones((1, 1)) for edge in ("rise", "fall")} for kind in ("delay", "slew", "energy")}
    figures.slews, figures.loads, figures.timings = [0.01], [0.001], [timing]
    figures.capacitance = {"A": {"rise": 0.001, "fall": 0.001}}
    figures.leakage = [("!A", 1.0), ("A", 1.0)]
    text = liberty.text(TT, [inverter], [figures])
    assert "yolk_constraint" not in text and "yolk_pulse" not in text and "yolk_input_energy" not in text


@pytest.mark.parametrize("change, message", [
    (lambda figures: setattr(figures, "flop", None), "a flop without constraints"),
    (lambda figures: figures.leakage.pop(), "5 leakage states, where a flop with a clear has 6"),
    (lambda figures: figures.capacitance.pop("RESET_B"), "input RESET_B has no measured capacitance"),
])
def test_liberty_flop_refuses(change, message):
    figures = flop_figures()
    change(figures)
    with pytest.raises(LibertyError, match=message):
        liberty.text(TT, [load_cell("yolk_clkdiv2")], [figures])


# Verilog

def flop_verilog(library=None):
    liberty_text = liberty.text(TT, [load_cell("yolk_clkdiv2")], [flop_figures()])
    return verilog.text(load_cell("yolk_clkdiv2"), library or reader.parse(liberty_text), "tt.lib")


def test_verilog_of_the_divider():
    lines = flop_verilog().splitlines()
    body = lines[lines.index("    reg IQ;"):]
    assert body[:9] == ["    reg IQ;", "", "    always @(posedge CLK or negedge RESET_B)", "        if (!RESET_B)",
                        "            IQ <= 1'b0;", "        else", "            IQ <= ~IQ;", "", "    assign Q = IQ;"]
    # the grid point nearest 0.05 ns and 0.005 pF is the first, 0.01 ns and 0.001 pF
    assert "        (posedge CLK => (Q : CLK)) = (0.200, 0.210);" in lines
    assert "        (negedge RESET_B => (Q +: RESET_B)) = 0.100;" in lines
    assert "assign Q = IQ;" in "\n".join(lines) and "assign Q = ~" not in "\n".join(lines)


def test_verilog_divider_without_a_clear_arc():
    text = liberty.text(TT, [load_cell("yolk_clkdiv2")], [flop_figures()])
    library = reader.parse(text.replace('related_pin : "RESET_B" ;\n        timing_sense',
                                        'related_pin : "CLK_N" ;\n        timing_sense'))
    with pytest.raises(VerilogError, match="0 timing groups, not one"):
        flop_verilog(library)


def test_verilog_refuses_a_flop_that_does_not_toggle(monkeypatch):
    library = reader.parse(liberty.text(TT, [load_cell("yolk_clkdiv2")], [flop_figures()]))
    monkeypatch.setitem(FAMILIES, "divider", dataclasses.replace(DIVIDER, flop=DIVIDER.flop | {"next_state": "D"}))
    with pytest.raises(VerilogError, match="only a flop that toggles"):
        verilog.text(load_cell("yolk_clkdiv2"), library)
