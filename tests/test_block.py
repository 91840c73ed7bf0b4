import pytest

from yolk import ROOT
from yolk.block import (BlockError, check_antennas, check_clocks, check_latencies, latency_summary, merge_lef,
                        open_inverter_nets, read_antennas, read_clock_ports, read_latencies, read_netlist)

CASES = ROOT / "tests" / "cases" / "block"
SDC = CASES / "clock.sdc"
ROW = "plan:block:antennas"
OTHER_ROW = "plan:loop:sizing                  the sizing loop is not built yet"


def net_entry(net, pins):
    """One net of a check_antennas report, as OpenROAD writes it, each pin violated on met1's side area."""
    lines = [f"Net: {net}"]
    for pin in pins:
        lines += [f"  Pin:   {pin} (yolk_clkinv_2)",
                  "    Layer: li1",
                  "      Partial area ratio:    0.03",
                  "      Required ratio:    0.00 (Gate area) ",
                  "      Cumulative area ratio:    0.03",
                  "      Required ratio:    0.00 (Cumulative area) ",
                  "",
                  "    Layer: met1",
                  "      Partial area ratio:    512.40",
                  "      Required ratio:    400.00 (Side area) (VIOLATED)",
                  "      Cumulative area ratio:    530.10",
                  "      Required ratio:    0.00 (Cumulative side area) ",
                  ""]
    return lines + [""]


def write_run(folder, nets, pending_rows=(OTHER_ROW,), log_counts=None):
    """A report, a route log and a pending list; nets maps each violated net to its pins."""
    report = folder / "drt_antennas.log"
    lines = []
    for net, pins in nets.items():
        lines += net_entry(net, pins)
    report.write_text("\n".join(lines) + ("\n" if lines else ""))

    net_count = len(nets)
    pin_count = sum(len(pins) for pins in nets.values())
    if log_counts is not None:
        net_count, pin_count = log_counts
    log = folder / "5_2_route.log"
    log.write_text("[INFO DRT-0180] Post processing.\n"
                   f"[INFO ANT-0002] Found {net_count} net violations.\n"
                   f"[INFO ANT-0001] Found {pin_count} pin violations.\n")

    pending = folder / "pending"
    pending.write_text("".join(row + "\n" for row in pending_rows))
    return report, log, pending


def three_nets():
    return {"clk": ["root/A"], "clk_root": ["branch_west/A", "branch_east/A"], "clk_west": ["leaf_0/A"]}


def antenna_row(count):
    return f"{ROW}                  {count} antenna violations on the block's clock nets"


# clean report

def test_clean_report_passes(tmp_path):
    lines, passed = check_antennas(*write_run(tmp_path, {}))
    assert passed
    assert lines[-1] == "antennas: PASS"


def test_clean_report_with_the_row_still_pending_fails(tmp_path):
    lines, passed = check_antennas(*write_run(tmp_path, {}, pending_rows=(antenna_row(0),)))
    assert not passed
    assert "must leave" in lines[-1]


# violations against the pending row

def test_violations_read_from_the_report(tmp_path):
    report, log, _ = write_run(tmp_path, three_nets())
    count, violations = read_antennas(report, log)
    assert count == 3
    assert len(violations) == 4
    first = violations[0]
    assert (first.net, first.pin, first.layer, first.kind) == ("clk", "root/A", "met1", "Side area")
    assert first.ratio == pytest.approx(512.40)
    assert first.required == pytest.approx(400.0)


def test_violations_without_the_row_fail(tmp_path):
    lines, passed = check_antennas(*write_run(tmp_path, three_nets()))
    assert not passed
    assert "3 antenna violations and no row" in lines[-1]
    assert any("net clk_root, pin branch_east/A, met1" in line for line in lines)


def test_violations_with_the_row_naming_their_count_pass(tmp_path):
    lines, passed = check_antennas(*write_run(tmp_path, three_nets(), pending_rows=(OTHER_ROW, antenna_row(3))))
    assert passed
    assert lines[-1].startswith("antennas: OPEN, 3 antenna violations")


@pytest.mark.parametrize("listed", [2, 4])
def test_violations_with_another_count_in_the_row_fail(tmp_path, listed):
    lines, passed = check_antennas(*write_run(tmp_path, three_nets(), pending_rows=(antenna_row(listed),)))
    assert not passed
    assert f"3 antenna violations, while {ROW} lists {listed}" in lines[-1]


def test_one_violation_in_the_singular(tmp_path):
    row = f"{ROW}  1 antenna violation on clk"
    _, passed = check_antennas(*write_run(tmp_path, {"clk": ["root/A"]}, pending_rows=(row,)))
    assert passed


def test_row_without_a_count_fails(tmp_path):
    row = f"{ROW}  the antenna report is not read yet"
    with pytest.raises(BlockError, match="names no single count"):
        check_antennas(*write_run(tmp_path, three_nets(), pending_rows=(row,)))


def test_two_antenna_rows_fail(tmp_path):
    with pytest.raises(BlockError, match="2 rows"):
        check_antennas(*write_run(tmp_path, three_nets(), pending_rows=(antenna_row(3), antenna_row(3))))


# missing or garbled input

def test_missing_report_fails(tmp_path):
    report, log, pending = write_run(tmp_path, {})
    report.unlink()
    with pytest.raises(BlockError, match="no antenna report"):
        check_antennas(report, log, pending)


def test_missing_log_fails(tmp_path):
    report, log, pending = write_run(tmp_path, {})
    log.unlink()
    with pytest.raises(BlockError, match="no route log"):
        check_antennas(report, log, pending)


def test_missing_pending_list_fails(tmp_path):
    report, log, pending = write_run(tmp_path, {})
    pending.unlink()
    with pytest.raises(BlockError, match="no pending list"):
        check_antennas(report, log, pending)


def test_log_without_a_summary_fails(tmp_path):
    report, log, pending = write_run(tmp_path, {})
    log.write_text("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(BlockError, match="no check_antennas summary"):
        check_antennas(report, log, pending)


def test_garbled_report_line_fails(tmp_path):
    report, log, pending = write_run(tmp_path, three_nets(), pending_rows=(antenna_row(3),))
    report.write_text(report.read_text().replace("Partial area ratio:    512.40", "Partial area ratio: n/a", 1))
    with pytest.raises(BlockError, match="cannot read the line"):
        check_antennas(report, log, pending)


def test_violation_outside_a_net_fails(tmp_path):
    report, log, pending = write_run(tmp_path, three_nets(), pending_rows=(antenna_row(3),))
    report.write_text("\n".join(report.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(BlockError, match="outside a net"):
        check_antennas(report, log, pending)


@pytest.mark.parametrize("log_counts", [(0, 0), (2, 4), (3, 3)])
def test_report_and_log_that_disagree_fail(tmp_path, log_counts):
    with pytest.raises(BlockError, match="lists 3 violated nets and 4 pins"):
        check_antennas(*write_run(tmp_path, three_nets(), pending_rows=(antenna_row(3),), log_counts=log_counts))


def test_clean_log_beside_a_report_with_violations_fails(tmp_path):
    with pytest.raises(BlockError, match="while"):
        check_antennas(*write_run(tmp_path, {"clk": ["root/A"]}, log_counts=(0, 0)))


# merged LEF

def test_merged_lef_has_the_site_ahead_of_every_cell(tmp_path):
    out = tmp_path / "merged.lef"
    cells = merge_lef(ROOT / "lef", out)
    text = out.read_text()
    assert text.startswith("# generated by yolk.block")
    assert text.count("END LIBRARY") == 1
    assert text.count("VERSION") == 1
    site = text.index("SITE yolk12t")
    assert all(site < text.index(f"MACRO {path.stem}") for path in cells)
    assert {path.stem for path in cells} >= {"yolk_clkinv_2", "yolk_clkinv_4", "yolk_conb_1", "yolk_tap_1", "yolk_fill_1"}


def test_merged_lef_without_the_site_fails(tmp_path):
    (tmp_path / "yolk_clkinv_2.lef").write_text((ROOT / "lef" / "yolk_clkinv_2.lef").read_text())
    with pytest.raises(BlockError, match="no site LEF"):
        merge_lef(tmp_path, tmp_path / "out" / "merged.lef")


def test_merged_lef_of_a_cell_without_end_library_fails(tmp_path):
    (tmp_path / "yolk12t.lef").write_text((ROOT / "lef" / "yolk12t.lef").read_text())
    cut = (ROOT / "lef" / "yolk_clkinv_2.lef").read_text().replace("END LIBRARY", "")
    (tmp_path / "yolk_clkinv_2.lef").write_text(cut)
    with pytest.raises(BlockError, match="no END LIBRARY"):
        merge_lef(tmp_path, tmp_path / "out" / "merged.lef")


def test_merged_lef_without_cells_fails(tmp_path):
    (tmp_path / "yolk12t.lef").write_text((ROOT / "lef" / "yolk12t.lef").read_text())
    with pytest.raises(BlockError, match="no cell LEF"):
        merge_lef(tmp_path, tmp_path / "out" / "merged.lef")


# inverters in the clock network

def test_inverter_on_a_register_passes():
    lines, passed = check_clocks(CASES / "inverter_on_register.v", SDC)
    assert passed
    assert lines == ["clocks: PASS, every inverter from clk drives a cell input"]


def test_inverter_on_a_port_only_fails_with_its_net():
    lines, passed = check_clocks(CASES / "inverter_on_port.v", SDC)
    assert not passed
    assert lines[0] == "clocks: net clk_out of inverter leaf (yolk_clkinv_2) reaches no cell input"
    assert lines[-1].startswith("clocks: FAIL: 1 inverter output nets")


def test_inverter_chain_fails_on_its_second_net():
    found = open_inverter_nets(read_netlist(CASES / "inverter_chain.v"), ["clk"])
    assert found == [("clk_out", "second", "yolk_clkinv_2")]


def test_block_netlist_passes():
    _, passed = check_clocks(ROOT / "block" / "yolk_clock_block.v", ROOT / "block" / "yolk_clock_block.sdc")
    assert passed


def test_first_block_with_its_leaves_on_ports_fails(tmp_path):
    first = (ROOT / "block" / "yolk_clock_block.v").read_text()
    for index in range(5):
        first = first.replace(f".CLK(clk_{index})", ".CLK(clk_in)")
    netlist = tmp_path / "first.v"
    netlist.write_text(first)
    found = open_inverter_nets(read_netlist(netlist), ["clk"])
    assert [(net, name) for net, name, _ in found] == [
        ("clk_0", "leaf_0"), ("clk_1", "leaf_1"), ("clk_2", "leaf_2"), ("clk_3", "leaf_3"), ("clk_4", "trunk_leaf")]


def test_bus_bits_are_nets():
    netlist = read_netlist(ROOT / "block" / "yolk_clock_block.v")
    assert netlist.outputs.count("div[0]") == 1
    assert "div[19]" in netlist.outputs
    register = next(instance for instance in netlist.instances if instance.name == "bank_19")
    assert register.pins == {"CLK": "clk_4", "RESET_B": "rst_n", "Q": "div[19]"}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="no netlist"):
        check_clocks(tmp_path / "nothing.v", SDC)


def test_garbled_netlist_fails():
    with pytest.raises(BlockError, match=r"leaf: cannot read the connection '\.Y\(clk_out'"):
        check_clocks(CASES / "garbled.v", SDC)


@pytest.mark.parametrize("old, new, message", [
    ("endmodule", "", "not one module"),
    ("wire clk_in;", "", "clk_in, which is not declared"),
    ("yolk_clkbuf_4 input_buffer", "yolk_clkbuf_4 =", "cannot read the statement"),
    (".A(div)", ".A(div + 1)", "cannot read the net 'div \\+ 1'"),
    ("register (", "leaf (", "instances named twice: leaf"),
])
def test_netlist_with_a_broken_statement_fails(tmp_path, old, new, message):
    netlist = tmp_path / "broken.v"
    netlist.write_text((CASES / "inverter_on_register.v").read_text().replace(old, new))
    with pytest.raises(BlockError, match=message):
        check_clocks(netlist, SDC)


def test_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "unknown.v"
    netlist.write_text((CASES / "inverter_on_port.v").read_text().replace("yolk_clkinv_2", "yolk_clkinv_3"))
    with pytest.raises(BlockError, match="cell yolk_clkinv_3: .*cannot read the cell file"):
        check_clocks(netlist, SDC)


def test_pin_the_cell_lacks_fails(tmp_path):
    netlist = tmp_path / "pins.v"
    netlist.write_text((CASES / "inverter_on_port.v").read_text().replace(".Y(clk_out)", ".Z(clk_out)"))
    with pytest.raises(BlockError, match="leaf \\(yolk_clkinv_2\\): pins A, Z"):
        check_clocks(netlist, SDC)


def test_clock_port_missing_from_the_netlist_fails(tmp_path):
    sdc = tmp_path / "other.sdc"
    sdc.write_text("create_clock -name clk -period 4.0 [get_ports clk_main]\n")
    with pytest.raises(BlockError, match="no input port clk_main"):
        check_clocks(CASES / "inverter_on_register.v", sdc)


def test_clock_ports_read_from_braces(tmp_path):
    sdc = tmp_path / "two.sdc"
    sdc.write_text("create_clock -name clk -period 4.0 [get_ports {clk clk_b}]\n")
    assert read_clock_ports(sdc) == ["clk", "clk_b"]


def test_sdc_without_a_clock_fails(tmp_path):
    sdc = tmp_path / "none.sdc"
    sdc.write_text("set_load 0.005 [get_ports clk_out]\n")
    with pytest.raises(BlockError, match="no create_clock"):
        check_clocks(CASES / "inverter_on_register.v", sdc)


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(BlockError, match="no SDC"):
        check_clocks(CASES / "inverter_on_register.v", tmp_path / "nothing.sdc")


# clock latency after CTS

LATENCY_HEADER = "register     clock_net                driver               driver_cell      tree  latency_ns"


def latency_report(folder, rows, clock="clk"):
    """A CTS latency report; rows are (register, tree, latency)."""
    lines = [f"clock {clock} period 4.000000", LATENCY_HEADER]
    for register, tree, latency in rows:
        driver = "leaf_0       yolk_clkinv_2" if tree == "hand" else "clkbuf_1_0   yolk_clkbuf_4"
        lines.append(f"{register:<12} clk_net      {driver}    {tree:<5} {latency}")
    path = folder / "4_cts_clocks.rpt"
    path.write_text("\n".join(lines) + "\n\n")
    return path


BANK = [("bank_0", "hand", "0.8572"), ("bank_4", "cts", "0.4091"), ("bank_5", "cts", "0.4140")]


def test_latency_summary_by_tree(tmp_path):
    summary = latency_summary(read_latencies(latency_report(tmp_path, BANK)))
    assert [row[:3] for row in summary] == [("clk", "cts", 2), ("clk", "hand", 1), ("clk", "all", 3)]
    cts, hand, whole = summary
    assert cts[3:] == pytest.approx((0.4091, 0.4140, 0.0049))
    assert hand[3:] == pytest.approx((0.8572, 0.8572, 0.0))
    assert whole[3:] == pytest.approx((0.4091, 0.8572, 0.4481))


@pytest.mark.parametrize("order", [1, -1])
def test_latency_least_and_greatest_in_either_order(tmp_path, order):
    rows = [("bank_4", "cts", "0.4091"), ("bank_5", "cts", "0.4140"), ("bank_6", "cts", "0.4102")][::order]
    cts, whole = latency_summary(read_latencies(latency_report(tmp_path, rows)))
    assert cts[3:] == pytest.approx((0.4091, 0.4140, 0.0049))
    assert whole[1:3] == ("all", 3)


def test_latency_table_lines(tmp_path):
    lines = check_latencies(latency_report(tmp_path, BANK))
    assert lines[1].split() == ["clk", "cts", "2", "0.409", "0.414", "0.005"]
    assert lines[3].split() == ["clk", "all", "3", "0.409", "0.857", "0.448"]


def test_latencies_of_two_clocks_stay_apart(tmp_path):
    first = latency_report(tmp_path, BANK).read_text()
    second = latency_report(tmp_path, [("bank_9", "cts", "0.5000")], clock="clk_b").read_text()
    path = tmp_path / "two.rpt"
    path.write_text(first + second)
    summary = latency_summary(read_latencies(path))
    assert [(clock, tree) for clock, tree, *_ in summary][-2:] == [("clk_b", "cts"), ("clk_b", "all")]
    assert summary[2][4] == pytest.approx(0.8572)


def test_missing_latency_report_fails(tmp_path):
    with pytest.raises(BlockError, match="no CTS latency report"):
        read_latencies(tmp_path / "4_cts_clocks.rpt")


def test_latency_report_without_registers_fails(tmp_path):
    with pytest.raises(BlockError, match="lists no register clock pin"):
        read_latencies(latency_report(tmp_path, []))


@pytest.mark.parametrize("old, new, message", [
    ("0.4140", "n/a", "cannot read the latency 'n/a'"),
    (" cts   0.4140", " tree  0.4140", "cannot read the line: bank_5"),
    (LATENCY_HEADER + "\n", "", "cannot read the line: bank_0"),
    ("clock clk period 4.000000\n", "", "cannot read the line: register"),
])
def test_garbled_latency_report_fails(tmp_path, old, new, message):
    path = latency_report(tmp_path, BANK)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(BlockError, match=message):
        read_latencies(path)
