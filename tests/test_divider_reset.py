from pathlib import Path

import pytest

from yolk import ROOT
from yolk.cellspec import shown
from yolk.characterise.decks import CORNERS
from yolk.spice import MODELS, figures, run_deck

pytestmark = pytest.mark.ngspice

EXTRACTED = ROOT / "build" / "extracted" / "yolk_clkdiv2.spice"
RUNS = ROOT / "build" / "tests" / "divider_reset"
# the master fed from S1 and the slave from MB, which divides but lets a release with CLK high set Q
WRONG = Path(__file__).parent / "cases" / "divider" / "slave_from_nand.spice"

# Q as a share of the supply: below LOW is cleared, above HIGH is set
LOW, HIGH = 0.1, 0.9


def deck(corner, netlist):
    """Two dividers on one slow clock: x1 leaves reset while CLK is high, x2 while CLK is low.

    CLK rises at 1 ns and falls at 6 ns over 50 ps, then rises again at 11 ns.
    """
    vdd = corner.vdd
    return "\n".join([
        "* yolk_clkdiv2 released from reset with CLK high and with CLK low",
        f'.lib "{MODELS}" {corner.process}',
        f'.include "{netlist}"',
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {vdd:g}",
        f"vclk clk 0 pulse(0 {vdd:g} 1n 50p 50p 4.95n 10n)",
        f"vhigh rb_high 0 pwl(0 0 3n 0 3.05n {vdd:g})",
        f"vlow rb_low 0 pwl(0 0 8n 0 8.05n {vdd:g})",
        "x1 clk rb_high q_high vdd 0 vdd 0 yolk_clkdiv2",
        "x2 clk rb_low q_low vdd 0 vdd 0 yolk_clkdiv2",
        "cq1 q_high 0 10f",
        "cq2 q_low 0 10f",
        ".control",
        "tran 2p 14n",
        "meas tran high_before find v(q_high) at=10.9n",
        "meas tran high_after find v(q_high) at=13.9n",
        "meas tran low_before find v(q_low) at=10.9n",
        "meas tran low_after find v(q_low) at=13.9n",
        "echo yolk-figures",
        "print high_before high_after low_before low_after",
        ".endc",
        ".end",
    ]) + "\n"


def shares(corner, netlist, folder):
    out = run_deck(deck(corner, netlist), RUNS / folder, "release")
    values = figures(out, ["high_before", "high_after", "low_before", "low_after"], after="yolk-figures")
    return {name: value / corner.vdd for name, value in values.items()}


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_release_waits_for_the_next_rising_edge(corner):
    if not EXTRACTED.is_file():
        pytest.fail(f"{shown(EXTRACTED)} is missing: run `signoff extract signoff/yolk.toml yolk_clkdiv2` first")
    share = shares(corner, EXTRACTED, corner.name)

    # either release leaves Q low until CLK rises at 11 ns, which then sets it
    assert share["high_before"] < LOW
    assert share["low_before"] < LOW
    assert share["high_after"] > HIGH
    assert share["low_after"] > HIGH


def test_release_with_clk_high_sets_a_slave_fed_from_the_nand():
    share = shares(CORNERS[0], WRONG, "wrong")

    assert share["high_before"] > HIGH
    assert share["low_before"] < LOW
