"""python -m yolk.compare: our cells beside the kit's cells of the same name and its nearest clock inverters and
buffers, on one bench and one extraction."""

import argparse
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from yolk import ROOT, template
from yolk.cellspec import CELLS, CellError, load_cell, shown
from yolk.characterise import decks, logic, reader
from yolk.characterise.decks import CORNERS, Point
from yolk.characterise.run import SETTLE, SETTLE_DEFAULT
from yolk.families import FAMILIES
from yolk.spice import MODELS, SpiceError, model_faults, run_deck
from yolk.views import commit

# ours, the kit's
PAIRS = (
    ("yolk_clkinv_2", "sky130_fd_sc_hd__clkinv_2"),
    ("yolk_clkinv_4", "sky130_fd_sc_hd__clkinv_4"),
    ("yolk_clkinv_8", "sky130_fd_sc_hd__clkinv_8"),
    ("yolk_clkbuf_4", "sky130_fd_sc_hd__clkbuf_4"),
    ("yolk_clkbuf_16", "sky130_fd_sc_hd__clkbuf_16"),
    ("yolk_dlygate4", "sky130_fd_sc_hd__dlygate4sd3_1"),
    ("yolk_conb_1", "sky130_fd_sc_hd__conb_1"),
)

# kit cells that may stand nearest to one of ours, by our cell's family; a tie goes to the one listed first
CANDIDATES = {
    "inverter": tuple(f"sky130_fd_sc_hd__{name}" for name in (
        "clkinv_1", "clkinv_2", "clkinv_4", "clkinv_8", "clkinv_16", "clkinvlp_2", "clkinvlp_4")),
    "buffer": tuple(f"sky130_fd_sc_hd__clkbuf_{drive}" for drive in (1, 2, 4, 8, 16)),
}

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"
KIT_LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
LIMITS = ROOT / "signoff" / "yolk.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "compare"

# input edge, 0 % to 100 %, in ns
EDGE = 0.05
JOBS = 2
[TYPICAL] = [corner for corner in CORNERS if corner.name == "tt"]
# distances to our figure count to this many decimals (ps, fF), and equal ones tie
DELAY_DIGITS = 2
CAPACITANCE_DIGITS = 3

NOT_APPLICABLE = "n/a, no input"
NOT_VALID = "not valid, model check"
UNITS = {"f": 1e-3, "p": 1.0}
LIBERTY_UNITS = {
    "time_unit 1ns": re.compile(r'^\s*time_unit\s*:\s*"?1ns"?\s*;', re.MULTILINE),
    "capacitive_load_unit 1 pf": re.compile(r'^\s*capacitive_load_unit\s*\(\s*1(?:\.0*)?\s*,\s*"?pf"?\s*\)\s*;',
                                            re.MULTILINE),
}
BRACE = re.compile(r"[{}]")
MOS_LINE = re.compile(r"^\s*[xm]\S*\s.*\bsky130_fd_pr__[np]fet_\w+", re.IGNORECASE | re.MULTILINE)


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Pins:
    """A cell's ports in its own netlist order, with the family's inputs, outputs and function."""
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: dict


@dataclass(frozen=True)
class Entry:
    name: str
    family: object
    area: float
    # stated load in pF, None for a cell without inputs
    load: float | None


@dataclass(frozen=True)
class Pick:
    """The kit cell nearest ours in one figure, with its figure from the kit's Liberty and ours from the bench."""
    cell: str
    figure: float
    ours: float


@dataclass(frozen=True)
class Nearest:
    cell: str
    load: float
    # mean of rise and fall delay at tt, in ps
    drive: Pick
    # input capacitance of the rising edge at tt, in fF
    capacitance: Pick


@dataclass(frozen=True)
class Measured:
    """One cell at one corner: ps, fC, fJ and nW; None where the cell has no input."""
    rise: float | None
    fall: float | None
    charge_rise: float | None
    charge_fall: float | None
    energy: float | None
    leakage: float | None
    # the parameters that ngspice's model check refused, where it stopped the run
    faults: tuple[str, ...] = ()


# pair list

def kit_area(name, lef=KIT_LEF):
    """Area of a kit cell's box in um2, from SIZE in its MACRO of the kit's LEF."""
    lef = Path(lef)
    try:
        text = lef.read_text()
    except OSError as error:
        raise CompareError(f"cannot read the kit's LEF {lef} ({error.strerror})") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise CompareError(f"{name}: no MACRO of that name in the kit's LEF {lef}")
    sizes = re.findall(r"^\s*SIZE\b(.*)$", macro[1], re.MULTILINE)
    if len(sizes) != 1:
        raise CompareError(f"{name}: {len(sizes)} SIZE lines in its MACRO of {lef}, not one")
    size = re.fullmatch(r"\s*(\d+\.?\d*)\s+BY\s+(\d+\.?\d*)\s*;\s*", sizes[0])
    if not size or not float(size[1]) > 0 or not float(size[2]) > 0:
        raise CompareError(f"{name}: cannot read SIZE{sizes[0]} in {lef}")
    return float(size[1]) * float(size[2])


def stated_load(cell, limits=LIMITS):
    """Load of the cell's locked balance row, in pF."""
    row_name = f"balance_{cell.removeprefix('yolk_')}"
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read {shown(limits)}: {error}") from None
    found = [row for row in rows if row.get("name") == row_name]
    if len(found) != 1:
        raise CompareError(f"{cell}: {len(found)} rows named {row_name} in {shown(limits)}, not one")
    loads = found[0].get("at", {}).get("cload", [])
    if len(loads) != 1:
        raise CompareError(f"{row_name}: {len(loads)} stated loads in {shown(limits)}, not one")
    value = re.fullmatch(r"(\d+\.?\d*)([fp])", str(loads[0]))
    if not value or not float(value[1]) > 0:
        raise CompareError(f"{row_name}: cannot read the stated load {loads[0]!r}")
    return float(value[1]) * UNITS[value[2]]


def entries(pairs=PAIRS, cells=CELLS, lef=KIT_LEF, limits=LIMITS):
    """[(ours, kit's)] as Entry pairs; every name is checked before anything runs."""
    if not pairs:
        raise CompareError("the pair list is empty")
    named = [name for pair in pairs for name in pair]
    if twice := sorted({name for name in named if named.count(name) > 1}):
        raise CompareError(f"{', '.join(twice)} stands in the pair list more than once")
    found = []
    for ours, kit in pairs:
        try:
            cell = load_cell(ours, cells)
        except CellError as error:
            raise CompareError(f"{ours} is none of our cells: {error}") from None
        family = FAMILIES[cell.family]
        if len(logic.arcs(family.inputs, family.function)) > 1:
            raise CompareError(f"{ours}: the bench drives one arc, and this cell has more")
        load = stated_load(ours, limits) if family.inputs else None
        found.append((Entry(ours, family, template.width(cell.sites) * template.HEIGHT, load),
                      Entry(kit, family, kit_area(kit, lef), load)))
    return found


def cell_names(groups):
    return list(dict.fromkeys(entry.name for group in groups for entry in group))


# nearest kit cells

def kit_library(path=KIT_LIBERTY):
    """The text of the kit's Liberty, once its units are those that the figures assume."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CompareError(f"cannot read the kit's Liberty {path} ({error.strerror})") from None
    first = re.search(r"\bcell\s*\(", text)
    header = text[:first.start()] if first else text
    for unit, pattern in LIBERTY_UNITS.items():
        if not pattern.search(header):
            raise CompareError(f"the kit's Liberty {path} does not state {unit}")
    return text


def kit_cell(text, name, where):
    """One cell's group of the kit's Liberty as a library of its own, because the whole file is large."""
    starts = list(re.finditer(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text))
    if len(starts) != 1:
        raise CompareError(f"{name}: {len(starts)} cells of that name in the kit's Liberty {where}, not one")
    depth = 0
    for brace in BRACE.finditer(text, starts[0].end() - 1):
        depth += 1 if brace[0] == "{" else -1
        if depth == 0:
            break
    else:
        raise CompareError(f"{name}: its group in the kit's Liberty {where} does not close")
    try:
        return reader.parse("library (cut) {\n" + text[starts[0].start():brace.end()] + "\n}\n")
    except reader.ReaderError as error:
        raise CompareError(f"{name}: cannot read its group in the kit's Liberty {where}: {error}") from None


def kit_point(library, name, family, load, where):
    """Mean of rise and fall delay in ps at the bench's edge and the load, and rise capacitance in fF."""
    [pin], [output] = family.inputs, family.outputs
    slew = EDGE * decks.SLEW_SHARE
    try:
        tables = reader.arc_tables(library, name, output, pin)
        delays = [tables[kind].at(slew, load) for kind in ("cell_rise", "cell_fall") if kind in tables]
        attributes = library.one("cell", name).one("pin", pin).attributes
    except reader.ReaderError as error:
        raise CompareError(f"{name} in the kit's Liberty {where}: {error}") from None
    if len(delays) != 2:
        raise CompareError(f"{name} in the kit's Liberty {where}: {pin} to {output} lacks cell_rise or cell_fall")
    try:
        capacitance = float(attributes["rise_capacitance"]) * 1e3
    except (KeyError, TypeError, ValueError):
        raise CompareError(f"{name} in the kit's Liberty {where}: cannot read the rise capacitance of pin {pin}") from None
    delay = sum(delays) / 2 * 1e3
    if not delay > 0 or not capacitance > 0:
        raise CompareError(f"{name} in the kit's Liberty {where}: a delay of {delay:.4g} ps and a capacitance "
                           f"of {capacitance:.4g} fF")
    return delay, capacitance


def nearest(ours, figures, digits):
    """The name in {name: figure} whose figure lies nearest ours, to the given decimals; a tie goes to the first."""
    return min(figures, key=lambda name: round(abs(figures[name] - ours), digits))


def choose(pairs, measured, candidates=CANDIDATES, liberty=KIT_LIBERTY):
    """Nearest of each of our cells whose family has candidates, from its own tt figures and the kit's tt Liberty."""
    ours = [group[0] for group in pairs if group[0].family.name in candidates]
    if not ours:
        return []
    text = kit_library(liberty)
    libraries = {}
    found = []
    for entry in ours:
        figures = measured[(entry.name, entry.load, TYPICAL.name)]
        delay = (figures.rise + figures.fall) / 2
        # the kit's fall_capacitance lies well under what our bench finds on a kit cell's falling edge, while
        # its rise_capacitance agrees with the rising edge, so only the rising edge is compared
        capacitance = figures.charge_rise / TYPICAL.vdd
        if not candidates[entry.family.name]:
            raise CompareError(f"{entry.name}: no kit cell of the {entry.family.name} family to choose from")
        kit = {}
        for name in candidates[entry.family.name]:
            if name not in libraries:
                libraries[name] = kit_cell(text, name, liberty)
            kit[name] = kit_point(libraries[name], name, entry.family, entry.load, liberty)
        by_drive = nearest(delay, {name: figure[0] for name, figure in kit.items()}, DELAY_DIGITS)
        by_capacitance = nearest(capacitance, {name: figure[1] for name, figure in kit.items()}, CAPACITANCE_DIGITS)
        found.append(Nearest(entry.name, entry.load, Pick(by_drive, kit[by_drive][0], delay),
                             Pick(by_capacitance, kit[by_capacitance][1], capacitance)))
    return found


def with_nearest(pairs, picks, lef=KIT_LEF):
    """Each pair, followed by its nearest kit cells that it does not hold yet, at our cell's load."""
    by_cell = {pick.cell: pick for pick in picks}
    found = []
    for ours, kit in pairs:
        names = [kit.name]
        if pick := by_cell.get(ours.name):
            names += [name for name in dict.fromkeys((pick.drive.cell, pick.capacitance.cell)) if name != kit.name]
        found.append((ours, kit) + tuple(Entry(name, ours.family, kit_area(name, lef), ours.load)
                                         for name in names[1:]))
    return found


# netlists

def netlist_text(name, netlist):
    path = Path(netlist)
    try:
        return path.read_text()
    except OSError:
        raise CompareError(f"{name}: no extracted netlist {shown(path)} (run signoff extract first)") from None


def pins(name, family, text, where):
    """The ports of the netlist's subcircuit, which must be the family's, in any order."""
    text = re.sub(r"\n\+", " ", text)
    lines = [words for words in map(str.split, text.splitlines())
             if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name]
    if len(lines) != 1:
        raise CompareError(f"{name}: {len(lines)} subcircuits of that name in {where}, not one")
    ports = tuple(lines[0][2:])
    if sorted(ports) != sorted(family.ports):
        raise CompareError(f"{name}: ports {' '.join(ports)} in {where} are not those of the "
                           f"{family.name} family ({' '.join(family.ports)})")
    return Pins(ports, family.inputs, family.outputs, family.function)


def transistors(text):
    return len(MOS_LINE.findall(text))


# bench

@dataclass
class Bench:
    """The deck of one cell at one corner, and how to read it back."""
    cell: str
    corner: object
    transistors: int
    deck: str
    leakage_names: list
    # output nodes of the leakage instances and the level that each must stand at
    levels: list
    timing_names: list = None
    # one per load
    points: list = ()
    times: tuple | None = None

    @property
    def loads(self):
        return tuple(point.load for point in self.points) or (None,)

    def read(self, text):
        """{load: Measured} from what ngspice printed, with None for the load of a cell without inputs."""
        where = f"{self.cell} at {self.corner.name}"
        try:
            states = decks.read_leakage(text, self.leakage_names, self.levels, self.corner.vdd)
            if self.points:
                found = decks.read_timing(text, self.timing_names, self.points, self.corner, self.times)
        except (SpiceError, decks.DeckError) as error:
            raise CompareError(f"{where}: {error}") from None

        leakage = sum(states) / len(states)
        if self.transistors and not leakage > 0:
            raise CompareError(f"{where}: the leakage of {self.transistors} transistors comes out at {leakage:.4g} nW")
        if not self.points:
            return {None: Measured(None, None, None, None, None, leakage)}

        measured = {}
        for point, edges in zip(self.points, found):
            after_rise, after_fall = decks.output_edges(point.arc)
            figures = Measured(
                rise=edges["rise"].delay * 1e3,
                fall=edges["fall"].delay * 1e3,
                charge_rise=edges[after_rise].input_charge * 1e3,
                charge_fall=edges[after_fall].input_charge * 1e3,
                energy=(edges["rise"].energy + edges["fall"].energy) * 1e3,
                leakage=leakage,
            )
            for label, value in (("rise delay", figures.rise), ("fall delay", figures.fall),
                                 ("input charge on the rising edge", figures.charge_rise),
                                 ("input charge on the falling edge", -figures.charge_fall),
                                 ("switching energy", figures.energy)):
                if not value > 0:
                    raise CompareError(f"{where}, {point.load * 1e3:g} fF: the {label} comes out at {value:.4g}")
            measured[point.load] = figures
        return measured


def one_deck(timing, leakage):
    """The leakage deck's instances and operating point put ahead of the timing deck's transient."""
    timing, leakage = timing.splitlines(), leakage.splitlines()
    body, control, stop = leakage.index(decks.OPTIONS) + 1, leakage.index(".control"), leakage.index(".endc")
    if timing[1:body] != leakage[1:body]:
        raise CompareError("the timing and leakage decks load different models, netlists or temperatures")
    start = timing.index(".control")
    lines = timing[:start] + leakage[body:control] + [".control"] + leakage[control + 1:stop] + timing[start + 1:]
    return "\n".join(lines) + "\n"


def bench(name, family, loads, netlist, corner):
    """The deck of one cell at one corner and every load, on the characteriser's deck helpers.

    Timing and leakage share one deck, because loading the models takes nearly all of an ngspice run.
    """
    # the deck runs in its own folder, so the include needs the whole path
    netlist = Path(netlist).resolve()
    text = netlist_text(name, netlist)
    found = pins(name, family, text, shown(netlist))
    arcs = logic.arcs(found.inputs, family.function) if found.inputs else []
    points = [Point(arc, EDGE * decks.SLEW_SHARE, load, (0, 0)) for arc in arcs for load in loads]
    title = f"{name} beside the kit at {corner.name}, %s, generated by yolk.compare"
    leakage, leakage_names, levels = decks.leakage_deck(name, found, netlist, corner, logic.states(found.inputs),
                                                        MODELS, title % "leakage", first=len(points))
    plan = Bench(name, corner, transistors(text), leakage, leakage_names, levels)
    if not points:
        return plan

    settle = SETTLE.get(family.name, SETTLE_DEFAULT)
    shown_loads = ", ".join(f"{load * 1e3:g}" for load in loads)
    timing, plan.timing_names, plan.times = decks.timing_deck(
        name, found, netlist, corner, points, settle, MODELS, title % f"timing at {shown_loads} fF and leakage")
    plan.deck, plan.points = one_deck(timing, leakage), points
    return plan


def run(plan, folder):
    """{load: Measured} of one Bench, run in its own folder.

    ngspice's model check stays on here, because the characteriser's runs
    leave it off as the kit does, and one bin of the kit's hvt pfet (W 0.42,
    L 0.5) fails it at ss and then simulates far too fast.
    """
    try:
        text = run_deck(plan.deck, folder, "bench", model_check=True)
    except SpiceError as error:
        printed = Path(folder) / "bench.out"
        if faults := model_faults(printed.read_text() if printed.is_file() else ""):
            return {load: Measured(None, None, None, None, None, None, tuple(faults)) for load in plan.loads}
        raise CompareError(f"{plan.cell} at {plan.corner.name}: {error}") from None
    return plan.read(text)


def measure(groups, corners=CORNERS, extracted=EXTRACTED, out=OUT, jobs=JOBS, known=None):
    """{(cell, load, corner name): Measured} over every cell of the groups, with those in known kept as they are.

    The first cell of each group is ours. A cell that stands at several loads runs them all in one deck.
    """
    measured = dict(known or {})
    cells = {}
    for group in groups:
        for entry in group:
            _, loads = cells.setdefault(entry.name, (entry.family, set()))
            if entry.load is not None:
                loads.add(entry.load)
    plans = {}
    for name, (family, loads) in cells.items():
        for corner in corners:
            if any((name, load, corner.name) not in measured for load in sorted(loads) or [None]):
                plans[(name, corner.name)] = bench(name, family, sorted(loads), Path(extracted) / f"{name}.spice",
                                                   corner)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {key: pool.submit(run, plan, Path(out) / key[0] / key[1]) for key, plan in plans.items()}
        try:
            for (name, corner), future in futures.items():
                measured |= {(name, load, corner): figures for load, figures in future.result().items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise

    # only a kit cell may stand in the table with models that the check refuses
    for ours, *_ in groups:
        for corner in corners:
            if faults := measured[(ours.name, ours.load, corner.name)].faults:
                raise CompareError(f"{ours.name} at {corner.name}: ngspice's model check refuses {faults[0]}")
    return measured


# report

def slowdown(measured, entry, edge):
    """ss delay over tt delay of one edge, or of the mean of both with edge None; None where a corner has no delay."""
    def delay(corner):
        figures = measured[(entry.name, entry.load, corner)]
        if figures.rise is None:
            return None
        return (figures.rise + figures.fall) / 2 if edge is None else getattr(figures, edge)
    slow, typical = delay("ss"), delay("tt")
    return None if slow is None or typical is None else slow / typical


def leakage_text(figures):
    if figures.faults:
        return NOT_VALID
    # the read refuses zero leakage from a netlist with transistors
    return f"{figures.leakage:.3g}" if figures.leakage else "0, no transistor"


def columns(entry, corner, measured, corners):
    """Cells of one table row, as text."""
    figures = measured[(entry.name, entry.load, corner.name)]
    row = [entry.name, corner.name]
    if figures.faults:
        row += [f"{entry.load * 1e3:g}" if entry.load is not None else NOT_APPLICABLE] + [NOT_VALID] * 4
    elif figures.rise is None:
        row += [NOT_APPLICABLE] * 5
    else:
        delays = []
        for edge in ("rise", "fall"):
            text = f"{getattr(figures, edge):.1f}"
            ratio = slowdown(measured, entry, edge) if corner.name == "ss" and "tt" in corners else None
            if ratio is not None:
                text += f" ({ratio:.2f} x tt)"
            delays.append(text)
        row += [f"{entry.load * 1e3:g}", *delays, f"{figures.charge_rise:.2f}", f"{figures.energy:.1f}"]
    row += [leakage_text(figures), f"{entry.area:.2f}"]
    return row


HEADER = ["Cell", "Corner", "Load (fF)", "Rise delay (ps)", "Fall delay (ps)", "Input charge (fC)",
          "Switching energy (fJ)", "Leakage (nW)", "Area (um2)"]
NEAREST_HEADER = ["Cell", "Load (fF)", "Delay (ps)", "Nearest by drive", "Its delay (ps)", "Rise capacitance (fF)",
                  "Nearest by input capacitance", "Its rise capacitance (fF)"]


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def table(groups, measured, corners=CORNERS, picks=()):
    """The nearest kit cells where there are picks, then every cell of the groups on the bench."""
    names = [corner.name for corner in corners]
    lines = [f".. generated by yolk.compare (python -m yolk.compare) from {shown(EXTRACTED)}"
             + (" and the kit's tt Liberty" if picks else "")]
    if picks:
        lines += list_table([NEAREST_HEADER] + [
            [pick.cell, f"{pick.load * 1e3:g}", f"{pick.drive.ours:.{DELAY_DIGITS}f}", pick.drive.cell,
             f"{pick.drive.figure:.{DELAY_DIGITS}f}", f"{pick.capacitance.ours:.{CAPACITANCE_DIGITS}f}",
             pick.capacitance.cell, f"{pick.capacitance.figure:.{CAPACITANCE_DIGITS}f}"] for pick in picks])
        lines.append("")
    lines += list_table([HEADER] + [columns(entry, corner, measured, names) for group in groups for entry in group
                                    for corner in corners])
    refused = dict.fromkeys(
        f"{entry.name} at {corner.name}: {', '.join(measured[(entry.name, entry.load, corner.name)].faults)}"
        for group in groups for entry in group for corner in corners
        if measured[(entry.name, entry.load, corner.name)].faults)
    if refused:
        lines += ["", "Not valid, because ngspice's model check refuses a parameter of the kit's models:", ""]
        lines += [f"* {text}" for text in refused]
    return "\n".join(lines) + "\n"


def summary(groups, measured, corners=CORNERS, picks=()):
    names = [corner.name for corner in corners]
    width = max(len(entry.name) for group in groups for entry in group)
    by_cell = {pick.cell: pick for pick in picks}
    lines = []
    for group in groups:
        ours, *kits = group
        load = f"{ours.load * 1e3:g} fF load" if ours.load is not None else "no input"
        lines.append(f"{ours.name} beside {', '.join(kit.name for kit in kits)}, {load}")
        if pick := by_cell.get(ours.name):
            lines.append(f"  nearest by drive: {pick.drive.cell}, {pick.drive.figure:.{DELAY_DIGITS}f} ps in the "
                         f"kit's tt Liberty against our {pick.drive.ours:.{DELAY_DIGITS}f} ps")
            lines.append(f"  nearest by input capacitance: {pick.capacitance.cell}, "
                         f"{pick.capacitance.figure:.{CAPACITANCE_DIGITS}f} fF rise capacitance in the kit's tt "
                         f"Liberty against our {pick.capacitance.ours:.{CAPACITANCE_DIGITS}f} fF")
        lines.append(f"  {'cell':{width}}  corner  rise_ps  fall_ps  charge_fc  energy_fj  leakage_nw  area_um2")
        for entry in group:
            for corner in names:
                figures = measured[(entry.name, entry.load, corner)]
                timing = ["n/a"] * 4 if figures.rise is None else [
                    f"{figures.rise:.1f}", f"{figures.fall:.1f}", f"{figures.charge_rise:.2f}",
                    f"{figures.energy:.1f}"]
                lines.append(f"  {entry.name:{width}}  {corner:6}  {timing[0]:>7}  {timing[1]:>7}  {timing[2]:>9}  "
                             f"{timing[3]:>9}  {leakage_text(figures):>10}  {entry.area:>8.2f}")
        for entry in group:
            for corner in names:
                if faults := measured[(entry.name, entry.load, corner)].faults:
                    lines.append(f"  {entry.name} at {corner} is not valid: ngspice's model check refuses "
                                 f"{', '.join(faults)}")
        if ours.load is not None and {"tt", "ss"} <= set(names):
            for entry in group:
                mean = slowdown(measured, entry, None)
                if mean is not None:
                    lines.append(f"  {entry.name} ss / tt delay: {mean:.3f} "
                                 f"(rise {slowdown(measured, entry, 'rise'):.3f}, "
                                 f"fall {slowdown(measured, entry, 'fall'):.3f})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolk.compare", description=__doc__)
    parser.add_argument("--cells", action="store_true",
                        help="print every cell to extract and stop; the nearest kit cells take our cells' tt bench, "
                             "so ours must be extracted first")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    args = parser.parse_args(argv)
    try:
        pairs = entries()
        if args.cells:
            drivers = [(ours,) for ours, _ in pairs if ours.family.name in CANDIDATES]
            picks = choose(pairs, measure(drivers, corners=[TYPICAL], jobs=args.jobs))
            print(" ".join(cell_names(with_nearest(pairs, picks))))
            return 0

        # a table left from an earlier run must not outlive a failed one
        (OUT / "kit.rst").unlink(missing_ok=True)
        began = time.monotonic()
        measured = measure([(ours,) for ours, _ in pairs], jobs=args.jobs)
        picks = choose(pairs, measured)
        grouped = with_nearest(pairs, picks)
        measured = measure(grouped, jobs=args.jobs, known=measured)
        commit({OUT / "kit.rst": table(grouped, measured, picks=picks)})
    except (CompareError, decks.DeckError, OSError) as error:
        print(f"yolk.compare: {error}", file=sys.stderr)
        return 1
    print(summary(grouped, measured, picks=picks))
    print(f"wrote {shown(OUT / 'kit.rst')}; ngspice took {time.monotonic() - began:.0f} s with {args.jobs} at once")
    return 0


if __name__ == "__main__":
    sys.exit(main())
