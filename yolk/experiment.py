"""Inverter experiment and the sizing sweeps of yolk_clkinv_4 and yolk_clkinv_2, run with ngspice at schematic level."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from yolk import ROOT
from yolk.template import NFINGER_MAX, PFINGER_MAX

EXPERIMENT_DECK = ROOT / "benches" / "inverter_experiment.sp"
SIZING_DECK = ROOT / "benches" / "clkinv_4_sizing.sp"
BALANCE_DECK = ROOT / "benches" / "clkinv_2_sizing.sp"
RUNS = ROOT / "build" / "experiment"

# same start-up settings as the kit's spinit, one thread per run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small|no such vector|"
    r"not available or has zero length|unable to open|undefined parameter",
    re.IGNORECASE,
)


class ExperimentError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sizing:
    name: str
    wn: float
    wp: float
    published: tuple[float, float, float, float]


# the inverter sizing problem, Examples 1 to 3: fall ps, rise ps, rise / fall, charge fC (ngspice 42)
SIZINGS = (
    Sizing("Example 1", 1.0, 1.0, (55.82, 132.2, 2.367, 4.805)),
    Sizing("Example 2", 1.0, 2.7, (58.79, 58.4, 0.9934, 8.22)),
    Sizing("Example 3", 1.5, 5.2, (45.12, 37.87, 0.8392, 14.63)),
)

EXPERIMENT_FIGURES = ("fall_ps", "rise_ps", "ratio", "charge_fc", "ramp_charge_fc", "settled_ps")


# ngspice output

def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def read_number(name, raw):
    if not NUMBER.fullmatch(raw):
        raise ExperimentError(f"ngspice printed {name} = {raw!r}, which is not a number")
    value = float(raw)
    if not math.isfinite(value):
        raise ExperimentError(f"ngspice printed {name} = {raw!r}")
    return value


def parse_figures(text, names=EXPERIMENT_FIGURES):
    """The figures of one run, each printed exactly once and greater than zero."""
    if errors := log_errors(text):
        raise ExperimentError(f"ngspice reported {len(errors)} errors, first: {errors[0]}")
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match or match[1] not in names:
            continue
        if match[1] in values:
            raise ExperimentError(f"ngspice printed {match[1]} twice")
        values[match[1]] = read_number(match[1], match[2])
    if missing := [name for name in names if name not in values]:
        raise ExperimentError(f"ngspice output lacks {', '.join(missing)}")
    if bad := [name for name in names if values[name] <= 0]:
        raise ExperimentError(f"ngspice gave {', '.join(f'{name} = {values[name]:g}' for name in bad)}, not above zero")
    return values


# running ngspice

def ngspice():
    found = shutil.which("ngspice")
    if not found:
        raise ExperimentError("ngspice is not on PATH")
    return found


def run_deck(text, folder, name):
    """Run one deck in its own folder and return what ngspice printed."""
    program = ngspice()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.out").write_text(done.stdout)
    if done.returncode != 0:
        tail = " | ".join(done.stdout.strip().splitlines()[-3:])
        raise ExperimentError(f"ngspice stopped with exit code {done.returncode} on {folder / name}.sp: {tail}")
    return done.stdout


def substitute(text, pattern, replacement, what):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise ExperimentError(f"the deck has {count} places for {what}, not one")
    return result


# inverter experiment

def experiment_deck(text, wn, wp):
    return substitute(text, r"^\.param wn=\S+ wp=\S+", f".param wn={wn:g} wp={wp:g}", "the widths wn, wp")


def run_sizing(sizing, folder):
    deck = experiment_deck(EXPERIMENT_DECK.read_text(), sizing.wn, sizing.wp)
    name = f"wn{sizing.wn:g}_wp{sizing.wp:g}"
    return parse_figures(run_deck(deck, folder, name))


def experiment_table(results):
    """reStructuredText table of our figures beside the problem's."""
    header = ("sizing", "Wn / Wp (um)", "fall (ps)", "problem", "rise (ps)", "problem",
              "rise / fall", "problem", "charge (fC)", "problem", "ramp only (fC)")
    rows = []
    for sizing, ours in results:
        fall, rise, ratio, charge = sizing.published
        rows.append((
            sizing.name, f"{sizing.wn:g} / {sizing.wp:g}",
            f"{ours['fall_ps']:.2f}", f"{fall:g}",
            f"{ours['rise_ps']:.2f}", f"{rise:g}",
            f"{ours['ratio']:.4f}", f"{ratio:g}",
            f"{ours['charge_fc']:.3f}", f"{charge:g}",
            f"{ours['ramp_charge_fc']:.3f}",
        ))
    return rst_table(header, rows)


def rst_table(header, rows):
    widths = [max(len(str(row[column])) for row in (header, *rows)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule]) + "\n"


def experiment(folder):
    with ThreadPoolExecutor(max_workers=len(SIZINGS)) as pool:
        figures = list(pool.map(lambda sizing: run_sizing(sizing, folder), SIZINGS))
    table = experiment_table(list(zip(SIZINGS, figures)))
    (folder / "inverter_experiment.txt").write_text(
        "generated by python -m yolk.experiment, beside the inverter sizing problem's figures (ngspice 42)\n\n" + table)
    return table


# yolk_clkinv_4 sizing sweep

# present template: finger limits, and the band moves as a whole in steps of 0.005
NMOS_FINGER_MAX = 0.77
PMOS_FINGER_MAX = 2.12
FINGER_MIN = 0.44
GRID_NM = 5

MARK_DELAY_PS = 46.0
MARK_CHARGE_FC = 13.5
BALANCE = (0.9, 1.1)

SHARES = {"0": 0.0, "5": 0.5, "1": 1.0}
LOADS = ("10", "20", "40")
STAGES = tuple(share + load for share in SHARES for load in LOADS)
CHARGED = tuple(share + "20" for share in SHARES)
SWEEP_FIGURES = tuple(f"{kind}_{stage}" for stage in STAGES for kind in ("fall_ps", "rise_ps")) + tuple(
    f"charge_fc_{stage}" for stage in CHARGED)


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temps: tuple[int, ...]


# marks at 27 C, balance at the library corners
CORNERS = (Corner("tt", "tt", 1.8, (27, 25)), Corner("ss", "ss", 1.6, (100,)))


def nanometres(width):
    value = round(width * 1000)
    if abs(value - width * 1000) > 1e-6 or value % GRID_NM:
        raise ExperimentError(f"{width} is not on the {GRID_NM} nm grid")
    return value


def finger(width):
    value = nanometres(width)
    if value < FINGER_MIN * 1000:
        raise ExperimentError(f"finger width {width} is under {FINGER_MIN}")
    return value


def band_shift(wn, wp):
    """Shift of the band (up is positive, toward the PMOS) that fits both fingers, the smallest one that does.

    Returns None where no shift fits, because the two fingers together are wider than the two halves."""
    low = finger(wn) - round(NMOS_FINGER_MAX * 1000)
    high = round(PMOS_FINGER_MAX * 1000) - finger(wp)
    if low > high:
        return None
    return min(max(0, low), high) / 1000


def sweep_deck(text, corner, fingers, wn_list, wp_list, drawn=(2, 3)):
    for width in (*wn_list, *wp_list):
        finger(width)
    if fingers not in drawn:
        raise ExperimentError(f"the sweep draws {' or '.join(map(str, drawn))} fingers, not {fingers}")
    words = lambda values: " ".join(f"{value:.3f}" for value in values)
    text = substitute(text, r"^(\.lib \S+sky130\.lib\.spice) \w+$", rf"\1 {corner.section}", "the model section")
    text = substitute(text, r"^(\.param wnf=\S+ wpf=\S+) vdd=\S+$", rf"\1 vdd={corner.vdd:g}", "the supply")
    text = substitute(text, r"^(xcell .*) inv\d$", rf"\1 inv{fingers}", "the cell")
    text = substitute(text, r"^(\s*foreach wn) .*$", rf"\1 {words(wn_list)}", "the NMOS widths")
    text = substitute(text, r"^(\s*foreach wp) .*$", rf"\1 {words(wp_list)}", "the PMOS widths")
    return substitute(text, r"^(\s*foreach t) .*$", rf"\1 {' '.join(map(str, corner.temps))}", "the temperatures")


def parse_sweep(text, names=SWEEP_FIGURES):
    """{(wn, wp, temp): figures} of one sweep run. Each point starts with its wnf, wpf and temp lines."""
    if errors := log_errors(text):
        raise ExperimentError(f"ngspice reported {len(errors)} errors, first: {errors[0]}")
    points, key, figures = {}, {}, None
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        name, raw = match[1], match[2]
        if name in ("wnf", "wpf", "temp"):
            if figures is not None:
                close_point(points, key, figures, names)
                key, figures = {}, None
            key[name] = read_number(name, raw)
            if len(key) == 3:
                figures = {}
        elif name in names:
            if figures is None:
                raise ExperimentError(f"ngspice printed {name} outside a sweep point")
            if name in figures:
                raise ExperimentError(f"ngspice printed {name} twice for one sweep point")
            figures[name] = read_number(name, raw)
    if key and figures is None:
        raise ExperimentError("the sweep output ends inside a point's header")
    if figures is not None:
        close_point(points, key, figures, names)
    return points


def close_point(points, key, figures, names):
    where = (key["wnf"], key["wpf"], key["temp"])
    if missing := [name for name in names if name not in figures]:
        raise ExperimentError(f"sweep point {where} lacks {', '.join(missing)}")
    if bad := [name for name in names if figures[name] <= 0]:
        raise ExperimentError(f"sweep point {where} has {', '.join(bad)} not above zero")
    if where in points:
        raise ExperimentError(f"sweep point {where} printed twice")
    points[where] = figures


def check_complete(points, wn_list, wp_list, temps):
    wanted = {(wn, wp, temp) for wn in wn_list for wp in wp_list for temp in temps}
    found = {(round(wn, 3), round(wp, 3), round(temp)) for wn, wp, temp in points}
    if missing := sorted(wanted - found):
        raise ExperimentError(f"the sweep lacks {len(missing)} points, first {missing[0]}")


@dataclass
class Candidate:
    fingers: int
    wn: float
    wp: float
    shift: float | None
    figures: dict  # temperature -> sweep figures

    def at(self, temp, figure, stage):
        return self.figures[temp][f"{figure}_{stage}"]

    def ratio(self, temp, stage):
        return self.at(temp, "rise_ps", stage) / self.at(temp, "fall_ps", stage)

    def marks(self, share):
        """Margins to the marks at tt 27 C into 20 fF: fall ps, rise ps, charge fC."""
        stage = share + "20"
        return (MARK_DELAY_PS - self.at(27, "fall_ps", stage), MARK_DELAY_PS - self.at(27, "rise_ps", stage),
                MARK_CHARGE_FC - self.at(27, "charge_fc", stage))

    def balance(self, share):
        """The worst ratio margin to 0.9 to 1.1 at tt 25 C and ss 100 C into 20 fF."""
        return worst(self.margins(share)[3:])

    def margins(self, share):
        """Every margin at one wiring share: the three marks, then each balance limit at tt and ss."""
        ratios = [self.ratio(temp, share + "20") for temp in (25, 100)]
        return (*self.marks(share), *(ratio - BALANCE[0] for ratio in ratios), *(BALANCE[1] - ratio for ratio in ratios))

    def score(self, share="1"):
        """Worst relative margin over the marks and the balance at one wiring share; below zero fails."""
        fall, rise, charge = self.marks(share)
        return worst((fall / MARK_DELAY_PS, rise / MARK_DELAY_PS, charge / MARK_CHARGE_FC, self.balance(share) / BALANCE[1]))

    def tolerated_share(self):
        """Largest share of the wiring budget at which every margin holds, interpolated between the shares run."""
        curves = zip(*(self.margins(share) for share in SHARES))
        return worst(first_crossing(tuple(SHARES.values()), curve) for curve in curves)

    def rank(self):
        return (self.tolerated_share(), self.score("0"))


def first_crossing(shares, margins):
    if margins[0] < 0:
        return 0.0
    for (low, above), (high, below) in zip(zip(shares, margins), zip(shares[1:], margins[1:])):
        if below < 0:
            return low + (high - low) * above / (above - below)
    return shares[-1]


def worst(margins):
    margins = list(margins)
    if not margins:
        raise ExperimentError("no margin to judge")
    return min(margins)


def grid(start, stop, step):
    first, last, pitch = finger(start), finger(stop), nanometres(step)
    if pitch <= 0 or last < first:
        raise ExperimentError(f"no grid from {start} to {stop} by {step}")
    return [value / 1000 for value in range(first, last + 1, pitch)]


def run_sweep(folder, text, corners, fingers, wn_list, wp_list, processes, names, drawn):
    """Run a sweep deck at each corner, split by NMOS width over the processes: {(wn, wp, temp): figures}."""
    jobs = []
    chunk = max(1, math.ceil(len(wn_list) / max(1, processes // len(corners))))
    for corner in corners:
        for start in range(0, len(wn_list), chunk):
            part = wn_list[start:start + chunk]
            jobs.append((corner, part, f"f{fingers}_{corner.name}_wn{part[0]:.3f}"))

    def run(job):
        corner, part, name = job
        deck = sweep_deck(text, corner, fingers, part, wp_list, drawn)
        points = parse_sweep(run_deck(deck, folder, name), names)
        check_complete(points, part, wp_list, corner.temps)
        return points

    merged = {}
    with ThreadPoolExecutor(max_workers=processes) as pool:
        for points in pool.map(run, jobs):
            merged.update({(round(wn, 3), round(wp, 3), round(temp)): figures for (wn, wp, temp), figures in points.items()})
    return merged


def sweep(folder, fingers, wn_list, wp_list, processes):
    """Run the sweep at both corners and return the candidates."""
    merged = run_sweep(folder, SIZING_DECK.read_text(), CORNERS, fingers, wn_list, wp_list, processes,
                       SWEEP_FIGURES, (2, 3))
    return [Candidate(fingers, wn, wp, band_shift(wn, wp),
                      {temp: merged[(wn, wp, temp)] for corner in CORNERS for temp in corner.temps})
            for wn in wn_list for wp in wp_list]


def sweep_table(candidates):
    header = ("fingers", "Wn / Wp per finger", "shift", "holds to", "wiring", "fall", "rise", "charge",
              "margins ps, ps, fC", "ratio tt / ss", "10 and 40 fF")
    rows = []
    for candidate in candidates:
        for share, fraction in SHARES.items():
            fall, rise, charge = candidate.marks(share)
            stage = share + "20"
            stretch = [candidate.ratio(temp, share + load) for temp in (25, 100) for load in ("10", "40")]
            first = share == next(iter(SHARES))
            rows.append((
                candidate.fingers if first else "",
                f"{candidate.wn:.3f} / {candidate.wp:.3f}" if first else "",
                ("none fits" if candidate.shift is None else f"{candidate.shift:+.3f}") if first else "",
                f"{candidate.tolerated_share():.2f}" if first else "",
                f"{fraction:g}",
                f"{candidate.at(27, 'fall_ps', stage):.2f}",
                f"{candidate.at(27, 'rise_ps', stage):.2f}",
                f"{candidate.at(27, 'charge_fc', stage):.3f}",
                f"{fall:+.2f}, {rise:+.2f}, {charge:+.3f}",
                f"{candidate.ratio(25, stage):.4f} / {candidate.ratio(100, stage):.4f}",
                f"{min(stretch):.3f} to {max(stretch):.3f}",
            ))
    return rst_table(header, rows)


# yolk_clkinv_2 balance sweep, with the wiring shares of the sizing sweep

STATED_LOAD = "10"
BALANCE_LOADS = ("05", STATED_LOAD, "20")
BALANCE_STAGES = tuple(share + load for share in SHARES for load in BALANCE_LOADS)
BALANCE_FIGURES = tuple(f"{kind}_{stage}" for stage in BALANCE_STAGES for kind in ("fall_ps", "rise_ps"))
BALANCE_CORNERS = (Corner("tt", "tt", 1.8, (25,)), Corner("ss", "ss", 1.6, (100,)))


@dataclass
class Balance:
    fingers: int
    wn: float
    wp: float
    figures: dict  # temperature -> sweep figures

    def at(self, temp, figure, stage):
        return self.figures[temp][f"{figure}_{stage}"]

    def ratio(self, temp, stage):
        return self.at(temp, "rise_ps", stage) / self.at(temp, "fall_ps", stage)

    def margin(self, share, loads=(STATED_LOAD,)):
        """Worst margin of rise / fall to 0.9 and to 1.1 at tt 25 C and ss 100 C over the loads given."""
        ratios = [self.ratio(corner.temps[0], share + load) for corner in BALANCE_CORNERS for load in loads]
        return worst([ratio - BALANCE[0] for ratio in ratios] + [BALANCE[1] - ratio for ratio in ratios])

    def rank(self):
        return (self.margin("1"), self.margin("1", BALANCE_LOADS))


def check_template(wn_list, wp_list):
    for kind, widths, largest in (("NMOS", wn_list, NFINGER_MAX), ("PMOS", wp_list, PFINGER_MAX)):
        for width in widths:
            if finger(width) > round(largest * 1000):
                raise ExperimentError(f"{kind} finger {width} is over the template's {largest}")


def balance_sweep(folder, fingers, wn_list, wp_list, processes):
    check_template(wn_list, wp_list)
    merged = run_sweep(folder, BALANCE_DECK.read_text(), BALANCE_CORNERS, fingers, wn_list, wp_list, processes,
                       BALANCE_FIGURES, (1, 2))
    return [Balance(fingers, wn, wp,
                    {temp: merged[(wn, wp, temp)] for corner in BALANCE_CORNERS for temp in corner.temps})
            for wn in wn_list for wp in wp_list]


def balance_table(candidates):
    header = ("fingers", "Wn / Wp per finger", "wiring", "fall", "rise", "ratio tt / ss", "margin",
              "5 and 20 fF")
    rows = []
    for candidate in candidates:
        for share, fraction in SHARES.items():
            stage = share + STATED_LOAD
            stretch = [candidate.ratio(corner.temps[0], share + load)
                       for corner in BALANCE_CORNERS for load in BALANCE_LOADS if load != STATED_LOAD]
            first = share == next(iter(SHARES))
            rows.append((
                candidate.fingers if first else "",
                f"{candidate.wn:.3f} / {candidate.wp:.3f}" if first else "",
                f"{fraction:g}",
                f"{candidate.at(25, 'fall_ps', stage):.2f}",
                f"{candidate.at(25, 'rise_ps', stage):.2f}",
                f"{candidate.ratio(25, stage):.4f} / {candidate.ratio(100, stage):.4f}",
                f"{candidate.margin(share):+.4f}",
                f"{min(stretch):.3f} to {max(stretch):.3f}",
            ))
    return rst_table(header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolk.experiment", description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (build/experiment/inverter, clkinv_4 or clkinv_2)")
    commands = parser.add_subparsers(dest="command")
    sizing = commands.add_parser("sizing", help="sweep the finger widths of yolk_clkinv_4")
    sizing.add_argument("--fingers", type=int, default=2)
    sizing.add_argument("--wn", type=float, nargs=3, required=True, metavar=("FROM", "TO", "STEP"))
    sizing.add_argument("--wp", type=float, nargs=3, required=True, metavar=("FROM", "TO", "STEP"))
    sizing.add_argument("--best", type=int, default=8, help="candidates in the table")
    sizing.add_argument("--processes", type=int, default=os.cpu_count() or 1)
    balance = commands.add_parser("balance", help="sweep the finger widths of yolk_clkinv_2 for balance")
    balance.add_argument("--fingers", type=int, default=1)
    balance.add_argument("--wn", type=float, nargs=3, required=True, metavar=("FROM", "TO", "STEP"))
    balance.add_argument("--wp", type=float, nargs=3, required=True, metavar=("FROM", "TO", "STEP"))
    balance.add_argument("--best", type=int, default=8, help="candidates in the table")
    balance.add_argument("--processes", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "balance":
            folder = arguments.out or RUNS / "clkinv_2"
            wn_list, wp_list = grid(*arguments.wn), grid(*arguments.wp)
            candidates = balance_sweep(folder, arguments.fingers, wn_list, wp_list, arguments.processes)
            best = sorted(candidates, key=Balance.rank, reverse=True)[:arguments.best]
            table = balance_table(best)
            (folder / f"balance_f{arguments.fingers}.txt").write_text(
                f"generated by python -m yolk.experiment {' '.join(argv or sys.argv[1:])}\n\n" + table)
        elif arguments.command == "sizing":
            folder = arguments.out or RUNS / "clkinv_4"
            wn_list, wp_list = grid(*arguments.wn), grid(*arguments.wp)
            candidates = sweep(folder, arguments.fingers, wn_list, wp_list, arguments.processes)
            fitting = [candidate for candidate in candidates if candidate.shift is not None]
            best = sorted(fitting, key=Candidate.rank, reverse=True)[:arguments.best]
            table = sweep_table(best)
            (folder / f"sizing_f{arguments.fingers}.txt").write_text(
                f"generated by python -m yolk.experiment {' '.join(argv or sys.argv[1:])}\n\n" + table)
        else:
            table = experiment(arguments.out or RUNS / "inverter")
    except ExperimentError as error:
        print(f"yolk.experiment: {error}", file=sys.stderr)
        return 1
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
