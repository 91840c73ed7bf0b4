from pathlib import Path

import pytest

from yolk import ROOT
from yolk.cellspec import shown
from yolk.characterise import decks, flop, logic, reader
from yolk.characterise.decks import Corner, Point
from yolk.characterise.run import SETTLE
from yolk.experiment import SIZINGS
from yolk.families import FAMILIES
from yolk.spice import MODELS, figures, run_deck

pytestmark = pytest.mark.ngspice

CASES = Path(__file__).parent / "cases" / "characterise"
LIBERTY = ROOT / "lib" / "yolk_tt_025C_1v80.lib"
EXTRACTED = ROOT / "build" / "extracted" / "yolk_clkinv_4.spice"
DELAY_EXTRACTED = ROOT / "build" / "extracted" / "yolk_dlygate4.spice"

# a 50 ps 0 % to 100 % edge of the benches is 30 ps from 20 % to 80 %
BENCH_SLEW = 0.03
BENCH_LOAD = 0.02


def extracted(path=EXTRACTED):
    if not path.is_file():
        pytest.fail(f"{shown(path)} is missing: run `make layout` and `signoff extract signoff/yolk.toml` first")
    return path


def bench(name, temp, netlist):
    """A bench of benches/ with the models, the netlist and the temperature after its title line."""
    title, *rest = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    return "\n".join([title, f'.lib "{MODELS}" tt', f'.include "{netlist}"', f".temp {temp}", *rest]) + "\n"


def clkinv_4_tables():
    library = reader.parse(LIBERTY.read_text())
    return library, reader.arc_tables(library, "yolk_clkinv_4", "Y", "A")


def test_edges_on_the_unbalanced_inverter(tmp_path):
    """The timing deck on the 1 / 1 inverter against the experiment's Example 1 (rise / fall 2.37)."""
    family = FAMILIES["inverter"]
    [arc] = logic.arcs(family.inputs, family.function)
    corner = Corner("tt", "tt", 1.8, 27)
    points = [Point(arc, BENCH_SLEW, BENCH_LOAD, (0, 0))]
    deck, names, times = decks.timing_deck("inverter_1_1", family, CASES / "inverter_1_1.spice", corner, points,
                                           SETTLE["inverter"], MODELS, "1 / 1 inverter, edge check of the timing deck")
    [edges] = decks.read_timing(run_deck(deck, tmp_path, "edges"), names, points, corner, times)

    fall, rise, ratio, _ = SIZINGS[0].published
    assert edges["rise"].delay * 1000 == pytest.approx(rise, rel=0.05)
    assert edges["fall"].delay * 1000 == pytest.approx(fall, rel=0.05)
    assert edges["rise"].delay / edges["fall"].delay == pytest.approx(ratio, rel=0.05)


def test_bench_delay_against_the_liberty(tmp_path):
    output = run_deck(bench("balance_clkinv_4", 25, extracted()), tmp_path, "balance")
    measured = figures(output, ["rise_ps", "fall_ps"])
    _, tables = clkinv_4_tables()
    assert measured["rise_ps"] == pytest.approx(tables["cell_rise"].at(BENCH_SLEW, BENCH_LOAD) * 1000, rel=0.05)
    assert measured["fall_ps"] == pytest.approx(tables["cell_fall"].at(BENCH_SLEW, BENCH_LOAD) * 1000, rel=0.05)


def test_input_charge_against_the_liberty(tmp_path):
    output = run_deck(bench("marks_clkinv_4", 27, extracted()), tmp_path, "marks")
    charge = figures(output, ["charge_fc"])["charge_fc"]
    library, _ = clkinv_4_tables()
    capacitance = float(library.one("cell", "yolk_clkinv_4").one("pin", "A").attributes["rise_capacitance"])
    # pF x V is pC
    assert charge == pytest.approx(capacitance * 1.8 * 1000, rel=0.25)


def test_delay_bench_against_the_liberty(tmp_path):
    """delay_dlygate4's figure, the mean of rise and fall into 10 fF, against the tt tables at the bench's point."""
    output = run_deck(bench("balance_dlygate4", 25, extracted(DELAY_EXTRACTED)), tmp_path, "delay")
    delay = figures(output, ["delay_ps"])["delay_ps"]
    tables = reader.arc_tables(reader.parse(LIBERTY.read_text()), "yolk_dlygate4", "X", "A")
    load = 0.01
    table = (tables["cell_rise"].at(BENCH_SLEW, load) + tables["cell_fall"].at(BENCH_SLEW, load)) / 2
    assert delay == pytest.approx(table * 1000, rel=0.05)


@pytest.mark.parametrize("name, temp, names", [
    ("balance_clkinv_4", 25, ["ratio", "rise_ps", "fall_ps"]),
    ("marks_clkinv_4", 27, ["rise_ps", "fall_ps", "charge_fc"]),
])
def test_bench_step_against_a_tenth_of_it(tmp_path, name, temp, names):
    """The benches step at 1 ps. The same bench at 0.1 ps on the same extraction reads within 0.1 %."""
    deck = bench(name, temp, extracted())
    fine, count = deck.replace("\ntran 1p ", "\ntran 0.1p "), deck.count("\ntran 1p ")
    assert count == 1, f"benches/{name}.sp has {count} lines 'tran 1p', not one"
    coarse = figures(run_deck(deck, tmp_path / "coarse", name), names)
    exact = figures(run_deck(fine, tmp_path / "fine", name), names)
    for key in names:
        assert coarse[key] == pytest.approx(exact[key], rel=0.001), key


DIVIDER_EXTRACTED = ROOT / "build" / "extracted" / "yolk_clkdiv2.spice"
# the clock's 50 % time in the removal deck, in ns
REMOVAL_EDGE = 1.0


def removal_deck(netlist, slew, releases):
    """A plain transient: the clock rises once, and instance k releases the clear releases[k] ns after it."""
    ramp = slew / 0.6
    lines = ["* yolk_clkdiv2 removal and one search step short of it", f'.lib "{MODELS}" tt', f'.include "{netlist}"',
             ".temp 25", ".option method=gear reltol=1e-4 chgtol=1e-16", "vdd vdd 0 1.8",
             f"vclk clk 0 pwl(0 0 {REMOVAL_EDGE - ramp / 2:.6f}n 0 {REMOVAL_EDGE + ramp / 2:.6f}n 1.8)"]
    for k, release in enumerate(releases):
        start = REMOVAL_EDGE + release - ramp / 2
        lines += [f"vclr{k} clr{k} 0 pwl(0 0 {start:.7f}n 0 {start + ramp:.7f}n 1.8)",
                  f"x{k} clk clr{k} q{k} vdd 0 vdd 0 yolk_clkdiv2", f"c{k} q{k} 0 1f"]
    lines += [".control", "tran 1p 3n 0 50p"]
    lines += [f"meas tran highest{k} max v(q{k}) from=0.5n to=3n" for k in range(len(releases))]
    lines += ["echo printed", "print " + " ".join(f"highest{k}" for k in range(len(releases))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_removal_against_an_independent_run(tmp_path):
    """yolk_clkdiv2's removal at the fastest edges at tt, and one bisection step short of it, in a transient of
    its own: released at the removal the clock edge just before leaves Q below a tenth of the supply, and one
    step earlier it lifts Q past that."""
    library = reader.parse(LIBERTY.read_text())
    pin = library.one("cell", "yolk_clkdiv2").one("pin", "RESET_B")
    [timing] = [group for group in pin.all("timing") if group.attributes["timing_type"] == "removal_rising"]
    table = reader.table(timing.one("rise_constraint"), "removal_rising")
    slew = float(table.slews[0])
    removal = float(table.values[0, 0])
    # index_2 of a constraint table is the clear's own transition
    good, bad = flop.Search("removal", slew, float(table.loads[0])).ends
    step = abs(good - bad) / 2 ** flop.STEPS

    output = run_deck(removal_deck(extracted(DIVIDER_EXTRACTED), slew, [removal, removal - step]), tmp_path, "removal")
    highest = figures(output, ["highest0", "highest1"], after="printed")
    assert highest["highest0"] < 0.18
    assert highest["highest1"] >= 0.18
