"""python -m yolk.compare_divider: yolk_clkdiv2 beside the kit's dfrbp_1 wired as a divider, on our own benches."""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from yolk import ROOT, template
from yolk.cellspec import CellError, load_cell, shown
from yolk.characterise import decks, reader
from yolk.characterise.decks import CORNERS
from yolk.compare import (EDGE, EXTRACTED, KIT, KIT_LEF, CompareError, kit_area, kit_cell, kit_library, list_table,
                          stated_load)
from yolk.families import FAMILIES
from yolk.spice import FIGURE_LINE, MODELS, SpiceError, figures, log_errors, model_faults, read_number, run_deck
from yolk.views import commit

OURS = "yolk_clkdiv2"
KIT_CELL = "sky130_fd_sc_hd__dfrbp_1"
WRAPPER = "dfrbp_1_divider"
# the kit flop's ports and the nets of the divider that they join; Q_N drives D and nothing else
KIT_WIRING = {"CLK": "CLK", "D": "QN", "RESET_B": "RESET_B", "Q": "Q", "Q_N": "QN",
              "VPWR": "VPWR", "VGND": "VGND", "VPB": "VPB", "VNB": "VNB"}
KIT_LIBERTIES = {"tt": KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
                 "ss": KIT / "lib" / "sky130_fd_sc_hd__ss_100C_1v60.lib"}

BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "schematics" / f"{OURS}.spice"
OUT = ROOT / "build" / "compare"
JOBS = 2

STEP_LINE = re.compile(r"toggle at (\S+) MHz, Q from the first edge:((?: [01])+)")
NO_STEP_LINE = re.compile(r"toggle: Q does not divide by two at (\S+) MHz")
INSTANCE = re.compile(rf"^(x\S*\s.*\s){OURS}\s*$", re.IGNORECASE | re.MULTILINE)
PARAMETERS = re.compile(r"^\.param vdd=\S+ cload=\S+$", re.MULTILINE)


@dataclass(frozen=True)
class Step:
    mhz: float
    levels: tuple[int, ...]

    @property
    def divides(self):
        return self.levels == tuple(k % 2 for k in range(len(self.levels)))


@dataclass(frozen=True)
class Toggle:
    """fmax_mhz as the bench printed it, None where the first step failed, and the steps that it ran."""
    fmax_mhz: float | None
    steps: tuple[Step, ...]

    @property
    def failing(self):
        return self.steps[-1] if not self.steps[-1].divides else None


@dataclass(frozen=True)
class Measured:
    """One cell at one corner: CLK to Q in ps, the toggle run, and energy per CLK cycle in fJ."""
    rise: float
    fall: float
    toggle: Toggle
    energy: float
    clock_mhz: float


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    area: float
    # what the deck includes besides the netlist: the kit cell's divider wiring
    wrapper: str = ""


# decks

def kit_wrapper(text, where):
    """The kit flop as a subcircuit with our divider's ports, Q_N back to D, its ports taken by name."""
    text = re.sub(r"\n\+", " ", text)
    lines = [words for words in map(str.split, text.splitlines())
             if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == KIT_CELL]
    if len(lines) != 1:
        raise CompareError(f"{KIT_CELL}: {len(lines)} subcircuits of that name in {where}, not one")
    ports = lines[0][2:]
    if sorted(ports) != sorted(KIT_WIRING):
        raise CompareError(f"{KIT_CELL}: ports {' '.join(ports)} in {where} are not those of a flop with "
                           f"reset and both outputs ({' '.join(KIT_WIRING)})")
    nets = " ".join(KIT_WIRING[port] for port in ports)
    return "\n".join([f".subckt {WRAPPER} {' '.join(FAMILIES['divider'].ports)}",
                      f"xkit {nets} {KIT_CELL}", f".ends {WRAPPER}"])


def deck(bench, cell, corner, load):
    """A bench of benches/ made runnable on one cell: models, netlist, temperature, the corner's supply and the load."""
    title, *rest = bench.splitlines() or [""]
    if not title.startswith("*"):
        raise CompareError("the bench has no title line")
    text = "\n".join(rest)
    text, count = PARAMETERS.subn(f".param vdd={corner.vdd:g} cload={load * 1e-12:g}", text)
    if count != 1:
        raise CompareError(f"the bench has {count} lines '.param vdd=... cload=...', not one")
    if cell.wrapper:
        text, count = INSTANCE.subn(lambda match: match[1] + WRAPPER, text)
        if count != 1:
            raise CompareError(f"the bench has {count} instances of {OURS}, not one")
    head = [title, f'.lib "{MODELS}" {corner.process}', f'.include "{Path(cell.netlist).resolve()}"']
    head += [cell.wrapper] if cell.wrapper else []
    return "\n".join(head + [f".temp {corner.temp:g}", text]) + "\n"


# reading

def positive(text, names, where):
    try:
        values = figures(text, names)
    except SpiceError as error:
        raise CompareError(f"{where}: {error}") from None
    if bad := [name for name in names if not values[name] > 0]:
        raise CompareError(f"{where}: {', '.join(f'{name} = {values[name]:g}' for name in bad)}, not above zero")
    return values


def read_toggle(text, where="the toggle bench"):
    """The toggle bench's steps and fmax_mhz, each checked against the others.

    The steps' patterns are judged here again, so a bench that prints a figure its own steps do not bear out fails.
    """
    if errors := log_errors(text):
        raise CompareError(f"{where}: ngspice reported {len(errors)} errors, first: {errors[0]}")
    steps, stopped, fmax = [], [], []
    for line in text.splitlines():
        line = line.strip()
        if match := STEP_LINE.fullmatch(line):
            try:
                mhz = read_number("step", match[1])
            except SpiceError as error:
                raise CompareError(f"{where}: {error}") from None
            steps.append(Step(mhz, tuple(int(level) for level in match[2].split())))
        elif match := NO_STEP_LINE.fullmatch(line):
            stopped.append(match[1])
        elif line.startswith("toggle"):
            raise CompareError(f"{where}: cannot read {line!r}")
        elif (match := FIGURE_LINE.fullmatch(line)) and match[1] == "fmax_mhz":
            try:
                fmax.append(read_number("fmax_mhz", match[2]))
            except SpiceError as error:
                raise CompareError(f"{where}: {error}") from None

    if not steps:
        raise CompareError(f"{where}: no step printed")
    if len(fmax) + len(stopped) != 1:
        raise CompareError(f"{where}: {len(fmax)} lines fmax_mhz and {len(stopped)} lines that no step divides, "
                           f"not one of either")
    if any(len(step.levels) < 9 for step in steps):
        raise CompareError(f"{where}: a step reads Q over fewer than 8 cycles")
    mhz = [step.mhz for step in steps]
    if mhz != sorted(set(mhz)):
        raise CompareError(f"{where}: the steps do not rise ({', '.join(f'{value:g}' for value in mhz)} MHz)")
    if not all(step.divides for step in steps[:-1]):
        raise CompareError(f"{where}: the bench went on past a failing step")
    passed = [step.mhz for step in steps if step.divides]
    if fmax and (not passed or fmax[0] != passed[-1]):
        raise CompareError(f"{where}: fmax_mhz = {fmax[0]:g}, while the steps pass up to "
                           f"{f'{passed[-1]:g}' if passed else 'no step'}")
    if stopped and passed:
        raise CompareError(f"{where}: no fmax_mhz, while the steps pass up to {passed[-1]:g} MHz")
    return Toggle(fmax[0] if fmax else None, tuple(steps))


def run_one(text, folder, where):
    """What ngspice printed; the model check stays on, as in yolk.compare."""
    try:
        return run_deck(text, folder, "bench", model_check=True)
    except SpiceError as error:
        printed = Path(folder) / "bench.out"
        if faults := model_faults(printed.read_text() if printed.is_file() else ""):
            raise CompareError(f"{where}: ngspice's model check refuses {', '.join(faults)}") from None
        raise CompareError(f"{where}: {error}") from None


def measure(cell, corner, load, out=OUT, benches=BENCHES):
    where = f"{cell.name} at {corner.name}"
    texts = {}
    for bench in ("balance", "toggle", "energy"):
        path = Path(benches) / f"{bench}_clkdiv2.sp"
        try:
            source = path.read_text()
        except OSError as error:
            raise CompareError(f"cannot read {shown(path)} ({error.strerror})") from None
        texts[bench] = run_one(deck(source, cell, corner, load), Path(out) / "divider" / cell.name / corner.name / bench,
                               f"{where}, {bench}")

    delays = positive(texts["balance"], ["rise_ps", "fall_ps"], f"{where}, balance")
    energy = positive(texts["energy"], ["energy_fj", "clock_mhz"], f"{where}, energy")
    toggle = read_toggle(texts["toggle"], f"{where}, toggle")
    if toggle.fmax_mhz is None or toggle.fmax_mhz < energy["clock_mhz"]:
        raise CompareError(f"{where}: the energy is taken at {energy['clock_mhz']:g} MHz, where the cell does not "
                           f"divide (fmax {toggle.fmax_mhz or 'none'})")
    return Measured(delays["rise_ps"], delays["fall_ps"], toggle, energy["energy_fj"], energy["clock_mhz"])


# the kit's Liberty

def kit_clk_to_q(corner, load, liberties=KIT_LIBERTIES):
    """CLK to Q rise and fall in ps from the kit's own Liberty at the bench's input transition and the load."""
    path = liberties[corner.name]
    library = kit_cell(kit_library(path), KIT_CELL, path)
    try:
        tables = reader.arc_tables(library, KIT_CELL, "Q", "CLK")
        return tuple(tables[kind].at(EDGE * decks.SLEW_SHARE, load) * 1e3 for kind in ("cell_rise", "cell_fall"))
    except (reader.ReaderError, KeyError) as error:
        raise CompareError(f"{KIT_CELL} CLK to Q in the kit's Liberty {path}: {error}") from None


# report

def deviation(bench, liberty):
    return f"{(bench / liberty - 1) * 100:+.1f} %"


HEADER = ["Cell", "Corner", "CLK to Q rise (ps)", "CLK to Q fall (ps)", "fmax (MHz)", "First failing step (MHz)",
          "Energy per CLK cycle (fJ)", "Area (um2)"]
LIBERTY_HEADER = ["Corner", "Bench rise / fall (ps)", "Kit's Liberty rise / fall (ps)", "Bench against Liberty"]


def row(cell, corner, figures):
    failing = figures.toggle.failing
    return [cell.name, corner.name, f"{figures.rise:.1f}", f"{figures.fall:.1f}",
            f"{figures.toggle.fmax_mhz:g}" if figures.toggle.fmax_mhz else "none",
            f"{failing.mhz:g}" if failing else "none up to the list's end",
            f"{figures.energy:.1f}", f"{cell.area:.2f}"]


def table(cells, measured, liberty, corners=CORNERS, schematic=False):
    source = "its schematic" if schematic else "its extraction"
    kit = cells[-1].name
    lines = [f".. generated by yolk.compare_divider (python -m yolk.compare_divider{' --schematic' * schematic}), "
             f"{cells[0].name} from {source}, {kit} from {shown(EXTRACTED)}"]
    lines += list_table([HEADER] + [row(cell, corner, measured[(cell.name, corner.name)])
                                    for cell in cells for corner in corners])
    lines += [""] + list_table([LIBERTY_HEADER] + [
        [corner.name, f"{measured[(kit, corner.name)].rise:.1f} / {measured[(kit, corner.name)].fall:.1f}",
         f"{liberty[corner.name][0]:.2f} / {liberty[corner.name][1]:.2f}",
         f"{deviation(measured[(kit, corner.name)].rise, liberty[corner.name][0])}, "
         f"{deviation(measured[(kit, corner.name)].fall, liberty[corner.name][1])}"] for corner in corners])
    return "\n".join(lines) + "\n"


def summary(cells, measured, corners=CORNERS):
    lines = [f"{'cell':24}  corner  rise_ps  fall_ps  fmax_mhz  failing_mhz  energy_fj  area_um2"]
    for cell in cells:
        for corner in corners:
            figures = measured[(cell.name, corner.name)]
            failing = figures.toggle.failing
            fmax = f"{figures.toggle.fmax_mhz:g}" if figures.toggle.fmax_mhz else "none"
            lines.append(f"{cell.name:24}  {corner.name:6}  {figures.rise:7.1f}  {figures.fall:7.1f}  {fmax:>8}  "
                         f"{f'{failing.mhz:g}' if failing else 'none':>11}  {figures.energy:9.1f}  {cell.area:8.2f}")
            if failing:
                lines.append(f"  Q at {failing.mhz:g} MHz: {' '.join(map(str, failing.levels))}")
    return "\n".join(lines)


def cells(schematic=False, extracted=EXTRACTED, lef=KIT_LEF):
    ours = load_cell(OURS)
    netlist = SCHEMATIC if schematic else Path(extracted) / f"{OURS}.spice"
    kit_netlist = Path(extracted) / f"{KIT_CELL}.spice"
    for path in (netlist, kit_netlist):
        if not path.is_file():
            raise CompareError(f"no netlist {shown(path)} (run signoff extract signoff/yolk.toml first)")
    return [Cell(OURS, netlist, template.width(ours.sites) * template.HEIGHT),
            Cell(KIT_CELL, kit_netlist, kit_area(KIT_CELL, lef), kit_wrapper(kit_netlist.read_text(), shown(kit_netlist)))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolk.compare_divider", description=__doc__)
    parser.add_argument("--schematic", action="store_true", help=f"simulate {OURS} on its schematic")
    parser.add_argument("--cells", action="store_true", help="print the kit cell to extract and stop")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    args = parser.parse_args(argv)
    if args.cells:
        print(KIT_CELL)
        return 0

    target = OUT / "divider.rst"
    target.unlink(missing_ok=True)
    began = time.monotonic()
    try:
        found = cells(args.schematic)
        load = stated_load(OURS)
        liberty = {corner.name: kit_clk_to_q(corner, load) for corner in CORNERS}
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {(cell.name, corner.name): pool.submit(measure, cell, corner, load)
                       for cell in found for corner in CORNERS}
            measured = {key: future.result() for key, future in futures.items()}
        commit({target: table(found, measured, liberty, schematic=args.schematic)})
    except (CompareError, CellError, decks.DeckError, OSError) as error:
        print(f"yolk.compare_divider: {error}", file=sys.stderr)
        return 1
    print(summary(found, measured))
    print(f"wrote {shown(target)}; ngspice took {time.monotonic() - began:.0f} s with {args.jobs} at once")
    return 0


if __name__ == "__main__":
    sys.exit(main())
