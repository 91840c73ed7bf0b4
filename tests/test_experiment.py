import re
from pathlib import Path

import pytest

from yolk import experiment
from yolk.experiment import Candidate, ExperimentError

CASES = Path(__file__).parent / "cases" / "experiment"


def case(name):
    return (CASES / name).read_text()


# parsing of one run

def test_good_output():
    figures = experiment.parse_figures(case("good.out"))
    assert figures["fall_ps"] == pytest.approx(55.82707)
    assert figures["rise_ps"] == pytest.approx(132.1583)
    assert figures["charge_fc"] == pytest.approx(4.803394)
    assert figures["ramp_charge_fc"] == pytest.approx(4.09956)


@pytest.mark.parametrize("name, message", [
    ("failed.out", "errors"),
    ("garbled.out", "not a number"),
    ("partial.out", "lacks charge_fc"),
    ("zero.out", "not above zero"),
    ("twice.out", "twice"),
])
def test_bad_output_raises(name, message):
    with pytest.raises(ExperimentError, match=message):
        experiment.parse_figures(case(name))


def test_empty_output_raises():
    with pytest.raises(ExperimentError, match="lacks fall_ps"):
        experiment.parse_figures("")


def test_widths_go_into_the_deck():
    deck = experiment.experiment_deck(experiment.EXPERIMENT_DECK.read_text(), 1.5, 5.2)
    assert "\n.param wn=1.5 wp=5.2 vdd=1.8" in deck


def test_deck_without_widths_raises():
    with pytest.raises(ExperimentError, match="0 places"):
        experiment.experiment_deck("title\n.param vdd=1.8\n.end\n", 1, 1)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExperimentError, match="not on PATH"):
        experiment.run_deck("title\n.end\n", tmp_path, "empty")


def test_ngspice_error_raises(tmp_path):
    with pytest.raises(ExperimentError):
        experiment.parse_figures(experiment.run_deck("title\nx1 a b nokit_cell\n.end\n", tmp_path, "broken"))


# one ngspice run of the unbalanced 1 / 1 inverter (Example 1)

@pytest.fixture(scope="module")
def example_1(tmp_path_factory):
    return experiment.run_sizing(experiment.SIZINGS[0], tmp_path_factory.mktemp("example_1"))


def test_edges_of_the_unbalanced_inverter(example_1):
    # a swapped edge would turn rise / fall 2.37 into 0.42
    published_fall, published_rise, _, _ = experiment.SIZINGS[0].published
    assert example_1["fall_ps"] == pytest.approx(published_fall, rel=0.01)
    assert example_1["rise_ps"] == pytest.approx(published_rise, rel=0.01)
    assert example_1["ratio"] == pytest.approx(2.37, abs=0.02)


def test_charge_against_a_hand_calculation(example_1):
    # Gate charge of the 1 / 1 inverter from the tt model cards (bins at W 1, L 0.15,
    # where the tox ratio that divides the overlaps is 1):
    #   Cox nfet = 3.9 * 8.854e-12 / 4.148e-9 = 8.325 fF/um2, times 1 x 0.15 um = 1.249 fF
    #   Cox pfet = 3.9 * 8.854e-12 / 4.23e-9  = 8.163 fF/um2, times 1 x 0.15 um = 1.224 fF
    #   overlap per side, nfet cgso = 0.2449 fF/um, pfet cgso + cgsl = 0.0525 + 0.0095 fF/um
    #     = 0.3069 fF on each side for both devices together
    # The source side swings 1.8 V and the drain side 3.6 V (Miller), so the overlaps take
    #   0.3069 * (1.8 + 3.6) = 1.657 fC
    # and the channels, at full oxide capacitance over the whole swing, at most
    #   (1.249 + 1.224) * 1.8 = 4.451 fC.
    # The channel holds charge only above threshold, at least half the swing here, so
    #   1.657 + 4.451 / 2 = 3.883 fC <= charge <= 1.657 + 4.451 = 6.108 fC.
    # Twice or half the charge of the bench (4.80 fC) lands outside.
    assert 3.883 <= example_1["charge_fc"] <= 6.108
    assert example_1["ramp_charge_fc"] < example_1["charge_fc"]


# the sizing sweep

def test_sweep_output():
    points = experiment.parse_sweep(case("sweep_good.out"))
    assert sorted(points) == [(0.8, 2.06, 25), (0.8, 2.06, 27), (0.805, 2.06, 25), (0.805, 2.06, 27)]
    assert points[(0.8, 2.06, 27)]["fall_ps_120"] > points[(0.8, 2.06, 27)]["fall_ps_020"]
    experiment.check_complete(points, [0.8, 0.805], [2.06], (27, 25))


def test_sweep_lacking_a_point_raises():
    points = experiment.parse_sweep(case("sweep_good.out"))
    with pytest.raises(ExperimentError, match="lacks 2 points"):
        experiment.check_complete(points, [0.8, 0.805], [2.06], (27, 25, 100))


@pytest.mark.parametrize("name, message", [
    ("sweep_partial.out", "lacks"),
    ("sweep_garbled.out", "not a number"),
    ("sweep_twice.out", "twice"),
    ("failed.out", "errors"),
])
def test_bad_sweep_output_raises(name, message):
    with pytest.raises(ExperimentError, match=message):
        experiment.parse_sweep(case(name))


def test_sweep_deck_for_the_slow_corner():
    text = experiment.SIZING_DECK.read_text()
    deck = experiment.sweep_deck(text, experiment.CORNERS[1], 3, [0.52, 0.525], [1.4])
    assert "sky130.lib.spice ss\n" in deck
    assert "wpf=2.12 vdd=1.6\n" in deck
    assert "foreach wn 0.520 0.525\n" in deck
    assert "foreach t 100\n" in deck
    assert deck.count(" inv3\n") == 1 and deck.count(" inv2\n") == 0


@pytest.mark.parametrize("wn, wp", [(0.435, 2.0), (0.8, 2.0025)])
def test_sweep_deck_refuses_widths(wn, wp):
    with pytest.raises(ExperimentError):
        experiment.sweep_deck(experiment.SIZING_DECK.read_text(), experiment.CORNERS[0], 2, [wn], [wp])


def test_grid():
    assert experiment.grid(0.44, 0.455, 0.005) == [0.44, 0.445, 0.45, 0.455]
    with pytest.raises(ExperimentError):
        experiment.grid(0.8, 0.7, 0.005)


@pytest.mark.parametrize("wn, wp, shift", [
    (0.77, 2.12, 0.0),
    (0.70, 2.00, 0.0),
    (0.80, 2.09, 0.03),
    (0.775, 2.115, 0.005),
    (0.775, 2.12, None),
    (0.60, 2.20, -0.08),
])
def test_band_shift(wn, wp, shift):
    assert experiment.band_shift(wn, wp) == shift


def figures(fall, rise, charge=13.0):
    stages = {}
    for stage in experiment.STAGES:
        stages[f"fall_ps_{stage}"] = fall
        stages[f"rise_ps_{stage}"] = rise
    for stage in experiment.CHARGED:
        stages[f"charge_fc_{stage}"] = charge
    return stages


def candidate(tt27, tt25=(45.0, 45.0), ss100=(60.0, 60.0)):
    return Candidate(2, 0.8, 2.06, 0.03, {27: figures(*tt27), 25: figures(*tt25), 100: figures(*ss100)})


@pytest.mark.parametrize("fall, rise, charge, fails", [
    (45.99, 45.0, 13.0, False),
    (46.01, 45.0, 13.0, True),
    (45.0, 46.01, 13.0, True),
    (45.0, 45.0, 13.49, False),
    (45.0, 45.0, 13.51, True),
])
def test_marks_just_past_each_limit(fall, rise, charge, fails):
    assert (candidate((fall, rise, charge)).score() < 0) == fails


@pytest.mark.parametrize("ss100, fails", [
    ((60.0, 54.06), False),
    ((60.0, 53.94), True),
    ((60.0, 65.94), False),
    ((60.0, 66.06), True),
])
def test_balance_just_past_each_limit(ss100, fails):
    assert (candidate((45.0, 45.0), ss100=ss100).score() < 0) == fails


def test_worst_edge_in_both_orders():
    early_fall = candidate((44.0, 46.5)).score()
    early_rise = candidate((46.5, 44.0)).score()
    assert early_fall == early_rise == pytest.approx(-0.5 / 46)
    assert candidate((44.0, 46.5)).marks("1")[:2] == (2.0, -0.5)
    assert candidate((46.5, 44.0)).marks("1")[:2] == (-0.5, 2.0)


def test_worst_balance_in_both_corners():
    low_at_ss = candidate((45.0, 45.0), tt25=(45.0, 45.0), ss100=(60.0, 53.4))
    low_at_tt = candidate((45.0, 45.0), tt25=(50.0, 44.5), ss100=(60.0, 60.0))
    assert low_at_ss.balance("1") == pytest.approx(53.4 / 60 - 0.9)
    assert low_at_tt.balance("1") == pytest.approx(44.5 / 50 - 0.9)


def test_no_margin_raises():
    with pytest.raises(ExperimentError):
        experiment.worst([])


@pytest.mark.parametrize("margins, share", [
    ((1.0, -1.0, -3.0), 0.25),
    ((1.0, 1.0, -1.0), 0.75),
    ((1.0, 2.0, 0.5), 1.0),
    ((-0.1, 1.0, 1.0), 0.0),
])
def test_first_crossing(margins, share):
    assert experiment.first_crossing((0.0, 0.5, 1.0), margins) == pytest.approx(share)


def by_share(delays):
    """Candidate whose tt 27 C delays follow the wiring share: {share: (fall, rise)}."""
    tt27 = {}
    for share, (fall, rise) in delays.items():
        for load in experiment.LOADS:
            tt27[f"fall_ps_{share}{load}"] = fall
            tt27[f"rise_ps_{share}{load}"] = rise
        tt27[f"charge_fc_{share}20"] = 13.0
    return Candidate(2, 0.8, 2.06, 0.03, {27: tt27, 25: figures(45.0, 45.0), 100: figures(60.0, 60.0)})


def test_tolerated_share_takes_the_first_edge_to_fail_in_both_orders():
    rise_first = by_share({"0": (44.0, 45.0), "5": (45.0, 46.5), "1": (46.0, 48.0)})
    fall_first = by_share({"0": (45.0, 44.0), "5": (46.5, 45.0), "1": (48.0, 46.0)})
    assert rise_first.tolerated_share() == pytest.approx(1 / 3)
    assert fall_first.tolerated_share() == pytest.approx(1 / 3)


def test_rank_prefers_more_tolerated_wiring():
    more = by_share({"0": (44.0, 44.0), "5": (45.0, 45.0), "1": (46.2, 46.2)})
    less = by_share({"0": (43.0, 43.0), "5": (46.2, 46.2), "1": (47.0, 47.0)})
    assert sorted([less, more], key=Candidate.rank, reverse=True) == [more, less]
    assert sorted([more, less], key=Candidate.rank, reverse=True) == [more, less]


def test_experiment_table_puts_ours_beside_the_problem():
    ours = {"fall_ps": 55.83, "rise_ps": 132.16, "ratio": 2.3673, "charge_fc": 4.803, "ramp_charge_fc": 4.1}
    table = experiment.experiment_table([(experiment.SIZINGS[0], ours)])
    row = next(line for line in table.splitlines() if line.startswith("Example 1"))
    assert row.split()[5:] == ["55.83", "55.82", "132.16", "132.2", "2.3673", "2.367", "4.803", "4.805", "4.100"]


def test_runner_without_ngspice_fails_with_a_message(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert experiment.main(["--out", str(tmp_path)]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err
    assert not (tmp_path / "inverter_experiment.txt").exists()


# the yolk_clkinv_2 balance sweep

def test_balance_output():
    points = experiment.parse_sweep(case("balance_good.out"), experiment.BALANCE_FIGURES)
    assert sorted(points) == [(0.8, 1.92, 100)]
    figures = points[(0.8, 1.92, 100)]
    assert figures["rise_ps_110"] / figures["fall_ps_110"] == pytest.approx(0.9272, abs=1e-4)
    experiment.check_complete(points, [0.8], [1.92], (100,))


def test_clkinv_4_output_lacks_the_balance_loads():
    with pytest.raises(ExperimentError, match="lacks fall_ps_005"):
        experiment.parse_sweep(case("sweep_good.out"), experiment.BALANCE_FIGURES)


def test_balance_deck_for_one_finger_at_the_slow_corner():
    text = experiment.BALANCE_DECK.read_text()
    deck = experiment.sweep_deck(text, experiment.BALANCE_CORNERS[1], 1, [0.8], [1.92, 1.94], (1, 2))
    assert "sky130.lib.spice ss\n" in deck
    assert "wpf=1.9 vdd=1.6\n" in deck
    assert "foreach wp 1.920 1.940\n" in deck
    assert "foreach t 100\n" in deck
    assert deck.count(" inv1\n") == 1 and deck.count(" inv2\n") == 0


def test_balance_deck_refuses_three_fingers():
    with pytest.raises(ExperimentError, match="1 or 2 fingers, not 3"):
        experiment.sweep_deck(experiment.BALANCE_DECK.read_text(), experiment.BALANCE_CORNERS[0], 3, [0.8], [1.9],
                              (1, 2))


@pytest.mark.parametrize("wn, wp, fails", [
    (0.85, 2.04, False),
    (0.855, 2.04, True),
    (0.85, 2.045, True),
])
def test_template_limits_just_past_each(wn, wp, fails):
    if fails:
        with pytest.raises(ExperimentError, match="over the template"):
            experiment.check_template([wn], [wp])
    else:
        experiment.check_template([wn], [wp])


def balance(tt25, ss100):
    def stages(fall, rise):
        return {f"{kind}_{stage}": value for stage in experiment.BALANCE_STAGES
                for kind, value in (("fall_ps", fall), ("rise_ps", rise))}
    return experiment.Balance(1, 0.8, 1.92, {25: stages(*tt25), 100: stages(*ss100)})


@pytest.mark.parametrize("tt25, ss100, fails", [
    ((50.0, 54.95), (60.0, 60.0), False),
    ((50.0, 55.05), (60.0, 60.0), True),
    ((50.0, 50.0), (60.0, 54.06), False),
    ((50.0, 50.0), (60.0, 53.94), True),
])
def test_balance_just_past_each_limit(tt25, ss100, fails):
    assert (balance(tt25, ss100).margin("1") < 0) == fails


def test_balance_takes_the_worse_corner_in_both_orders():
    low_at_ss = balance((50.0, 53.0), (60.0, 55.2))
    high_at_tt = balance((50.0, 54.6), (60.0, 57.0))
    assert low_at_ss.margin("1") == pytest.approx(55.2 / 60 - 0.9)
    assert high_at_tt.margin("1") == pytest.approx(1.1 - 54.6 / 50)
    assert sorted([low_at_ss, high_at_tt], key=experiment.Balance.rank, reverse=True) == [low_at_ss, high_at_tt]
    assert sorted([high_at_tt, low_at_ss], key=experiment.Balance.rank, reverse=True) == [low_at_ss, high_at_tt]


# the yolk_clkbuf_4 balance sweep

def test_buffer_output():
    points = experiment.parse_buffer(case("buffer_good.out"))
    assert sorted(points) == [(0.7, 1.8, 1.9), (0.7, 1.85, 1.9)]
    rise, fall = points[(0.7, 1.85, 1.9)]["20"]
    assert rise / fall == pytest.approx(0.9900, abs=1e-4)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("95.764 96.7293", "95.764 9x.7293"), "not a number"),
    (lambda text: text.replace(" 125.055 123.499", ""), "has 7 numbers, not 9"),
    (lambda text: text.replace("point 0.700 1.850", "point 0.700 1.800"), "printed twice"),
    (lambda text: text.replace("97.8592", "0"), "not above zero"),
    (lambda text: text + "Error: no such vector rise_20\n", "errors"),
])
def test_buffer_bad_output_raises(change, message):
    with pytest.raises(ExperimentError, match=message):
        experiment.parse_buffer(change(case("buffer_good.out")))


def test_buffer_deck_at_the_slow_corner():
    deck = experiment.buffer_deck(experiment.BUFFER_DECK.read_text(), experiment.BUFFER_CORNERS[1],
                                  [0.44, 0.7], [1.85], [1.9])
    assert "sky130.lib.spice ss\n" in deck
    assert "wp2=1.9 vdd=1.6\n" in deck
    assert "option temp = 100\n" in deck
    assert "foreach n1 0.440 0.700\n" in deck and "foreach p1 1.850\n" in deck and "foreach p2 1.900\n" in deck


def test_buffer_deck_refuses_a_narrow_finger():
    with pytest.raises(ExperimentError, match="under 0.44"):
        experiment.buffer_deck(experiment.BUFFER_DECK.read_text(), experiment.BUFFER_CORNERS[0], [0.43], [1.0], [1.9])


def buffer(tt, ss):
    return experiment.Buffer(0.7, 1.85, 1.9, {"tt": {load: tt for load in experiment.BUFFER_LOADS},
                                               "ss": {load: ss for load in experiment.BUFFER_LOADS}})


@pytest.mark.parametrize("tt, ss, fails", [
    ((54.95, 50.0), (60.0, 60.0), False),
    ((55.05, 50.0), (60.0, 60.0), True),
    ((50.0, 50.0), (54.06, 60.0), False),
    ((50.0, 50.0), (53.94, 60.0), True),
])
def test_buffer_balance_just_past_each_limit(tt, ss, fails):
    assert (buffer(tt, ss).margin() < 0) == fails


def test_buffer_takes_the_worse_corner_in_both_orders():
    low_at_ss = buffer((53.0, 50.0), (55.2, 60.0))
    high_at_tt = buffer((54.6, 50.0), (57.0, 60.0))
    assert low_at_ss.margin() == pytest.approx(55.2 / 60 - 0.9)
    assert high_at_tt.margin() == pytest.approx(1.1 - 54.6 / 50)
    assert sorted([low_at_ss, high_at_tt], key=experiment.Buffer.rank, reverse=True) == [low_at_ss, high_at_tt]
    assert sorted([high_at_tt, low_at_ss], key=experiment.Buffer.rank, reverse=True) == [low_at_ss, high_at_tt]


# the yolk_dlygate4 sweep

def test_delay_output():
    points = experiment.parse_delay(case("delay_good.out"))
    assert sorted(points) == [(0.65, 0.44, 0.9, 0.6), (0.65, 0.44, 0.9, 0.7)]
    rise, fall = points[(0.65, 0.44, 0.9, 0.6)]["10"]
    assert (rise, fall) == (655.105, 643.43)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("655.105 643.43", "655.105 6x3.43"), "not a number"),
    (lambda text: text.replace(" 748.038 706.113", ""), "has 8 numbers, not 10"),
    (lambda text: text.replace("point 0.650 0.440 0.900 0.700", "point 0.650 0.440 0.900 0.600"), "printed twice"),
    (lambda text: text.replace("606.047", "-606.047"), "not above zero"),
    (lambda text: text + "Error: no such vector rise_10\n", "errors"),
])
def test_delay_bad_output_raises(change, message):
    with pytest.raises(ExperimentError, match=message):
        experiment.parse_delay(change(case("delay_good.out")))


def test_delay_deck_at_the_slow_corner():
    deck = experiment.delay_deck(experiment.DELAY_DECK.read_text(), experiment.DELAY_CORNERS[1],
                                 [0.6, 0.8], [0.44], [0.9, 1.0], [0.6])
    assert "sky130.lib.spice ss\n" in deck
    assert "ll=0.6 vdd=1.6\n" in deck
    assert "option temp = 100\n" in deck
    assert "foreach l 0.600 0.800\n" in deck and "foreach n 0.440\n" in deck
    assert "foreach pa 0.900 1.000\n" in deck and "foreach pb 0.600\n" in deck


@pytest.mark.parametrize("lengths, widths, message", [
    ([0.595], [0.44], "inner gate length 0.595 is outside 0.6 to 0.8 um"),
    ([0.805], [0.44], "inner gate length 0.805 is outside 0.6 to 0.8 um"),
    ([0.6], [0.43], "under 0.44"),
])
def test_delay_deck_refuses_what_the_cell_file_refuses(lengths, widths, message):
    with pytest.raises(ExperimentError, match=message):
        experiment.delay_deck(experiment.DELAY_DECK.read_text(), experiment.DELAY_CORNERS[0], lengths, widths,
                              [1.0], [0.8])


def delay(tt, ss):
    return experiment.Delay(0.65, 0.44, 0.9, 0.6, {"tt": {load: tt for load in experiment.DELAY_LOADS},
                                                   "ss": {load: ss for load in experiment.DELAY_LOADS}})


@pytest.mark.parametrize("tt, ss, fails", [
    ((687.5, 625.4), (900.0, 900.0), False),
    ((687.5, 624.9), (900.0, 900.0), True),
    ((650.0, 650.0), (810.1, 900.0), False),
    ((650.0, 650.0), (809.9, 900.0), True),
])
def test_delay_balance_just_past_each_limit(tt, ss, fails):
    assert (delay(tt, ss).margin() < 0) == fails


@pytest.mark.parametrize("tt, fails", [
    ((500.1, 500.1), False), ((499.9, 499.9), True), ((799.9, 799.9), False), ((800.1, 800.1), True),
])
def test_delay_window_just_past_each_limit(tt, fails):
    assert (delay(tt, (900.0, 900.0)).margin() < 0) == fails


def test_delay_takes_the_worse_margin_in_both_orders():
    # balance nearer its limit than the delay, then the other way round
    unbalanced = delay((682.5, 630.0), (900.0, 900.0))
    slow = delay((780.0, 780.0), (900.0, 900.0))
    assert unbalanced.margin() == pytest.approx((1.1 - 682.5 / 630.0) / 0.1)
    assert slow.margin() == pytest.approx(20 / 150)
    assert sorted([unbalanced, slow], key=experiment.Delay.rank, reverse=True) == [unbalanced, slow]
    assert sorted([slow, unbalanced], key=experiment.Delay.rank, reverse=True) == [unbalanced, slow]


def fake_delay_runs(runs, drop=None):
    def run(deck, folder, name):
        widths = re.search(r"^\s*foreach pa (.*)$", deck, re.MULTILINE)[1].split()
        runs.append((name, widths))
        return "".join(f"point 0.650 0.650 {width} 0.650 600 600 650 640 700 690\n"
                       for width in widths if width != drop)
    return run


@pytest.mark.parametrize("processes, decks", [
    (2, [("dlygate4_ss", ["1.000", "1.050", "1.100"]), ("dlygate4_tt", ["1.000", "1.050", "1.100"])]),
    (4, [("dlygate4_ss_pa1.000", ["1.000", "1.050"]), ("dlygate4_ss_pa1.100", ["1.100"]),
         ("dlygate4_tt_pa1.000", ["1.000", "1.050"]), ("dlygate4_tt_pa1.100", ["1.100"])]),
])
def test_delay_sweep_splits_the_first_pair_widths(monkeypatch, tmp_path, processes, decks):
    runs = []
    monkeypatch.setattr(experiment, "run_deck", fake_delay_runs(runs))
    found = experiment.delay_sweep(tmp_path, [0.65], [0.65], [1.0, 1.05, 1.1], [0.65], processes)
    assert sorted(runs) == decks
    assert [candidate.wpa for candidate in found] == [1.0, 1.05, 1.1]
    assert found[0].delays["ss"]["10"] == (650.0, 640.0)


def test_delay_sweep_lacking_a_point_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(experiment, "run_deck", fake_delay_runs([], drop="1.100"))
    with pytest.raises(ExperimentError, match=r"the tt sweep lacks 1 points, first \(0.65, 0.65, 1.1, 0.65\)"):
        experiment.delay_sweep(tmp_path, [0.65], [0.65], [1.0, 1.05, 1.1], [0.65], 4)
