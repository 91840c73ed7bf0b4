"""python -m yolk.compare: our cells beside the kit's cells of the same name, on one bench and one extraction."""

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
from yolk.characterise import decks, logic
from yolk.characterise.decks import CORNERS, Point
from yolk.characterise.run import SETTLE, SETTLE_DEFAULT
from yolk.families import FAMILIES
from yolk.spice import MODELS, SpiceError, model_faults, run_deck
from yolk.views import commit

# ours, the kit's
PAIRS = (
    ("yolk_clkinv_2", "sky130_fd_sc_hd__clkinv_2"),
    ("yolk_clkinv_4", "sky130_fd_sc_hd__clkinv_4"),
    ("yolk_clkbuf_4", "sky130_fd_sc_hd__clkbuf_4"),
    ("yolk_dlygate4", "sky130_fd_sc_hd__dlygate4sd3_1"),
    ("yolk_conb_1", "sky130_fd_sc_hd__conb_1"),
)

KIT_LEF = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef"
           / "sky130_fd_sc_hd.lef")
LIMITS = ROOT / "signoff" / "yolk.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "compare"

# input edge, 0 % to 100 %, in ns
EDGE = 0.05
JOBS = 2

NOT_APPLICABLE = "n/a, no input"
NOT_VALID = "not valid, model check"
UNITS = {"f": 1e-3, "p": 1.0}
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


def cell_names(pairs):
    return [entry.name for pair in pairs for entry in pair]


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
    """The timing and leakage decks of one cell at one corner, and how to read them back."""
    cell: str
    corner: object
    transistors: int
    decks: dict
    leakage_names: list
    # output nodes of the leakage deck and the level that each must stand at
    levels: list
    timing_names: list = None
    point: Point | None = None
    times: tuple | None = None

    def read(self, outputs):
        """Measured from {"timing": text, "leakage": text}."""
        where = f"{self.cell} at {self.corner.name}"
        try:
            states = decks.read_leakage(outputs.get("leakage", ""), self.leakage_names, self.levels,
                                        self.corner.vdd)
            if self.point is not None:
                [edges] = decks.read_timing(outputs.get("timing", ""), self.timing_names, [self.point],
                                            self.corner, self.times)
        except (SpiceError, decks.DeckError) as error:
            raise CompareError(f"{where}: {error}") from None

        leakage = sum(states) / len(states)
        if self.transistors and not leakage > 0:
            raise CompareError(f"{where}: the leakage of {self.transistors} transistors comes out at {leakage:.4g} nW")
        if self.point is None:
            return Measured(None, None, None, None, None, leakage)

        after_rise, after_fall = decks.output_edges(self.point.arc)
        measured = Measured(
            rise=edges["rise"].delay * 1e3,
            fall=edges["fall"].delay * 1e3,
            charge_rise=edges[after_rise].input_charge * 1e3,
            charge_fall=edges[after_fall].input_charge * 1e3,
            energy=(edges["rise"].energy + edges["fall"].energy) * 1e3,
            leakage=leakage,
        )
        for label, value in (("rise delay", measured.rise), ("fall delay", measured.fall),
                             ("input charge on the rising edge", measured.charge_rise),
                             ("input charge on the falling edge", -measured.charge_fall),
                             ("switching energy", measured.energy)):
            if not value > 0:
                raise CompareError(f"{where}: the {label} comes out at {value:.4g}")
        return measured


def bench(entry, netlist, corner):
    """The decks of one cell at one corner, on the characteriser's deck helpers."""
    # each deck runs in its own folder, so the include needs the whole path
    netlist = Path(netlist).resolve()
    text = netlist_text(entry.name, netlist)
    found = pins(entry.name, entry.family, text, shown(netlist))
    title = f"{entry.name} beside the kit at {corner.name}, %s, generated by yolk.compare"
    leakage, leakage_names, levels = decks.leakage_deck(entry.name, found, netlist, corner,
                                                        logic.states(found.inputs), MODELS, title % "leakage")
    plan = Bench(entry.name, corner, transistors(text), {"leakage": leakage}, leakage_names, levels)
    if not found.inputs:
        return plan

    [arc] = logic.arcs(found.inputs, entry.family.function)
    plan.point = Point(arc, EDGE * decks.SLEW_SHARE, entry.load, (0, 0))
    settle = SETTLE.get(entry.family.name, SETTLE_DEFAULT)
    plan.decks["timing"], plan.timing_names, plan.times = decks.timing_deck(
        entry.name, found, netlist, corner, [plan.point], settle, MODELS, title % f"timing at {entry.load * 1e3:g} fF")
    return plan


def run(plan, folder):
    """Measured of one Bench, each deck in its own folder.

    ngspice's model check stays on here, because the characteriser's runs
    leave it off as the kit does, and one bin of the kit's hvt pfet (W 0.42,
    L 0.5) fails it at ss and then simulates far too fast.
    """
    outputs = {}
    for kind, text in plan.decks.items():
        try:
            outputs[kind] = run_deck(text, Path(folder) / kind, kind, model_check=True)
        except SpiceError as error:
            printed = Path(folder) / kind / f"{kind}.out"
            if faults := model_faults(printed.read_text() if printed.is_file() else ""):
                return Measured(None, None, None, None, None, None, tuple(faults))
            raise CompareError(f"{plan.cell} at {plan.corner.name}: {error}") from None
    return plan.read(outputs)


def measure(pairs, corners=CORNERS, extracted=EXTRACTED, out=OUT, jobs=JOBS):
    """{(cell, corner name): Measured} over every cell of the pairs."""
    plans = {(entry.name, corner.name): bench(entry, Path(extracted) / f"{entry.name}.spice", corner)
             for entry in {entry.name: entry for pair in pairs for entry in pair}.values() for corner in corners}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {key: pool.submit(run, plan, Path(out) / key[0] / key[1]) for key, plan in plans.items()}
        try:
            measured = {key: future.result() for key, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise
    # only a kit cell may stand in the table with models that the check refuses
    for ours, _ in pairs:
        for corner in corners:
            if faults := measured[(ours.name, corner.name)].faults:
                raise CompareError(f"{ours.name} at {corner.name}: ngspice's model check refuses {faults[0]}")
    return measured


# report

def slowdown(measured, cell, edge):
    """ss delay over tt delay of one edge, or of the mean of both with edge None; None where a corner has no delay."""
    def delay(corner):
        figures = measured[(cell, corner)]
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
    figures = measured[(entry.name, corner.name)]
    row = [entry.name, corner.name]
    if figures.faults:
        row += [f"{entry.load * 1e3:g}" if entry.load is not None else NOT_APPLICABLE] + [NOT_VALID] * 4
    elif figures.rise is None:
        row += [NOT_APPLICABLE] * 5
    else:
        delays = []
        for edge in ("rise", "fall"):
            text = f"{getattr(figures, edge):.1f}"
            ratio = slowdown(measured, entry.name, edge) if corner.name == "ss" and "tt" in corners else None
            if ratio is not None:
                text += f" ({ratio:.2f} x tt)"
            delays.append(text)
        row += [f"{entry.load * 1e3:g}", *delays, f"{figures.charge_rise:.2f}", f"{figures.energy:.1f}"]
    row += [leakage_text(figures), f"{entry.area:.2f}"]
    return row


HEADER = ["Cell", "Corner", "Load (fF)", "Rise delay (ps)", "Fall delay (ps)", "Input charge (fC)",
          "Switching energy (fJ)", "Leakage (nW)", "Area (um2)"]


def table(pairs, measured, corners=CORNERS):
    names = [corner.name for corner in corners]
    lines = [f".. generated by yolk.compare (python -m yolk.compare) from {shown(EXTRACTED)}",
             ".. list-table::", "   :header-rows: 1", ""]
    rows = [HEADER] + [columns(entry, corner, measured, names) for pair in pairs for entry in pair
                       for corner in corners]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    refused = [f"{entry.name} at {corner.name}: {', '.join(measured[(entry.name, corner.name)].faults)}"
               for pair in pairs for entry in pair for corner in corners
               if measured[(entry.name, corner.name)].faults]
    if refused:
        lines += ["", "Not valid, because ngspice's model check refuses a parameter of the kit's models:", ""]
        lines += [f"* {text}" for text in refused]
    return "\n".join(lines) + "\n"


def summary(pairs, measured, corners=CORNERS):
    names = [corner.name for corner in corners]
    width = max(len(entry.name) for pair in pairs for entry in pair)
    lines = []
    for ours, kit in pairs:
        load = f"{ours.load * 1e3:g} fF load" if ours.load is not None else "no input"
        lines.append(f"{ours.name} beside {kit.name}, {load}")
        lines.append(f"  {'cell':{width}}  corner  rise_ps  fall_ps  charge_fc  energy_fj  leakage_nw  area_um2")
        for entry in (ours, kit):
            for corner in names:
                figures = measured[(entry.name, corner)]
                timing = ["n/a"] * 4 if figures.rise is None else [
                    f"{figures.rise:.1f}", f"{figures.fall:.1f}", f"{figures.charge_rise:.2f}",
                    f"{figures.energy:.1f}"]
                lines.append(f"  {entry.name:{width}}  {corner:6}  {timing[0]:>7}  {timing[1]:>7}  {timing[2]:>9}  "
                             f"{timing[3]:>9}  {leakage_text(figures):>10}  {entry.area:>8.2f}")
        for entry in (ours, kit):
            for corner in names:
                if faults := measured[(entry.name, corner)].faults:
                    lines.append(f"  {entry.name} at {corner} is not valid: ngspice's model check refuses "
                                 f"{', '.join(faults)}")
        if ours.load is not None and {"tt", "ss"} <= set(names):
            for entry in (ours, kit):
                mean = slowdown(measured, entry.name, None)
                if mean is not None:
                    lines.append(f"  {entry.name} ss / tt delay: {mean:.3f} "
                                 f"(rise {slowdown(measured, entry.name, 'rise'):.3f}, "
                                 f"fall {slowdown(measured, entry.name, 'fall'):.3f})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolk.compare", description=__doc__)
    parser.add_argument("--cells", action="store_true", help="print the cells of the pair list and stop")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    args = parser.parse_args(argv)
    try:
        pairs = entries()
        if args.cells:
            print(" ".join(cell_names(pairs)))
            return 0
        # a table left from an earlier run must not outlive a failed one
        (OUT / "kit.rst").unlink(missing_ok=True)
        began = time.monotonic()
        measured = measure(pairs, jobs=args.jobs)
        commit({OUT / "kit.rst": table(pairs, measured)})
    except (CompareError, decks.DeckError, OSError) as error:
        print(f"yolk.compare: {error}", file=sys.stderr)
        return 1
    print(summary(pairs, measured))
    print(f"wrote {shown(OUT / 'kit.rst')}; ngspice took {time.monotonic() - began:.0f} s with {args.jobs} at once")
    return 0


if __name__ == "__main__":
    sys.exit(main())
