import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from yolk import ROOT
from yolk.cellspec import load_cell
from yolk.characterise import decks, grid, liberty, logic, reader, run, tables
from yolk.characterise.decks import Corner, DeckError, Edge, Point
from yolk.characterise.grid import GridError
from yolk.characterise.liberty import LibertyError
from yolk.characterise.logic import Arc, LogicError
from yolk.characterise.reader import ReaderError
from yolk.characterise.tables import CellFigures, TableError, Timing
from yolk.families import FAMILIES
from yolk.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "characterise"
CELL_CASES = Path(__file__).parent / "cases" / "cells"

TT = Corner("tt", "tt", 1.8, 25)
SS = Corner("ss", "ss", 1.6, 100)
INVERTER = FAMILIES["inverter"]
[INVERTER_ARC] = logic.arcs(INVERTER.inputs, INVERTER.function)


def case(name):
    return (CASES / name).read_text()


# logic.evaluate

@pytest.mark.parametrize("function, levels, value", [
    ("!A&B", {"A": 0, "B": 1}, 1),
    ("!A&B", {"A": 1, "B": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 0}, 1),
    # & before ^: A ^ (B & C), never (A ^ B) & C
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 1),
    ("B&C^A", {"A": 1, "B": 1, "C": 0}, 1),
    # ^ before |: A | (B ^ C), never (A | B) ^ C
    ("A|B^C", {"A": 1, "B": 1, "C": 1}, 1),
    ("B^C|A", {"A": 1, "B": 1, "C": 1}, 1),
    ("(A|B)^C", {"A": 1, "B": 1, "C": 1}, 0),
    # & before |
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("(A|B)&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("!!A", {"A": 1}, 1),
    ("!(!(A))", {"A": 0}, 0),
    (" A & B ", {"A": 1, "B": 1}, 1),
    ("1", {}, 1),
    ("0", {}, 0),
    ("A&0", {"A": 1}, 0),
    ("A|1", {"A": 0}, 1),
    ("!0", {}, 1),
])
def test_evaluate(function, levels, value):
    assert logic.evaluate(function, levels) == value


def test_evaluate_unknown_pin():
    with pytest.raises(LogicError, match="names C, which is not an input"):
        logic.evaluate("A&C", {"A": 1, "B": 1})


@pytest.mark.parametrize("function", ["", "  ", "A&", "&A", "(A", "A)", "()", "A B", "A+B", "A*B", "A'",
                                      "A&&B", "!", "10", "A|(B"])
def test_evaluate_garbled(function):
    with pytest.raises(LogicError):
        logic.evaluate(function, {"A": 1, "B": 0})


# logic.arcs and sense

def test_arcs_of_an_inverter():
    assert logic.arcs(("A",), {"Y": "!A"}) == [Arc("A", "Y", (), -1)]
    assert INVERTER_ARC.key == "A_Y" and INVERTER_ARC.when == ""


def test_arcs_of_a_buffer():
    assert logic.arcs(("A",), {"X": "A"}) == [Arc("A", "X", (), 1)]


def test_arcs_of_an_and():
    found = logic.arcs(("A", "B"), {"X": "A&B"})
    assert found == [Arc("A", "X", (("B", 1),), 1), Arc("B", "X", (("A", 1),), 1)]
    assert [arc.key for arc in found] == ["A_X_B1", "B_X_A1"]
    assert [arc.when for arc in found] == ["B", "A"]


def test_arcs_of_a_nor():
    found = logic.arcs(("A", "B"), {"Y": "!(A|B)"})
    assert found == [Arc("A", "Y", (("B", 0),), -1), Arc("B", "Y", (("A", 0),), -1)]
    assert [arc.when for arc in found] == ["!B", "!A"]


def test_arcs_of_an_xor():
    found = logic.arcs(("A", "B"), {"X": "A^B"})
    assert found == [Arc("A", "X", (("B", 0),), 1), Arc("A", "X", (("B", 1),), -1),
                     Arc("B", "X", (("A", 0),), 1), Arc("B", "X", (("A", 1),), -1)]
    assert logic.sense(found[:2]) == "non_unate"


def test_arcs_of_constant_outputs():
    assert logic.arcs((), {"HI": "1", "LO": "0"}) == []
    assert logic.arcs(("A",), {"X": "A&0"}) == []


def test_sense():
    rising, falling = Arc("A", "X", (), 1), Arc("A", "X", (("B", 1),), -1)
    assert logic.sense([rising]) == "positive_unate"
    assert logic.sense([falling]) == "negative_unate"
    assert logic.sense([rising, falling]) == logic.sense([falling, rising]) == "non_unate"
    with pytest.raises(LogicError):
        logic.sense([])


def test_states_and_when():
    states = logic.states(("A", "B"))
    assert states == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert [logic.when(levels) for levels in states] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert logic.states(()) == [{}] and logic.when({}) == ""


# grid

def test_geometric_axes():
    slews = grid.slews()
    assert len(slews) == 7
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    ratios = np.diff(np.log(slews))
    assert ratios == pytest.approx(np.full(6, math.log(150) / 6))
    loads = grid.loads(4)
    assert loads[0] == pytest.approx(0.001) and loads[-1] == pytest.approx(0.12)


def test_refined_axis():
    assert grid.refined([1.0, 4.0, 16.0]) == pytest.approx([1.0, 2.0, 4.0, 8.0, 16.0])
    fine = grid.refined(grid.slews())
    assert len(fine) == 13 and fine[::2] == grid.slews()


@pytest.mark.parametrize("call", [
    lambda: grid.geometric(0, 1),
    lambda: grid.geometric(-0.1, 1),
    lambda: grid.geometric(1, 1),
    lambda: grid.geometric(2, 1),
    lambda: grid.geometric(0.1, 1, count=1),
    lambda: grid.loads(0),
    lambda: grid.loads(-1),
    lambda: grid.refined([1.0, 1.0, 2.0]),
    lambda: grid.refined([2.0, 1.0]),
    lambda: grid.bends([1.0, 2.0, 3.0], [np.ones((4, 1))], 0),
    lambda: grid.bends([1.0, 2.0, 3.0], [np.ones((3, 1))], 1),
], ids=["zero", "negative", "flat", "falling", "one point", "no drive", "negative drive", "repeated", "falling fine",
        "rows", "columns"])
def test_bad_axes(call):
    with pytest.raises(GridError):
        call()


def bent(miss, axis=0):
    """One midpoint between 1.0 and 3.0, off the straight line by miss."""
    column = np.array([[1.0], [2.0 + miss], [3.0]])
    return [column if axis == 0 else column.T]


@pytest.mark.parametrize("axis", [0, 1])
def test_bend_threshold(axis):
    # share = miss / (2 + miss + 0.004): 0.0410 gives 0.020049, 0.0408 gives 0.019953
    assert grid.kept([1.0, 2.0, 3.0], bent(0.0410, axis), axis) == [0, 1, 2]
    assert grid.kept([1.0, 2.0, 3.0], bent(0.0408, axis), axis) == [0, 2]
    assert grid.kept([1.0, 2.0, 3.0], bent(-0.0410, axis), axis) == [0, 1, 2]
    assert grid.kept([1.0, 2.0, 3.0], bent(-0.0392, axis), axis) == [0, 2]


def test_floor_on_small_delays():
    # 0.05 ps on a 2 ps delay: 0.00005 / (0.002 + 0.004) = 0.0083, where the bare share would be 0.025
    table = np.array([[0.00195], [0.00200], [0.00195]])
    assert grid.kept([1.0, 2.0, 3.0], [table], 0) == [0, 2]
    assert grid.kept([1.0, 2.0, 3.0], [table * 1000], 0) == [0, 1, 2]


def test_small_miss_on_a_small_delay_is_no_bend():
    table = np.array([[0.0019], [0.0020], [0.0019]])
    assert grid.kept([1.0, 2.0, 3.0], [table], 0) == [0, 2]


def test_bends_only_on_base_columns():
    # the midpoint row bends only in a midpoint column, which may be dropped
    table = np.array([[1.0, 1.0, 1.0], [2.0, 5.0, 2.0], [3.0, 3.0, 3.0]])
    assert grid.kept([1.0, 2.0, 3.0], [table], 0) == [0, 2]


def steps(misses):
    """A straight table on 1 to 11 with each midpoint (2, 4, ... 10) off by its miss."""
    values = np.arange(1.0, 12.0)
    for k, miss in enumerate(misses):
        values[2 * k + 1] += miss
    return [values[:, None]]


def test_at_most_added_bends_largest_first():
    axis = [float(x) for x in range(1, 12)]
    # shares: 0.091, 0.048, 0.143, 0.059, 0.005 at fine indices 1, 3, 5, 7, 9
    misses = [0.2, 0.2, 1.0, 0.5, 0.05]
    assert grid.ADDED == 3
    assert grid.kept(axis, steps(misses), 0) == [0, 1, 2, 4, 5, 6, 7, 8, 10]
    assert grid.kept(axis, steps(misses), 0, limit=4) == [0, 1, 2, 3, 4, 5, 6, 7, 8, 10]
    assert grid.kept(axis, steps(misses), 0, limit=0) == [0, 2, 4, 6, 8, 10]


def test_added_bends_do_not_follow_position():
    axis = [float(x) for x in range(1, 12)]
    # shares: 0.005, 0.061, 0.143, 0.048, 0.091, so the one at 7 is past the threshold and still dropped
    misses = [0.01, 0.26, 1.0, 0.4, 1.0]
    assert grid.kept(axis, steps(misses), 0) == [0, 2, 3, 4, 5, 6, 8, 9, 10]


def test_worst_table_decides_the_bend():
    axis = [1.0, 2.0, 3.0]
    assert grid.kept(axis, bent(0.0) + bent(0.2), 0) == [0, 1, 2]
    assert grid.kept(axis, bent(0.2) + bent(0.0), 0) == [0, 1, 2]


# tables

def edge_arrays(delay, slew, energy, charge=None):
    arrays = {"delay": np.array(delay, float), "slew": np.array(slew, float), "energy": np.array(energy, float)}
    if charge is not None:
        arrays["charge"] = np.array(charge, float)
    return arrays


def test_worst_side_state_both_orders():
    # state 1 is slower at the first point, state 2 at the second
    first = edge_arrays([[1.0, 2.0]], [[0.10, 0.20]], [[5.0, 1.0]])
    second = edge_arrays([[1.5, 1.2]], [[0.30, 0.40]], [[2.0, 3.0]])
    for candidates in ([first, second], [second, first]):
        found = tables.worst(candidates)
        assert found["delay"].tolist() == [[1.5, 2.0]]
        assert found["slew"].tolist() == [[0.30, 0.20]]
        assert found["energy"].tolist() == [[5.0, 3.0]]


def test_worst_of_nothing():
    with pytest.raises(TableError):
        tables.worst([])


def test_timings_of_a_majority_gate():
    """A of a majority gate switches X with B = 0, C = 1 and with B = 1, C = 0; the slower state wins per point."""
    arcs = logic.arcs(("A", "B", "C"), {"X": "A&B|A&C|B&C"})
    a_arcs = [arc for arc in arcs if arc.pin == "A"]
    assert [arc.side for arc in a_arcs] == [(("B", 0), ("C", 1)), (("B", 1), ("C", 0))]
    arrays = {}
    for arc in arcs:
        for edge in ("rise", "fall"):
            arrays[(arc.key, edge)] = edge_arrays([[1.0, 1.0]], [[0.1, 0.1]], [[1.0, 1.0]])
    arrays[(a_arcs[0].key, "rise")] = edge_arrays([[2.0, 1.0]], [[0.2, 0.1]], [[1.0, 4.0]])
    arrays[(a_arcs[1].key, "rise")] = edge_arrays([[1.0, 3.0]], [[0.1, 0.3]], [[2.0, 1.0]])
    found = {timing.pin: timing for timing in tables.timings(arcs, arrays)}
    assert sorted(found) == ["A", "B", "C"]
    assert found["A"].sense == "positive_unate"
    assert found["A"].fine["delay"]["rise"].tolist() == [[2.0, 3.0]]
    assert found["A"].fine["slew"]["rise"].tolist() == [[0.2, 0.3]]
    assert found["A"].fine["energy"]["rise"].tolist() == [[2.0, 4.0]]
    assert found["A"].fine["delay"]["fall"].tolist() == [[1.0, 1.0]]


def test_timings_refuse_non_unate():
    arcs = logic.arcs(("A", "B"), {"X": "A^B"})
    with pytest.raises(TableError, match="A to X is non-unate"):
        tables.timings(arcs, {})


def capacitance_arrays(arc, rise_charge, fall_charge, shape=(13, 3)):
    """Charge arrays of one arc, the input's rising and falling charge (pC) at the capacitance point only."""
    fine = grid.refined(grid.slews())
    row = int(np.argmin([abs(slew - tables.CAPACITANCE_SLEW) for slew in fine]))
    arrays = {}
    for input_edge, output_edge in zip(("rise", "fall"), decks.output_edges(arc)):
        charge = np.full(shape, 99.0)
        charge[row, 0] = rise_charge if input_edge == "rise" else fall_charge
        arrays[(arc.key, output_edge)] = {"charge": charge}
    return arrays, fine


def test_capacitance_of_an_inverter():
    arrays, fine = capacitance_arrays(INVERTER_ARC, 0.0135, -0.0126)
    assert fine[4] == pytest.approx(0.053133, abs=1e-6)
    found = tables.capacitance([INVERTER_ARC], arrays, 1.8, fine)
    assert found == {"A": {"rise": pytest.approx(0.0075), "fall": pytest.approx(0.007)}}


@pytest.mark.parametrize("rise_charge, fall_charge, edge", [
    (-0.0135, -0.0126, "rise"),
    (0.0, -0.0126, "rise"),
    (0.0135, 0.0126, "fall"),
    (0.0135, 0.0, "fall"),
])
def test_capacitance_sign(rise_charge, fall_charge, edge):
    arrays, fine = capacitance_arrays(INVERTER_ARC, rise_charge, fall_charge)
    with pytest.raises(TableError, match=f"A_Y: the input takes .* pC on its {edge} edge"):
        tables.capacitance([INVERTER_ARC], arrays, 1.8, fine)


def test_capacitance_largest_over_side_states():
    arcs = [arc for arc in logic.arcs(("A", "B", "C"), {"X": "A&B|A&C|B&C"}) if arc.pin == "A"]
    small, _ = capacitance_arrays(arcs[0], 0.009, -0.018)
    large, fine = capacitance_arrays(arcs[1], 0.018, -0.009)
    for ordered in (arcs, arcs[::-1]):
        found = tables.capacitance(ordered, small | large, 1.8, fine)
        assert found == {"A": {"rise": pytest.approx(0.01), "fall": pytest.approx(0.01)}}


def grid_points(shape, skip=None):
    points, results = [], []
    for i in range(shape[0]):
        for j in range(shape[1]):
            if (i, j) == skip:
                continue
            points.append(Point(INVERTER_ARC, 0.01 * (i + 1), 0.001 * (j + 1), (i, j)))
            results.append({"rise": Edge(0.1 + i, 0.2 + j, 0.3, -0.004), "fall": Edge(0.05, 0.06, 0.07, 0.005)})
    return points, results


def test_fine_arrays():
    points, results = grid_points((2, 3))
    arrays = tables.fine_arrays(points, results, (2, 3))
    assert sorted(arrays) == [("A_Y", "fall"), ("A_Y", "rise")]
    assert arrays[("A_Y", "rise")]["delay"].tolist() == [[0.1, 0.1, 0.1], [1.1, 1.1, 1.1]]
    assert arrays[("A_Y", "rise")]["slew"].tolist() == [[0.2, 1.2, 2.2], [0.2, 1.2, 2.2]]
    assert arrays[("A_Y", "fall")]["charge"].tolist() == [[0.005] * 3] * 2


def test_fine_arrays_missing_point():
    points, results = grid_points((2, 3), skip=(1, 2))
    with pytest.raises(TableError, match="1 points of delay were not measured"):
        tables.fine_arrays(points, results, (2, 3))


def test_fine_arrays_nan_never_passes():
    points, results = grid_points((2, 3))
    results[4] = {"rise": Edge(0.1, 0.2, math.nan, -0.004), "fall": results[4]["fall"]}
    with pytest.raises(TableError, match="A_Y rise: 1 points of energy were not measured"):
        tables.fine_arrays(points, results, (2, 3))


def test_axes_keep_every_base_point_without_timings():
    assert tables.axes([], list(range(13)), list(range(5))) == ([0, 2, 4, 6, 8, 10, 12], [0, 2, 4])


# decks: the deck text

def test_corner_names():
    assert TT.library == "tt_025C_1v80"
    assert SS.library == "ss_100C_1v60"
    assert Corner("ff", "ff", 1.95, -40).library == "ff_n40C_1v95"


def test_timing_deck_text():
    points = [Point(INVERTER_ARC, 0.03, 0.02, (0, 0))]
    text, names, times = decks.timing_deck("yolk_clkinv_4", INVERTER, "/cells/yolk_clkinv_4.spice", TT, points, 3.0,
                                           "/models/sky130.lib.spice", "title line")
    lines = text.splitlines()
    assert lines[:4] == ["* title line", '.lib "/models/sky130.lib.spice" tt',
                         '.include "/cells/yolk_clkinv_4.spice"', ".temp 25"]
    assert times == pytest.approx((0.1, 5.6, 11.1))
    # a straight ramp of 0.05 ns, whose 20 % to 80 % time is 0.03 ns
    assert "vin0 in0 0 pwl(0 0 0.1n 0 0.15n 1.8 5.6n 1.8 5.65n 0)" in lines
    assert "x0 in0 out0 vpwr0 0 vpb0 0 yolk_clkinv_4" in lines
    assert "cl0 out0 0 0.02p" in lines
    assert "meas tran p0e0_delay when v(out0)=0.9 fall=1 td=0.1n" in lines
    assert "meas tran p0e1_lower when v(out0)=0.36 rise=1 td=5.6n" in lines
    assert "meas tran p0e1_upper when v(out0)=1.44 rise=1 td=5.6n" in lines
    assert "meas tran p0e0_qvpwr0 integ i(vvpwr0) from=0.1n to=5.6n" in lines
    assert "meas tran p0e1_ivpb0 avg i(vvpb0) from=10.9n to=11.1n" in lines
    assert len(names) == 18 and len(set(names)) == 18
    assert lines[-2:] == [".endc", ".end"]


def test_output_edges_follow_the_sense():
    assert decks.output_edges(Arc("A", "X", (), 1)) == ("rise", "fall")
    assert decks.output_edges(Arc("A", "Y", (), -1)) == ("fall", "rise")


def test_transistors():
    assert decks.transistors("XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1\nX1 a b c d sky130_fd_pr__pfet_01v8 w=1\n") == 2
    with pytest.raises(DeckError, match="no sky130_fd_pr device"):
        decks.transistors("* nothing\nR1 a b 1k\n")


# decks: the figures read back

def two_points():
    return [Point(INVERTER_ARC, 0.03, 0.02, (0, 0)), Point(INVERTER_ARC, 0.3, 0.05, (1, 1))]


def read(text):
    points = two_points()
    _, names, times = decks.timing_deck("inverter_1_1", INVERTER, "unused.spice", TT, points, 3.0, "unused.lib", "t")
    return decks.read_timing(text, names, points, TT, times)


def test_read_timing_by_hand():
    """Figures of timing_good.out, calculated from the numbers in the case.

    Input edges start at 0.1 ns (rising) and 5.6 ns (falling), and each
    window is 5.5 ns. The inverter's output falls after the first edge.
    """
    first, second = read(case("timing_good.out"))
    fall, rise = first["fall"], first["rise"]

    # delay: output 50 % less (edge start + ramp / 2), ramp 0.03 / 0.6 = 0.05 ns
    assert fall.delay == pytest.approx(0.160 - 0.125)
    assert rise.delay == pytest.approx(5.675 - 5.625)
    assert fall.slew == pytest.approx(0.175 - 0.145)
    assert rise.slew == pytest.approx(5.695 - 5.655)

    # energy on the falling output, in fJ:
    # VPWR 3.0 fC less 20 nA x 5.5 ns = 0.11 fC, VPB -0.1 fC less 1 pA x 5.5 ns = 0.0000055 fC,
    # 1.8 V x 2.7899945 fC = 5.0219901 fJ
    assert fall.energy == pytest.approx(0.0050219901, rel=1e-7)
    # on the rising output: VPWR 41.0 fC less 4 pA x 5.5 ns = 0.000022 fC, VPB 0.2 fC,
    # 1.8 V x 41.199978 fC = 74.1599604 fJ, less 20 fF x 1.8 V squared = 64.8 fJ
    assert rise.energy == pytest.approx(0.0093599604, rel=1e-7)

    # input charge in pC, positive on the input's rising edge
    assert fall.input_charge == pytest.approx(0.005)
    assert rise.input_charge == pytest.approx(-0.005)

    # the second point: ramp 0.5 ns, 50 fF
    assert second["fall"].delay == pytest.approx(0.43 - 0.35)
    assert second["rise"].delay == pytest.approx(5.97 - 5.85)
    assert second["fall"].slew == pytest.approx(0.08)
    assert second["rise"].slew == pytest.approx(0.12)
    # 1.8 V x 19.7899945 fC; 1.8 V x 120.199978 fC less 50 fF x 3.24 V2
    assert second["fall"].energy == pytest.approx(0.0356219901, rel=1e-7)
    assert second["rise"].energy == pytest.approx(0.0543599604, rel=1e-7)
    assert second["fall"].input_charge == pytest.approx(0.0052)


@pytest.mark.parametrize("name, error, message", [
    ("timing_missing.out", SpiceError, "lacks p0e1_qin0"),
    ("timing_garbled.out", SpiceError, "p0e0_upper = '1.45000e-1O', which is not a number"),
    ("timing_twice.out", SpiceError, "printed p1e0_delay twice"),
    ("timing_error.out", SpiceError, "ngspice reported 3 errors, first: Error: measure  p1e0_delay"),
    ("timing_unsettled.out", DeckError, "slew 0.03 ns, load 20 fF, output rise: the output stands at 1.750 V"),
    ("timing_zero_slew.out", DeckError, "slew 0.3 ns, load 50 fF, output rise: the output slew comes out at 0 ns"),
    ("timing_negative_slew.out", DeckError, "slew 0.03 ns, load 20 fF, output fall: the output slew comes out at -0.03"),
])
def test_read_timing_refuses(name, error, message):
    with pytest.raises(error, match=message):
        read(case(name))


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, settled", [
    ("p0e1_end = 1.800000e+00", "p0e1_end = 1.764100e+00", True),
    ("p0e1_end = 1.800000e+00", "p0e1_end = 1.763900e+00", False),
    ("p0e0_end = 1.000000e-06", "p0e0_end = 3.590000e-02", True),
    ("p0e0_end = 1.000000e-06", "p0e0_end = 3.610000e-02", False),
    ("p0e0_end = 1.000000e-06", "p0e0_end = -3.610000e-02", False),
])
def test_settled_limit(old, new, settled):
    text = replaced(case("timing_good.out"), old, new)
    if settled:
        read(text)
    else:
        with pytest.raises(DeckError, match="has not settled"):
            read(text)


def test_read_timing_needs_the_marker_once():
    good = case("timing_good.out")
    with pytest.raises(SpiceError, match="marker 'yolk-figures' 0 times"):
        read(good.replace("yolk-figures\n", ""))
    with pytest.raises(SpiceError, match="marker 'yolk-figures' 2 times"):
        read(good.replace("yolk-figures\n", "yolk-figures\nyolk-figures\n"))


def test_read_timing_empty():
    with pytest.raises(SpiceError):
        read("")


# the inverter's Y at the level of each state, at tt
LEVELS = [("out0_y", 1.8), ("out1_y", 0.0)]


def leakage(text, levels=LEVELS):
    return decks.read_leakage(text, ["leak0", "leak1"], levels, TT.vdd)


def test_read_leakage():
    assert leakage(case("leakage_good.out")) == pytest.approx([0.007, 1.3])


def test_read_leakage_refuses_negative():
    with pytest.raises(DeckError, match="leak1: the supplies take 1.3e-09 W back"):
        leakage(case("leakage_negative.out"))


def test_leakage_limit():
    text = case("leakage_good.out")
    assert leakage(replaced(text, "leak1 = 1.300000e-09", "leak1 = 0.000000e+00")) == [pytest.approx(0.007), 0.0]
    with pytest.raises(DeckError):
        leakage(replaced(text, "leak1 = 1.300000e-09", "leak1 = -1.000000e-21"))


@pytest.mark.parametrize("old, new, message", [
    ("leak1 = 1.300000e-09\n", "", "lacks leak1"),
    ("leak1 = 1.300000e-09", "leak1 = 1.3e-O9", "not a number"),
    ("leak1 = 1.300000e-09", "leak1 = 1.300000e-09\nleak1 = 1.300000e-09", "twice"),
    ("leak1 = 1.300000e-09", "Error: no such vector leak1", "errors"),
    ("leak1 = 1.300000e-09", "leak1 = nan", "not a number"),
    ("out1_y = 2.417205e-09\n", "", "lacks out1_y"),
    ("out1_y = 2.417205e-09", "out1_y = 2.4e-O9", "not a number"),
])
def test_read_leakage_bad_output(old, new, message):
    with pytest.raises(SpiceError, match=message):
        leakage(replaced(case("leakage_good.out"), old, new))


# 2 % of 1.8 V from each rail, 0.036 V
@pytest.mark.parametrize("node, volts, holds", [
    ("out1_y", "3.599900e-02", True), ("out1_y", "3.600100e-02", False), ("out1_y", "-3.600100e-02", False),
    ("out0_y", "1.764010e+00", True), ("out0_y", "1.763990e+00", False), ("out0_y", "1.836010e+00", False),
])
def test_leakage_output_levels(node, volts, holds):
    old = {"out0_y": "out0_y = 1.800000e+00", "out1_y": "out1_y = 2.417205e-09"}[node]
    text = replaced(case("leakage_good.out"), old, f"{node} = {volts}")
    if holds:
        assert leakage(text) == pytest.approx([0.007, 1.3])
    else:
        with pytest.raises(DeckError, match=f"{node}: the output stands at .* V, where its function puts it"):
            leakage(text)


def test_leakage_deck_text():
    text, names, levels = decks.leakage_deck("yolk_clkinv_4", INVERTER, "cell.spice", SS, logic.states(("A",)),
                                             "models.lib", "title line")
    lines = text.splitlines()
    assert lines[:4] == ["* title line", '.lib "models.lib" ss', '.include "cell.spice"', ".temp 100"]
    assert "vin0_a in0_a 0 0" in lines and "vin1_a in1_a 0 1.6" in lines
    assert "x1 in1_a out1_y vpwr1 0 vpb1 0 yolk_clkinv_4" in lines
    assert "let leak1 = -1.6 * (i(vvpwr1) + i(vvpb1))" in lines
    assert "print leak0 leak1 out0_y out1_y" in lines
    assert names == ["leak0", "leak1"]
    assert levels == [("out0_y", 1.6), ("out1_y", 0.0)]


# a cell without inputs: the tie, in its one state

TIE = FAMILIES["tie"]


def test_tie_leakage_deck_text():
    text, names, levels = decks.leakage_deck("yolk_conb_1", TIE, "cell.spice", SS, logic.states(()),
                                             "models.lib", "title line")
    lines = text.splitlines()
    assert not [line for line in lines if line.startswith("vin")]
    assert "x0 out0_hi out0_lo vpwr0 0 vpb0 0 yolk_conb_1" in lines
    assert "print leak0 out0_hi out0_lo" in lines
    assert names == ["leak0"]
    assert levels == [("out0_hi", 1.6), ("out0_lo", 0.0)]


def test_tie_leakage():
    levels = [("out0_hi", 1.8), ("out0_lo", 0.0)]
    assert decks.read_leakage(case("leakage_tie.out"), ["leak0"], levels, TT.vdd) == pytest.approx([3.590878e-08])


def test_tie_leakage_in_the_second_state():
    levels = [("out0_hi", 1.8), ("out0_lo", 0.0)]
    with pytest.raises(DeckError, match="out0_hi: the output stands at 0.0002 V, where its function puts it at 1.8 V"):
        decks.read_leakage(case("leakage_tie_stuck.out"), ["leak0"], levels, TT.vdd)


def test_plan_of_a_tie(tmp_path):
    netlist = tmp_path / "yolk_conb_1.spice"
    netlist.write_text("X0 VPWR LO HI VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15\n"
                       "X1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    cell = load_cell("yolk_conb_1", CELL_CASES)
    family, arcs, states, points, fine_slews, fine_loads, jobs = run.plan(cell, TT, netlist)
    assert (arcs, states, points) == ([], [{}], [])
    assert [job[0] for job in jobs] == ["leakage"]


def test_plan_refuses_an_input_in_a_constant(tmp_path, monkeypatch):
    netlist = tmp_path / "yolk_conb_1.spice"
    netlist.write_text("X1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    monkeypatch.setitem(FAMILIES, "tie", dataclasses.replace(TIE, function={"HI": "1", "LO": "!HI"}))
    with pytest.raises(run.CharacteriseError, match="yolk_conb_1: output LO of a cell without inputs: "
                                                    "'!HI' names HI, which is not an input"):
        run.plan(load_cell("yolk_conb_1", CELL_CASES), TT, netlist)


# run: deck planning

def test_plan_keeps_each_deck_under_the_transistor_limit(tmp_path):
    netlist = tmp_path / "yolk_clkinv_4.spice"
    devices = 7
    netlist.write_text("".join(f"X{k} Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" for k in range(devices)))
    cell = load_cell("yolk_clkinv_4", CELL_CASES)
    family, arcs, states, points, fine_slews, fine_loads, jobs = run.plan(cell, TT, netlist)
    assert len(points) == 13 * 13
    timing = [job for job in jobs if job[0] == "timing"]
    assert [job[0] for job in jobs].count("leakage") == 1
    counts = [sum(line.startswith("x") for line in job[2].splitlines()) for job in timing]
    assert sum(counts) == len(points)
    assert max(counts) * devices <= run.DECK_TRANSISTORS
    assert len(timing) == math.ceil(len(points) / (run.DECK_TRANSISTORS // devices))


def test_missing_extracted_netlist(tmp_path):
    cell = load_cell("yolk_clkinv_4", CELL_CASES)
    with pytest.raises(run.CharacteriseError, match=r"no extracted netlist .* \(run signoff extract first\)"):
        run.characterise_all([cell], (TT,), extracted=tmp_path, runs=tmp_path / "runs")


# reader

def small_table():
    library = reader.parse(case("small_tt.lib"))
    return reader.arc_tables(library, "yolk_clkinv_4", "Y", "A")["cell_rise"]


def test_table_at_grid_points_and_corners():
    table = small_table()
    assert table.at(0.05, 0.02) == pytest.approx(0.034)
    assert table.at(0.01, 0.005) == pytest.approx(0.015)
    assert table.at(0.2, 0.08) == pytest.approx(0.12)


def test_table_bilinear():
    table = small_table()
    # halfway both ways: (0.015 + 0.030 + 0.021 + 0.034) / 4
    assert table.at(0.03, 0.0125) == pytest.approx(0.025)
    # a quarter of the way from 0.01 to 0.05 ns, three quarters from 0.02 to 0.08 pF:
    # 0.030 + 0.75 x 0.060 = 0.075, 0.034 + 0.75 x 0.061 = 0.07975, 0.075 + 0.25 x 0.00475
    assert table.at(0.02, 0.065) == pytest.approx(0.0761875)


@pytest.mark.parametrize("slew, load", [(0.2000001, 0.02), (0.0099999, 0.02), (0.05, 0.0800001), (0.05, 0.0049999)])
def test_table_outside(slew, load):
    with pytest.raises(ReaderError, match="outside the table"):
        small_table().at(slew, load)


@pytest.mark.parametrize("change", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("library (small_tt)", "libary (small_tt)"),
    lambda text: text + "cell (extra) { }\n",
    lambda text: text.replace("area : 7.507200 ;", "area : 7.507200"),
    lambda text: text.replace('related_pin : "A" ;', 'related_pin : "A ;'),
    lambda text: text.replace("  cell (yolk_clkinv_4) {", "  cell (yolk_clkinv_4 {"),
    lambda text: "",
], ids=["cut", "not a library", "after the library", "no semicolon", "open quote", "open parenthesis", "empty"])
def test_garbled_liberty(change):
    with pytest.raises(ReaderError):
        reader.parse(change(case("small_tt.lib")))


@pytest.mark.parametrize("old, new, message", [
    ('"0.015000, 0.030000, 0.090000", \\', '"0.015000, 0.030000", \\', "8 values do not fill 3 x 3"),
    ('index_1 ("0.010000, 0.050000, 0.200000")', 'index_1 ("0.010000, 0.300000, 0.200000")', "does not rise"),
    ('"0.015000, 0.030000, 0.090000"', '"0.015000, 0.03x, 0.090000"', "are not numbers"),
])
def test_bad_table(old, new, message):
    library = reader.parse(case("small_tt.lib").replace(old, new, 1))
    with pytest.raises(ReaderError, match=message):
        reader.arc_tables(library, "yolk_clkinv_4", "Y", "A")


# liberty writer

def table(offset):
    return np.array([[offset + 0.01 * i + 0.001 * j for j in range(3)] for i in range(3)])


def figures():
    inverter = CellFigures("yolk_clkinv_4", 7.5072)
    inverter.slews = [0.01, 0.05, 0.2]
    inverter.loads = [0.005, 0.02, 0.08]
    timing = Timing("A", "Y", "negative_unate")
    timing.fine = {"delay": {"rise": table(0.03), "fall": table(0.02)},
                   "slew": {"rise": table(0.04), "fall": table(0.035)},
                   "energy": {"rise": table(0.001), "fall": table(-0.002)}}
    inverter.timings = [timing]
    inverter.capacitance = {"A": {"rise": 0.0076, "fall": 0.0074}}
    inverter.leakage = [("!A", 0.007), ("A", 1.3)]
    inverter.max_capacitance = 0.08
    return [inverter, CellFigures("yolk_tap_1", 1.8768), CellFigures("yolk_fill_1", 1.8768)]


def cells():
    return [load_cell(name, CELL_CASES) for name in ("yolk_clkinv_4", "yolk_tap_1", "yolk_fill_1")]


@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
def test_liberty_header(corner):
    text = liberty.text(corner, cells(), figures())
    top = reader.parse(text)
    assert top.names == [f"yolk_{corner.library}"]
    attributes = top.attributes
    assert float(attributes["nom_voltage"]) == corner.vdd
    assert float(attributes["nom_temperature"]) == corner.temp
    assert attributes["default_operating_conditions"] == corner.library
    conditions = top.one("operating_conditions", corner.library).attributes
    assert float(conditions["voltage"]) == corner.vdd and float(conditions["temperature"]) == corner.temp
    for edge in ("rise", "fall"):
        assert float(attributes[f"input_threshold_pct_{edge}"]) == 50.0
        assert float(attributes[f"output_threshold_pct_{edge}"]) == 50.0
        assert float(attributes[f"slew_lower_threshold_pct_{edge}"]) == 20.0
        assert float(attributes[f"slew_upper_threshold_pct_{edge}"]) == 80.0
    assert float(attributes["slew_derate_from_library"]) == 1.0
    assert attributes["voltage_map"] == [["VPWR", f"{corner.vdd:.2f}"], ["VGND", "0.00"],
                                         ["VPB", f"{corner.vdd:.2f}"], ["VNB", "0.00"]]
    assert text.splitlines()[0] == f"/* yolk_{corner.library} generated by yolk.characterise from build/extracted at {corner.name} */"


def test_liberty_pg_pins():
    top = reader.parse(liberty.text(TT, cells(), figures()))
    for name in ("yolk_clkinv_4", "yolk_fill_1"):
        cell = top.one("cell", name)
        assert {pin.names[0]: pin.attributes["pg_type"] for pin in cell.all("pg_pin")} == {
            "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
        assert cell.one("pg_pin", "VPWR").attributes["related_bias_pin"] == "VPB"
        assert cell.one("pg_pin", "VGND").attributes["related_bias_pin"] == "VNB"
    tap = top.one("cell", "yolk_tap_1")
    assert {pin.names[0]: pin.attributes["pg_type"] for pin in tap.all("pg_pin")} == {
        "VPWR": "primary_power", "VGND": "primary_ground"}
    assert "related_bias_pin" not in tap.one("pg_pin", "VPWR").attributes


def test_liberty_holds_every_cell():
    top = reader.parse(liberty.text(TT, cells(), figures()))
    assert [cell.names for cell in top.all("cell")] == [["yolk_clkinv_4"], ["yolk_tap_1"], ["yolk_fill_1"]]
    assert top.one("cell", "yolk_tap_1").all("pin") == []


def test_liberty_reads_back():
    found = figures()
    top = reader.parse(liberty.text(TT, cells(), found))
    inverter = top.one("cell", "yolk_clkinv_4")
    assert float(inverter.attributes["area"]) == 7.5072
    assert float(inverter.attributes["cell_leakage_power"]) == pytest.approx((0.007 + 1.3) / 2)
    assert [(group.attributes.get("when"), float(group.attributes["value"]))
            for group in inverter.all("leakage_power")] == [("!A", 0.007), ("A", 1.3)]
    pin = inverter.one("pin", "A").attributes
    assert (float(pin["rise_capacitance"]), float(pin["fall_capacitance"]), float(pin["capacitance"])) == (
        0.0076, 0.0074, 0.0075)
    output = inverter.one("pin", "Y")
    assert output.attributes["function"] == "!A"
    assert float(output.attributes["max_capacitance"]) == 0.08
    assert output.one("timing").attributes["timing_sense"] == "negative_unate"
    # every pin holds the last input transition as its limit, so that STA has one to check
    assert float(pin["max_transition"]) == float(output.attributes["max_transition"]) == grid.SLEW_LAST

    timing = found[0].timings[0]
    arcs = reader.arc_tables(top, "yolk_clkinv_4", "Y", "A")
    assert sorted(arcs) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    for kind, (figure, edge) in {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
                                 "rise_transition": ("slew", "rise"), "fall_transition": ("slew", "fall")}.items():
        assert arcs[kind].slews.tolist() == found[0].slews
        assert arcs[kind].loads.tolist() == found[0].loads
        assert arcs[kind].values == pytest.approx(timing.fine[figure][edge], abs=5e-7)
    power = output.one("internal_power")
    for edge in ("rise", "fall"):
        written = reader.table(power.one(f"{edge}_power"), edge)
        assert written.values == pytest.approx(timing.fine["energy"][edge], abs=5e-8)


def test_liberty_cells_out_of_order():
    with pytest.raises(LibertyError, match="not in the same order"):
        liberty.text(TT, cells(), figures()[::-1])


def test_liberty_input_without_capacitance():
    found = figures()
    found[0].capacitance = {}
    with pytest.raises(LibertyError, match="yolk_clkinv_4: input A has no measured capacitance"):
        liberty.text(TT, cells(), found)


# Liberty of a cell without inputs

def tie_figures():
    tie = CellFigures("yolk_conb_1", 5.6304)
    tie.leakage = [("", 3.6e-08)]
    return tie


def test_liberty_of_a_tie():
    text = liberty.text(TT, [*cells(), load_cell("yolk_conb_1", CELL_CASES)], [*figures(), tie_figures()])
    tie = reader.parse(text).one("cell", "yolk_conb_1")
    assert float(tie.attributes["area"]) == 5.6304
    assert float(tie.attributes["cell_leakage_power"]) == pytest.approx(3.6e-08)
    [state] = tie.all("leakage_power")
    assert float(state.attributes["value"]) == pytest.approx(3.6e-08)
    assert "when" not in state.attributes
    assert [pin.names[0] for pin in tie.all("pin")] == ["HI", "LO"]
    for name, function in (("HI", "1"), ("LO", "0")):
        pin = tie.one("pin", name)
        assert pin.attributes["direction"] == "output"
        assert pin.attributes["function"] == function
        assert pin.attributes["related_power_pin"] == "VPWR" and pin.attributes["related_ground_pin"] == "VGND"
        assert "max_capacitance" not in pin.attributes
        assert pin.all("timing") == [] and pin.all("internal_power") == []
    # the library's templates come from the inverter alone
    assert "yolk_delay_3x3" in text and text.count("lu_table_template") == 1


def test_liberty_tie_with_an_arc():
    tie = tie_figures()
    tie.timings = [Timing("A", "HI", "positive_unate")]
    with pytest.raises(LibertyError, match="yolk_conb_1: output HI has 1 timing arcs and the cell 0 inputs"):
        liberty.text(TT, [load_cell("yolk_conb_1", CELL_CASES)], [tie])


def test_liberty_inverter_without_an_arc():
    found = figures()
    found[0].timings = []
    with pytest.raises(LibertyError, match="yolk_clkinv_4: output Y has 0 timing arcs and the cell 1 inputs"):
        liberty.text(TT, cells(), found)


@pytest.mark.parametrize("states", [[], [("", 1e-08), ("", 2e-08)]], ids=["none", "two"])
def test_liberty_tie_leakage_states(states):
    tie = tie_figures()
    tie.leakage = states
    with pytest.raises(LibertyError, match=f"yolk_conb_1: {len(states)} leakage states, where 0 inputs give 1"):
        liberty.text(TT, [load_cell("yolk_conb_1", CELL_CASES)], [tie])


def test_liberty_inverter_with_one_leakage_state():
    found = figures()
    found[0].leakage = found[0].leakage[:1]
    with pytest.raises(LibertyError, match="yolk_clkinv_4: 1 leakage states, where 1 inputs give 2"):
        liberty.text(TT, cells(), found)


@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
def test_committed_tie_leakage(corner):
    """The tie's one state leaves no voltage across any channel or junction of the models.

    Its leakage is then only what the operating point leaves over, under the
    supply times ngspice's default current tolerance (1 pA).
    """
    library = reader.parse((ROOT / "lib" / f"yolk_{corner.library}.lib").read_text())
    [state] = library.one("cell", "yolk_conb_1").all("leakage_power")
    assert 0 <= float(state.attributes["value"]) < corner.vdd * 1e-12 * 1e9
