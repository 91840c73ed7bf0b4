import dataclasses
import math
from pathlib import Path

import pytest

from yolk import loop
from yolk.cellspec import load_cell
from yolk.characterise.decks import CORNERS
from yolk.loop import Figures, LoopError, Targets, Weights, cost
from yolk.spice import SpiceError
from yolk.template import NFINGER_MAX, PFINGER_MAX

CASES = Path(__file__).parent / "cases" / "loop"
CELL_CASES = Path(__file__).parent / "cases" / "cells"
PLAIN = Targets("yolk_clkinv_2", "10f", (0.9, 1.1))
MARKED = Targets("yolk_clkinv_4", "20f", (0.9, 1.1), {"fall_ps": 46.0, "rise_ps": 46.0, "charge_fc": 13.5}, 27)
# energy 20 fJ at 20 ps fF per fJ over the stated load, and three sites of area at 1 ps per um2:
# 20 x 20 / 10 + 5.6304 at 10 fF, 20 x 20 / 20 + 5.6304 at 20 fF
FIXED = 45.6304
MARKED_FIXED = 25.6304


# a spread so narrow that no sample leaves the window unless the ratio does
NARROW = {"tt": 1e-4, "ss": 1e-4}
NO_MISMATCH = Weights(mismatch=0.0)


def figures(tt, ss, sigma=None, marks=None, energy=20.0, area=5.6304):
    return Figures({"tt": tt[0], "ss": ss[0]}, {"tt": tt[1], "ss": ss[1]}, energy, area, sigma or NARROW,
                   marks or {})


def both(value):
    return {"tt": value, "ss": value}


# the cost, term by term

def test_cost_of_a_slow_rise_by_hand():
    """tt 60 / 50 ps (1.2) and ss 52 / 50 (1.04), sigma 0.01: the slower edge 60, one balance row
    missed, 50 + 1000 x 0.1, and every tt sample outside, 10 x 30."""
    assert cost(figures((60, 50), (52, 50), both(0.01)), PLAIN) == pytest.approx(60 + 150 + 300 + FIXED)


def test_cost_of_a_slow_fall_by_hand():
    """The same edges the other way round: tt 50 / 60 (5/6) and ss 50 / 52. The slower edge is
    still 60, balance 50 + 1000 x (0.9 - 5/6), and again every tt sample outside."""
    assert cost(figures((50, 60), (50, 52), both(0.01)), PLAIN) == pytest.approx(
        60 + 50 + 1000 * (0.9 - 5 / 6) + 300 + FIXED)


@pytest.mark.parametrize("tt, ss, marks", [
    ((47.0, 44.0), (42.0, 44.0), {"fall_ps": 45.0, "rise_ps": 47.5, "charge_fc": 14.0}),
    ((44.0, 47.0), (44.0, 42.0), {"fall_ps": 47.5, "rise_ps": 45.0, "charge_fc": 14.0}),
])
def test_cost_with_marks_by_hand(tt, ss, marks):
    """The slower edge 47 ps. Two marks missed, each 50, one delay 1.5 ps past 46 and the charge
    0.5 fC past 13.5, 1000 x (1.5 / 46 + 0.5 / 13.5)."""
    assert cost(figures(tt, ss, None, marks), MARKED) == pytest.approx(
        47 + 100 + 1000 * (1.5 / 46 + 0.5 / 13.5) + MARKED_FIXED)


def test_the_slower_edge_counts_whichever_it_is():
    rise_slow = cost(figures((45.0, 44.0), (44.0, 44.0)), PLAIN)
    fall_slow = cost(figures((44.0, 45.0), (44.0, 44.0)), PLAIN)
    assert rise_slow == pytest.approx(45 + FIXED)
    assert fall_slow == pytest.approx(45 + FIXED)


def test_a_mark_just_met_costs_nothing():
    marks = {"fall_ps": 46.0, "rise_ps": 46.0, "charge_fc": 13.5}
    assert cost(figures((46.0, 46.0), (46.0, 46.0), None, marks), MARKED) == pytest.approx(46 + MARKED_FIXED)
    marks["charge_fc"] = 13.5135
    assert cost(figures((46.0, 46.0), (46.0, 46.0), None, marks), MARKED) == pytest.approx(
        46 + 50 + 1 + MARKED_FIXED)


# balance limits

@pytest.mark.parametrize("rise, outside", [
    (89.9, 0.001), (90.0, 0.0), (110.0, 0.0), (110.1, 0.001),
])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_balance_just_past_each_limit(rise, outside, corner):
    """Fall 100 ps: a ratio 0.001 outside misses the row, 50 + 1000 x 0.001 = 51 ps, and at the limit
    costs nothing."""
    edges = {"tt": (100.0, 100.0), "ss": (100.0, 100.0)}
    edges[corner] = (rise, 100.0)
    base = cost(figures((100.0, 100.0), (100.0, 100.0)), PLAIN, NO_MISMATCH)
    slower = max(edges["tt"]) - 100.0
    penalty = 50 + 1000 * outside if outside else 0.0
    assert cost(figures(edges["tt"], edges["ss"]), PLAIN, NO_MISMATCH) - base == pytest.approx(penalty + slower)


# the mismatch term: samples expected outside the window at both corners

def mismatch_cost(tt_ratio, ss_ratio, sigma):
    """The mismatch term alone, in ps: the cost with the term less the cost without it."""
    edges = figures((100 * tt_ratio, 100.0), (100 * ss_ratio, 100.0), sigma)
    return cost(edges, PLAIN) - cost(edges, PLAIN, NO_MISMATCH)


def test_mismatch_term_by_hand():
    """tt at 1.1 with sigma 0.02: half the samples above, 15. ss at 0.88 with sigma 0.02, one
    sigma below 0.9: Phi(1) = 0.841345 of them, 25.2404. 10 ps per sample, 402.404 ps."""
    assert mismatch_cost(1.1, 0.88, both(0.02)) == pytest.approx(402.404, abs=0.01)


@pytest.mark.parametrize("sigma, expected", [
    # tt 30 [Phi(-2) + Phi(-8)] + ss 30 [Phi(-4.5) + Phi(-0.5)]
    ({"tt": 0.02, "ss": 0.04}, 30 * (0.0227501 + 0.0000034 + 0.3085375)),
    # tt 30 [Phi(-1) + Phi(-4)] + ss 30 [Phi(-9) + Phi(-1)]
    ({"tt": 0.04, "ss": 0.02}, 30 * (0.1586553 + 0.0000317 + 0.1586553)),
])
def test_mismatch_term_with_unequal_sigmas(sigma, expected):
    """tt at 1.06 and ss at 0.92, the two corners' sigmas one way round and the other."""
    assert mismatch_cost(1.06, 0.92, sigma) == pytest.approx(10 * expected, rel=1e-5)


def test_a_step_towards_the_centre_lowers_the_term():
    """tt at 1.09 and ss at 0.95, sigma 0.03: the tt two-sigma band leaves the window at the top and
    the ss band at the bottom. One step of 0.01 towards the centre at both corners leaves the sum of
    the two bands' excesses at 0.06, and must still lower the term."""
    here, step = mismatch_cost(1.09, 0.95, both(0.03)), mismatch_cost(1.08, 0.94, both(0.03))
    assert (1.09 + 0.06 - 1.1) + (0.9 - 0.95 + 0.06) == pytest.approx((1.08 + 0.06 - 1.1) + (0.9 - 0.94 + 0.06))
    assert step < here - 10


@pytest.mark.parametrize("ratio", [0.9, 1.1])
def test_mismatch_at_each_limit_is_half_the_samples(ratio):
    assert loop.expected_misses(ratio, 0.01, 0.9, 1.1) == pytest.approx(15.0, rel=1e-9)



@pytest.mark.parametrize("ratio, expected", [(0.899, 16.19483), (1.101, 16.19483), (0.901, 13.80517)])
def test_mismatch_just_past_each_limit(ratio, expected):
    """A tenth of a sigma past a limit, 30 Phi(0.1); a tenth inside, 30 Phi(-0.1)."""
    assert loop.expected_misses(ratio, 0.01, 0.9, 1.1) == pytest.approx(expected, rel=1e-5)


def test_larger_devices_buy_fewer_misses():
    """The same ratios with sigma over the square root of two, as twice the gate area gives."""
    assert mismatch_cost(1.07, 0.93, both(0.03 / math.sqrt(2))) < mismatch_cost(1.07, 0.93, both(0.03))


def test_energy_weighs_less_on_a_larger_load():
    """The same 20 fJ costs 40 ps into 10 fF and 10 ps into 40 fF."""
    plain = cost(figures((50.0, 50.0), (50.0, 50.0)), PLAIN)
    heavy = cost(figures((50.0, 50.0), (50.0, 50.0)), Targets("yolk_clkinv_8", "40f", (0.9, 1.1)))
    assert plain - heavy == pytest.approx(40 - 10)


@pytest.mark.parametrize("load, value", [("10f", 10.0), ("0.02p", 20.0), ("80f", 80.0)])
def test_stated_load_in_ff(load, value):
    assert Targets("yolk_clkinv_4", load, (0.9, 1.1)).load_ff == pytest.approx(value)


@pytest.mark.parametrize("load", ["10", "10x", "f", ""])
def test_stated_load_garbled(load):
    with pytest.raises(LoopError, match="is not a capacitance"):
        Targets("yolk_clkinv_4", load, (0.9, 1.1)).load_ff


def test_weights_scale_their_terms():
    light = Weights(missed=0.0, balance=0.0, mismatch=0.0, energy=0.0, area=0.0)
    assert cost(figures((60, 50), (52, 50), both(0.01)), PLAIN, light) == pytest.approx(60)


# results that cannot be read

@pytest.mark.parametrize("change, message", [
    (lambda f: dataclasses.replace(f, rise_ps={"tt": 50.0}), "rise_ps at ss"),
    (lambda f: dataclasses.replace(f, fall_ps={"tt": math.nan, "ss": 50.0}), "fall_ps at tt"),
    (lambda f: dataclasses.replace(f, rise_ps={"tt": -1.0, "ss": 50.0}), "not above zero"),
    (lambda f: dataclasses.replace(f, sigma={"tt": 0.03}), "sigma at ss"),
    (lambda f: dataclasses.replace(f, sigma={"tt": 0.03, "ss": math.nan}), "sigma at ss"),
    (lambda f: dataclasses.replace(f, sigma={"tt": 0.03, "ss": "0.02"}), "sigma at ss"),
    (lambda f: dataclasses.replace(f, sigma={"tt": 0.03, "ss": -0.01}), "not above zero"),
    (lambda f: dataclasses.replace(f, sigma={"tt": 0.03, "ss": 0.0}), "not above zero"),
    (lambda f: dataclasses.replace(f, sigma=0.03), "not one value per corner"),
    (lambda f: dataclasses.replace(f, energy_fj=None), "energy_fj"),
])
def test_cost_refuses_a_missing_or_garbled_figure(change, message):
    with pytest.raises(LoopError, match=message):
        cost(change(figures((50.0, 50.0), (50.0, 50.0))), PLAIN)


def test_cost_refuses_a_missing_mark():
    marks = {"fall_ps": 45.0, "rise_ps": 45.0}
    with pytest.raises(LoopError, match="mark charge_fc"):
        cost(figures((45.0, 45.0), (45.0, 45.0), None, marks), MARKED)


def test_bench_results_read():
    assert loop.read_balance((CASES / "balance_good.out").read_text()) == {
        "ratio": 1.078941, "rise_ps": 49.19, "fall_ps": 45.59, "energy_fj": 102.133}
    assert loop.read_marks((CASES / "marks_good.out").read_text())["charge_fc"] == 13.39
    assert len(loop.read_mismatch((CASES / "mismatch_good.out").read_text())) == 30


@pytest.mark.parametrize("name, reader, error, message", [
    ("balance_missing.out", loop.read_balance, SpiceError, "lacks energy_fj"),
    ("balance_garbled.out", loop.read_balance, SpiceError, "not a number"),
    ("balance_negative.out", loop.read_balance, LoopError, "fall_ps = -45.59"),
    ("marks_nan.out", loop.read_marks, SpiceError, "charge_fc"),
    ("mismatch_short.out", loop.read_mismatch, SpiceError, "lacks ratio_29"),
])
def test_bad_bench_result_fails(name, reader, error, message):
    with pytest.raises(error, match=message):
        reader((CASES / name).read_text())


# targets from the locked rows

def test_targets_of_the_locked_rows():
    assert loop.targets("yolk_clkinv_4") == MARKED
    assert loop.targets("yolk_clkinv_2") == PLAIN
    assert loop.area_sites("yolk_clkinv_4") == 7 and loop.area_sites("yolk_clkinv_2") == 4


@pytest.mark.parametrize("name, message", [
    ("limits_two_loads.toml", "needs one stated load"),
    ("limits_no_balance.toml", "no row balance_clkinv_4"),
    ("nokit.toml", "cannot read it"),
])
def test_targets_refuse_rows_they_cannot_use(name, message):
    with pytest.raises(LoopError, match=message):
        loop.targets("yolk_clkinv_4", CASES / name)


# widths

def test_widths_snap_to_the_grid_and_the_finger_limits():
    cell = load_cell("yolk_clkinv_2")
    sized = loop.snapped(cell, [0.6, 3.0])
    assert (sized.devices["nfet"].w, sized.devices["pfet"].w) == (0.65, PFINGER_MAX)
    sized = loop.snapped(cell, [0.7512, 1.9026])
    assert (sized.devices["nfet"].w, sized.devices["pfet"].w) == (0.75, 1.905)
    sized = loop.snapped(cell, [NFINGER_MAX + 0.01, 0.6549])
    assert (sized.devices["nfet"].w, sized.devices["pfet"].w) == (NFINGER_MAX, 0.655)


def test_finger_plans():
    inverter = load_cell("yolk_clkinv_4", CELL_CASES)
    assert loop.plans(inverter) == [{"": 1}, {"": 2}, {"": 3}]
    assert loop.plans(loop.with_fingers(inverter, {"": 1})) == [{"": 1}, {"": 2}]
    assert loop.plans(loop.with_fingers(inverter, {"": 8})) == [{"": 7}, {"": 8}]
    two = loop.with_fingers(inverter, {"": 2})
    assert [device.fingers for device in two.devices.values()] == [2, 2]
    buffer = load_cell("yolk_clkbuf_4")
    assert loop.plans(buffer) == [{"stage1": 1, "stage2": 2}]


def test_sigma_scales_with_the_gate_area():
    """Pelgrom: twice the gate area, sigma over the square root of two."""
    cell = load_cell("yolk_clkinv_4", CELL_CASES)
    assert loop.gate_area(cell) == pytest.approx(2 * 0.15 * (0.77 + 2.12))
    double = dataclasses.replace(cell, devices={role: dataclasses.replace(device, fingers=4)
                                                for role, device in cell.devices.items()})
    assert 0.03 * math.sqrt(loop.gate_area(cell) / loop.gate_area(double)) == pytest.approx(0.03 / math.sqrt(2))


def test_cell_text_keeps_the_comments():
    source = (CELL_CASES / "yolk_clkinv_4.toml").read_text()
    cell = load_cell("yolk_clkinv_4", CELL_CASES)
    changed = dataclasses.replace(cell, sites=5, devices={
        "nfet": dataclasses.replace(cell.devices["nfet"], w=0.7, fingers=1),
        "pfet": dataclasses.replace(cell.devices["pfet"], w=2.0, fingers=1)})
    text = loop.cell_text(source, changed)
    assert text.splitlines()[0] == source.splitlines()[0]
    assert "sites = 5\n" in text
    assert "[nfet]\nw = 0.7        # per finger, um\nl = 0.15\nfingers = 1\n" in text
    assert "[pfet]\nw = 2\nl = 0.15\nfingers = 1\n" in text
    with pytest.raises(LoopError, match=r"no w under \[pfet\]"):
        loop.cell_text(source.replace("[pfet]\nw = 2.12\n", "[pfet]\n"), changed)


# decks

def test_bench_deck():
    bench = (loop.BENCHES / "balance_clkinv_4.sp").read_text()
    deck = loop.energy_deck(loop.bench_deck(bench, "/tmp/nokit.spice", CORNERS[1], "20f", 100))
    lines = deck.splitlines()
    assert lines[0] == bench.splitlines()[0]
    assert lines[1].endswith("sky130.lib.spice ss") and lines[2] == ".include /tmp/nokit.spice"
    assert ".temp 100" in lines and ".param vdd=1.6 cload=20f" in lines
    assert "print energy_fj" in lines and lines.count(".endc") == 1
    marks = (loop.BENCHES / "marks_clkinv_4.sp").read_text()
    assert ".param vdd=1.8 cload=20f" in loop.bench_deck(marks, "/tmp/nokit.spice", CORNERS[0], None, 27)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".param vdd=1.8 cload=20f", ".param vdd=1.8"), "not one"),
    (lambda text: text.replace("* Balance", "Balance", 1), "title line"),
])
def test_bench_deck_refuses_a_bench_it_cannot_read(edit, message):
    bench = edit((loop.BENCHES / "balance_clkinv_4.sp").read_text())
    with pytest.raises(LoopError, match=message):
        loop.bench_deck(bench, "/tmp/nokit.spice", CORNERS[0], "20f", 25)


def test_energy_deck_needs_one_control_block():
    with pytest.raises(LoopError, match="0 .endc lines"):
        loop.energy_deck("* nothing\n.end\n")


def test_mismatch_deck():
    deck = loop.mismatch_deck("yolk_clkinv_4", "/tmp/nokit.spice", "20f")
    assert deck.splitlines()[1].endswith(" tt_mm") and ".option seed=1" in deck and ".temp 25" in deck
    assert deck.count(" yolk_clkinv_4\n") == 30
    assert "x0 IN OUT0 VPWR VGND VPWR VGND yolk_clkinv_4" in deck
    assert "meas tran tfall0 trig v(IN) val=0.9 rise=1 targ v(OUT0) val=0.9 fall=1" in deck


def test_mismatch_deck_at_ss():
    deck = loop.mismatch_deck("yolk_clkinv_4", "/tmp/nokit.spice", "20f", CORNERS[1])
    assert deck.splitlines()[1].endswith(" ss_mm") and ".temp 100" in deck and "vpwr VPWR 0 1.6" in deck
    assert "meas tran trise29 trig v(IN) val=0.8 fall=1 targ v(OUT29) val=0.8 rise=1" in deck


# the loop's own bookkeeping, with the simulation replaced

class Counting(loop.Loop):
    """A loop whose candidates are neither drawn nor simulated: each costs its distance from a
    fixed point, so the search and the cache can be followed."""

    def __init__(self, tmp_path, budget):
        super().__init__("yolk_clkinv_2", runs=tmp_path, budget=budget)
        self.sigma_start, self.area_start = both(0.03), loop.gate_area(self.base)
        self.simulated = []

    def write_candidate(self, cell, folder):
        return cell

    def extract(self, cell, folder):
        return Path(folder) / "extracted.spice"

    def simulate(self, netlist, folder):
        self.simulated.append(Path(folder).name)
        widths = [device.w for device in self.current.devices.values()]
        rise = 50 + 100 * abs(widths[1] - 2.0)
        return {"tt": {"rise_ps": rise, "fall_ps": 50 + 100 * abs(widths[0] - 0.8), "energy_fj": 20.0},
                "ss": {"rise_ps": 50.0, "fall_ps": 50.0, "energy_fj": 20.0}, "marks": {}}

    def evaluate(self, level, cell):
        self.current = cell
        return super().evaluate(level, cell)


def test_each_snapped_candidate_is_evaluated_once(tmp_path):
    counting = Counting(tmp_path, budget=10)
    cell = counting.base
    first = counting.evaluate("extracted", loop.snapped(cell, [0.8001, 1.9199]))
    again = counting.evaluate("extracted", loop.snapped(cell, [0.7999, 1.9201]))
    assert first is again and len(counting.simulated) == 1


def test_the_budget_stops_the_search(tmp_path):
    counting = Counting(tmp_path, budget=5)
    counting.search("extracted", counting.base, 100)
    assert len([record for record in counting.history if record.level == "extracted"]) == 5


def test_a_candidate_that_cannot_be_drawn_costs_the_most(tmp_path):
    counting = Counting(tmp_path, budget=5)

    def refuse(cell, folder):
        raise loop.LayoutError("yolk_clkinv_2: the drawing needs 9 um")
    counting.write_candidate = refuse
    record = counting.evaluate("schematic", counting.base)
    assert record.cost == loop.UNUSABLE and record.error.startswith("not drawn: yolk_clkinv_2")


def test_evaluation_budget_default():
    assert loop.Loop("yolk_clkinv_2").budget == 40
    assert loop.Loop("yolk_clkbuf_4").budget == 80


def test_samples_inside_count_each_limit():
    """The report counts a sample at 0.9 or 1.1 inside, as the rows' min and max hold it, and one
    0.0001 past either limit outside."""
    assert loop.inside([0.9, 1.1, 1.0], 0.9, 1.1) == 3
    assert loop.inside([0.8999, 1.1001, 1.0], 0.9, 1.1) == 1
    assert loop.inside([1.1001, 0.8999], 0.9, 1.1) == loop.inside([0.8999, 1.1001], 0.9, 1.1) == 0
