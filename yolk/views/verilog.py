"""Functional Verilog model of a cell."""

import re
from pathlib import Path

import numpy as np

from yolk import ROOT
from yolk.cellspec import drive, shown
from yolk.characterise import reader
from yolk.families import FAMILIES, SUPPLIES

LIBERTY = ROOT / "lib" / "yolk_tt_025C_1v80.lib"

# specify delays at the grid point nearest this transition (ns) and this load per unit of drive (pF)
SPECIFY_SLEW = 0.05
SPECIFY_LOAD = 0.005

# Liberty function operators and constants, as Verilog
OPERATORS = {"!": "~", "&": "&", "|": "|", "^": "^", "(": "(", ")": ")", "0": "1'b0", "1": "1'b1"}
TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|\S)")


class VerilogError(ValueError):
    pass


def expression(function, inputs, where):
    """A Liberty function such as !(A&B) as a Verilog expression."""
    tokens = TOKEN.findall(function)
    if not tokens:
        raise VerilogError(f"{where}: empty function")
    words = []
    for token in tokens:
        if token in OPERATORS:
            words.append(OPERATORS[token])
        elif token in inputs:
            words.append(token)
        else:
            raise VerilogError(f"{where}: {token!r} in {function!r} is neither an input "
                               f"nor one of {' '.join(OPERATORS)}")
    joined = " ".join(words)
    return joined.replace("~ ", "~").replace("( ", "(").replace(" )", ")")


def _flop(cell, family):
    """The state register of a toggling flop with an active-low clear."""
    flop = family.flop
    clock, clear = flop["clocked_on"], flop["clear"]
    if flop["next_state"] != "IQN" or not clear.startswith("!"):
        raise VerilogError(f"{cell.name} ({cell.family}): only a flop that toggles, with an active-low clear, "
                           f"is modelled")
    [output] = family.outputs
    return ["", "    reg IQ;", "", f"    always @(posedge {clock} or negedge {clear[1:]})",
            f"        if (!{clear[1:]})", "            IQ <= 1'b0;", "        else", "            IQ <= ~IQ;", "",
            f"    assign {output} = IQ;"]


def _header(name, ports):
    if not ports:
        return [f"module {name} ();"]
    return [f"module {name} ("] + [f"    {port}," for port in ports[:-1]] + [f"    {ports[-1]}", ");"]


def read_library(path=LIBERTY):
    path = Path(path)
    try:
        return reader.parse(path.read_text())
    except OSError as error:
        raise VerilogError(f"cannot read the Liberty {shown(path)}: {error.strerror}") from None
    except reader.ReaderError as error:
        raise VerilogError(f"{shown(path)}: {error}") from None


def _point(cell, table):
    i = int(np.argmin(np.abs(table.slews - SPECIFY_SLEW)))
    j = int(np.argmin(np.abs(table.loads - SPECIFY_LOAD * drive(cell.name))))
    return i, j


def _flop_specify(cell, family, library, where):
    """A toggle on the rising clock with both edges, and the clear's fall alone."""
    clock, clear = family.flop["clocked_on"], family.flop["clear"].lstrip("!")
    [output] = family.outputs
    arcs = {}
    for pin, kinds in ((clock, ("cell_rise", "cell_fall")), (clear, ("cell_fall",))):
        try:
            tables = reader.arc_tables(library, cell.name, output, pin)
        except reader.ReaderError as error:
            raise VerilogError(f"{cell.name}: {where}: {error}") from None
        if missing := [kind for kind in kinds if kind not in tables]:
            raise VerilogError(f"{cell.name}: {where} has no {' and '.join(missing)} for {pin} to {output}")
        arcs[pin] = [tables[kind] for kind in kinds]
    rise, fall = arcs[clock]
    [cleared] = arcs[clear]
    if not all(np.array_equal(table.slews, rise.slews) and np.array_equal(table.loads, rise.loads)
               for table in (fall, cleared)):
        raise VerilogError(f"{cell.name}: the {clock} and {clear} tables to {output} are on different axes")
    i, j = _point(cell, rise)
    lines = [f"        (posedge {clock} => ({output} : {clock})) = ({rise.values[i, j]:.3f}, {fall.values[i, j]:.3f});",
             f"        (negedge {clear} => ({output} +: {clear})) = {cleared.values[i, j]:.3f};"]
    return ["", "    specify", *lines, "    endspecify"], (float(rise.slews[i]), float(rise.loads[j]))


def specify(cell, family, library, where):
    """Specify lines, and the grid point (ns, pF) that their delays come from."""
    if not family.inputs or not family.outputs:
        return [], None
    if library is None:
        raise VerilogError(f"{cell.name}: no Liberty to take specify delays from")
    if family.flop:
        return _flop_specify(cell, family, library, where)
    lines, point = [], None
    for output in family.outputs:
        for pin in family.inputs:
            try:
                tables = reader.arc_tables(library, cell.name, output, pin)
            except reader.ReaderError as error:
                raise VerilogError(f"{cell.name}: {where}: {error}") from None
            if "cell_rise" not in tables or "cell_fall" not in tables:
                raise VerilogError(f"{cell.name}: {where} has no cell_rise and cell_fall for {pin} to {output}")
            rise, fall = tables["cell_rise"], tables["cell_fall"]
            if not (np.array_equal(rise.slews, fall.slews) and np.array_equal(rise.loads, fall.loads)):
                raise VerilogError(f"{cell.name}: {pin} to {output} has rise and fall tables on different axes")
            i, j = _point(cell, rise)
            point = (float(rise.slews[i]), float(rise.loads[j]))
            lines.append(f"        ({pin} => {output}) = ({rise.values[i, j]:.3f}, {fall.values[i, j]:.3f});")
    return ["", "    specify", *lines, "    endspecify"], point


def text(cell, library=None, liberty=LIBERTY):
    """Verilog of one cell; library is the parsed tt Liberty that holds its delays."""
    family = FAMILIES[cell.family]
    timing, point = specify(cell, family, library, shown(liberty))
    first = f"// {cell.name} generated by yolk.views.verilog from {cell.source}"
    if point:
        first += (f" and {shown(liberty)}, specify delays at input transition {point[0]:.6f} ns"
                  f" and load {point[1]:.6f} pF")
    declarations = [f"    {family.direction(port)} {port};" for port in family.signals]
    supplies = [f"    input {port};" for port in family.supplies]
    nets = [f"    {'supply1' if SUPPLIES[port] == 'power' else 'supply0'} {port};"
            for port in family.supplies]

    lines = [
        first,
        "`timescale 1ns/1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        "`ifdef USE_POWER_PINS",
        *_header(cell.name, family.ports),
        *declarations,
        *supplies,
        "`else",
        *_header(cell.name, family.signals),
        *declarations,
        *nets,
        "`endif",
    ]

    if family.flop:
        lines += _flop(cell, family)
    elif family.function:
        lines.append("")
    for output, function in family.function.items() if not family.flop else ():
        where = f"{cell.name} ({cell.family}) output {output}"
        lines.append(f"    assign {output} = {expression(function, family.inputs, where)};")

    lines += timing
    lines += [
        "endmodule",
        "`endcelldefine",
        "",
        "`default_nettype wire",
    ]
    return "\n".join(lines) + "\n"
