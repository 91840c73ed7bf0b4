"""Sizing loop: draw, extract, simulate and adjust the widths of a clock cell.

The optimum found on the schematic is corrected on extracted layouts with a bounded
Nelder-Mead simplex, each candidate drawn and simulated in its own run folder with the
cell's own benches. signoff judges the result in CI, and the loop never reads its checks.
"""

import argparse
import json
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from yolk import ROOT, cells, template
from yolk.cells.stages import FINGERS, LayoutError
from yolk.cellspec import CELLS, CellError, load_cell, number_text, parse, shown
from yolk.characterise.decks import CORNERS
from yolk.families import FAMILIES
from yolk.pcells import PCellError
from yolk.pcells.fet import contacted_width
from yolk.spice import MODELS, SpiceError, figures, run_deck
from yolk.template import GRID, NFINGER_MAX, PFINGER_MAX, snap
from yolk.views import schematic

LIMITS = ROOT / "signoff" / "yolk.limits.toml"
BENCHES = ROOT / "benches"
RUNS = ROOT / "build" / "loop"

# evaluations on extracted layouts, per free width and per cell
PER_WIDTH = 20
PER_CELL = 80
SCHEMATIC_EVALUATIONS = 60

SAMPLES = 30
SEED = 1
# a candidate that cannot be drawn or simulated, in ps of cost
UNUSABLE = 1e6

BALANCE_FIGURES = ("ratio", "rise_ps", "fall_ps", "energy_fj")
MARK_FIGURES = ("fall_ps", "rise_ps", "charge_fc")


class LoopError(RuntimeError):
    pass


class Spent(Exception):
    """The evaluation count is used up."""


@dataclass(frozen=True)
class Weights:
    """Cost weights, in ps of cost per unit of each term."""
    # per locked row missed: a balance corner or a mark, because sign-off counts rows
    missed: float = 50.0
    # per unit of rise / fall outside the window at a corner (10 ps per 0.01)
    balance: float = 1000.0
    # per unit of a mark's relative excess (10 ps per 1 % past the mark)
    marks: float = 1000.0
    # per mismatch sample expected outside the window, at tt and at ss. Below a missed row,
    # because the samples are stretch rows and the balance rows are locked.
    mismatch: float = 10.0
    # per fJ of switching energy over one rise and one fall at tt, times fF of stated load. The
    # weight falls with the load, so the optimum drive grows in proportion to the load, as the
    # stated loads grow with the drive of each cell's name (1 ps per fJ at 20 fF).
    energy: float = 20.0
    # per um2 of cell box
    area: float = 1.0


WEIGHTS = Weights()


@dataclass(frozen=True)
class Targets:
    """What the locked rows ask of one cell."""
    cell: str
    load: str
    balance: tuple[float, float]
    # figure of the marks bench -> its bound, and the temperature of the marks
    marks: dict = field(default_factory=dict)
    marks_temp: float | None = None

    @property
    def load_ff(self):
        match = re.fullmatch(r"([0-9]*\.?[0-9]+)([fp])", self.load)
        if not match:
            raise LoopError(f"{self.cell}: stated load {self.load!r} is not a capacitance in f or p")
        return float(match[1]) * {"f": 1.0, "p": 1000.0}[match[2]]


@dataclass(frozen=True)
class Figures:
    """Everything the cost reads, for one candidate."""
    rise_ps: dict
    fall_ps: dict
    energy_fj: float
    area_um2: float
    # corner -> sigma of the ratio over the mismatch samples
    sigma: dict
    marks: dict = field(default_factory=dict)

    def ratio(self, corner):
        return self.rise_ps[corner] / self.fall_ps[corner]


def outside(value, low, high):
    return max(0.0, low - value) + max(0.0, value - high)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _positive(name, value):
    if _number(name, value) <= 0:
        raise LoopError(f"{name} = {value!r} is not above zero")
    return float(value)


def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def expected_misses(ratio, sigma, low, high, samples=SAMPLES):
    """Mismatch samples expected outside low..high at one corner, for a normal spread about ratio."""
    return samples * (normal_cdf((ratio - high) / sigma) + normal_cdf((low - ratio) / sigma))


def cost(figures, targets, weights=WEIGHTS):
    """Cost of one candidate in ps: the slower edge at tt and the weighted penalties."""
    low, high = targets.balance
    for corner in ("tt", "ss"):
        for kind in ("rise_ps", "fall_ps"):
            _positive(f"{kind} at {corner}", getattr(figures, kind).get(corner))
    if not isinstance(figures.sigma, dict):
        raise LoopError(f"sigma = {figures.sigma!r} is not one value per corner")
    sigma = {corner: _positive(f"sigma at {corner}", figures.sigma.get(corner)) for corner in ("tt", "ss")}

    slower = max(figures.rise_ps["tt"], figures.fall_ps["tt"])
    balance = missed = mismatch = 0.0
    for corner in ("tt", "ss"):
        excess = outside(figures.ratio(corner), low, high)
        balance += excess
        missed += excess > 0
        mismatch += expected_misses(figures.ratio(corner), sigma[corner], low, high)
    marks = 0.0
    for name, bound in targets.marks.items():
        excess = max(0.0, _positive(f"mark {name}", figures.marks.get(name)) - bound) / bound
        marks += excess
        missed += excess > 0
    return (slower + weights.missed * missed + weights.balance * balance + weights.marks * marks
            + weights.mismatch * mismatch
            + weights.energy * _positive("energy_fj", figures.energy_fj) / targets.load_ff
            + weights.area * _positive("area_um2", figures.area_um2))


# targets from the locked rows

def short(cell):
    return cell.removeprefix("yolk_")


def targets(cell, limits=LIMITS):
    """The stated load and balance window of the cell's balance row, and its marks rows."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LoopError(f"{shown(limits)}: cannot read it: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    name = f"balance_{short(cell)}"
    if name not in rows:
        raise LoopError(f"{shown(limits)}: no row {name}")
    row = rows[name]
    loads = row.get("at", {}).get("cload", [])
    if len(loads) != 1 or "min" not in row or "max" not in row:
        raise LoopError(f"{shown(limits)}: {name} needs one stated load and both bounds")

    marks, temps = {}, set()
    for mark in rows.values():
        if not mark.get("name", "").startswith(f"marks_{short(cell)}_"):
            continue
        figure = mark.get("figure", "").split(".", 1)[-1]
        if figure not in MARK_FIGURES or "max" not in mark:
            raise LoopError(f"{shown(limits)}: {mark['name']} is no mark the loop reads")
        marks[figure] = float(mark["max"])
        temps.add(mark.get("at", {}).get("temp"))
    if len(temps) > 1:
        raise LoopError(f"{shown(limits)}: the marks of {cell} name {len(temps)} temperatures")
    return Targets(cell, loads[0], (float(row["min"]), float(row["max"])), marks, temps.pop() if temps else None)


# widths

def free_roles(cell):
    return tuple(cell.devices)


def finger_limits(role):
    top = NFINGER_MAX if role.rsplit(".", 1)[-1] == "nfet" else PFINGER_MAX
    return contacted_width(), top


def stage_of(role):
    """Devices of one stage share their poly fingers, so they take one finger count."""
    return role.rsplit(".", 1)[0] if "." in role else ""


def plans(cell):
    """Finger counts to try, one per stage: a one-stage cell tries its own count and one finger
    fewer and more, a cell of several stages keeps its own."""
    stages = {stage_of(role) for role in cell.devices}
    if len(stages) > 1:
        return [{stage_of(role): device.fingers for role, device in cell.devices.items()}]
    own = next(iter(cell.devices.values())).fingers
    return [{"": count} for count in (own - 1, own, own + 1) if count in FINGERS]


def with_fingers(cell, plan):
    """The cell with the plan's finger counts, each width per finger unchanged."""
    return replace(cell, devices={role: replace(device, fingers=plan[stage_of(role)])
                                  for role, device in cell.devices.items()})


def snapped(cell, widths):
    """The cell with each width per finger on the grid, at least the contacted width and at most
    the band's height."""
    devices = {}
    for role, value in zip(free_roles(cell), widths):
        low, high = finger_limits(role)
        devices[role] = replace(cell.devices[role], w=min(max(snap(float(value)), low), high))
    return replace(cell, devices=devices)


def widths(cell):
    return [device.w for device in cell.devices.values()]


def gate_area(cell):
    return sum(device.w * device.l * device.fingers for device in cell.devices.values())


def area_sites(name, limits=LIMITS):
    """The most sites that the cell's area row allows."""
    data = tomllib.loads(Path(limits).read_text())
    rows = [row for row in data.get("spec", []) if row.get("name") == f"area_{short(name)}"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise LoopError(f"{shown(limits)}: no area row with a bound for {name}")
    return math.floor(rows[0]["max"] / (template.SITE_WIDTH * template.HEIGHT) + 1e-6)


def drawn(cell, out, most):
    """Draw the cell in the fewest sites that hold it, up to most; returns the sized cell."""
    problem = None
    for sites in range(1, most + 1):
        candidate = replace(cell, sites=sites)
        try:
            cells.draw(candidate, out)
            return candidate
        except LayoutError as error:
            problem = error
    raise LayoutError(f"{cell.name} fits none of 1 to {most} sites: {problem}")


def cell_text(source, cell):
    """The cell file with each device's w and fingers and the sites replaced, comments and order kept."""
    text, count = re.subn(r"^sites\s*=\s*\d+", f"sites = {cell.sites}", source, count=1, flags=re.MULTILINE)
    if count != 1:
        raise LoopError("the cell file has no sites")
    for role, device in cell.devices.items():
        for key, value in (("w", number_text(device.w)), ("fingers", str(device.fingers))):
            table = re.escape(f"[{role}]")
            text, count = re.subn(rf"^({table}\s*\n(?:[^\[]*?\n)?{key}\s*=\s*)[0-9.]+", rf"\g<1>{value}",
                                  text, count=1, flags=re.MULTILINE)
            if count != 1:
                raise LoopError(f"the cell file has no {key} under [{role}]")
    return text


# decks

def bench_deck(bench, netlist, corner, load, temp):
    """A signoff bench made runnable: models, netlist, temperature, the corner's supply and the load,
    or the bench's own load where none is given."""
    lines = bench.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise LoopError("the bench has no title line")
    text = "\n".join(lines[1:])
    text, count = re.subn(r"^\.param vdd=\S+ cload=(\S+)$",
                          lambda match: f".param vdd={corner.vdd:g} cload={load or match[1]}", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise LoopError(f"the bench has {count} lines '.param vdd=... cload=...', not one")
    head = [lines[0], f".lib {MODELS} {corner.process}", f".include {netlist}", f".temp {temp:g}",
            f".csparam vsupply={corner.vdd:g}"]
    return "\n".join(head) + "\n" + text + "\n"


def energy_deck(deck):
    """The balance deck with the switching energy of one rise and one fall: what VPWR gives, load
    included, and what the input source gives to charge the input."""
    measure = ("meas tran qsupply integ i(vpwr)\nlet qinput = integ(-i(vin))\n"
               "let energy_fj = (vecmax(qinput) - qsupply) * $&vsupply * 1e15\nprint energy_fj\n.endc")
    text, count = re.subn(r"^\.endc$", lambda _: measure, deck, flags=re.MULTILINE)
    if count != 1:
        raise LoopError(f"the bench has {count} .endc lines, not one")
    return text


def mismatch_deck(cell, netlist, load, corner=CORNERS[0], samples=SAMPLES, seed=SEED):
    """One instance per sample on the corner's mismatch models, each with its own load, one transient for all."""
    family = FAMILIES[load_cell(cell).family]
    if len(family.inputs) != 1 or len(family.outputs) != 1:
        raise LoopError(f"{cell}: the mismatch deck drives one input and reads one output")
    vdd, half = f"{corner.vdd:g}", f"{corner.vdd / 2:g}"
    lines = [f"* {cell}: {samples} mismatch samples of the balance at {corner.name}",
             f".lib {MODELS} {corner.process}_mm", f".include {netlist}", f".temp {corner.temp:g}",
             f".option seed={seed}",
             f"vpwr VPWR 0 {vdd}", "vgnd VGND 0 0", f"vin IN 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)"]
    nodes = {family.inputs[0]: "IN", "VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND"}
    for k in range(samples):
        ports = [nodes.get(port, f"OUT{k}") for port in family.ports]
        lines += [f"x{k} {' '.join(ports)} {cell}", f"c{k} OUT{k} 0 {load}"]

    # 0 % to 100 % edges of 50 ps, as in the balance bench; an inverting cell's output falls first
    falls_first = family.function[family.outputs[0]].startswith("!")
    first, second = ("fall", "rise") if falls_first else ("rise", "fall")
    lines += [".control", "tran 1p 3.2n"]
    for k in range(samples):
        lines += [f"meas tran t{first}{k} trig v(IN) val={half} rise=1 targ v(OUT{k}) val={half} {first}=1",
                  f"meas tran t{second}{k} trig v(IN) val={half} fall=1 targ v(OUT{k}) val={half} {second}=1",
                  f"let ratio_{k} = trise{k} / tfall{k}", f"print ratio_{k}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _read(text, names):
    values = figures(text, names)
    if bad := [name for name in names if values[name] <= 0]:
        raise LoopError(f"ngspice gave {', '.join(f'{name} = {values[name]:g}' for name in bad)}, not above zero")
    return values


def read_balance(text):
    return _read(text, BALANCE_FIGURES)


def read_marks(text):
    return _read(text, MARK_FIGURES)


def read_mismatch(text, samples=SAMPLES):
    values = _read(text, [f"ratio_{k}" for k in range(samples)])
    return [values[f"ratio_{k}"] for k in range(samples)]


# one candidate

@dataclass
class Evaluation:
    level: str
    # role -> [fingers, width per finger]
    devices: dict
    sites: int
    tt: dict
    ss: dict
    marks: dict
    energy_fj: float
    area_um2: float
    # corner -> sigma of the ratio, scaled from the start's
    sigma: dict
    cost: float
    seconds: float
    error: str = ""


def device_text(devices):
    return " / ".join(f"{fingers} x {number_text(width)}" for fingers, width in devices.values())


class Loop:
    def __init__(self, name, runs=RUNS, limits=LIMITS, weights=WEIGHTS, folder=CELLS, budget=None):
        self.base = load_cell(name, folder)
        self.source = (Path(folder) / f"{name}.toml").read_text()
        self.targets = targets(name, limits)
        self.most = area_sites(name, limits)
        self.weights = weights
        self.runs = Path(runs) / name
        self.roles = free_roles(self.base)
        self.budget = budget if budget is not None else min(PER_WIDTH * len(self.roles), PER_CELL)
        self.cache = {}
        self.history = []
        self.sigma_start = self.area_start = self.sigma_end = None
        self.start_ratios, self.end_ratios = [], []
        family = FAMILIES[self.base.family]
        if len(family.inputs) != 1 or len(family.outputs) != 1:
            raise LoopError(f"{name}: the loop sizes cells of one input and one output")

    # simulation

    def simulate(self, netlist, folder):
        balance = (BENCHES / f"balance_{short(self.base.name)}.sp").read_text()
        jobs = {corner.name: energy_deck(bench_deck(balance, netlist, corner, self.targets.load, corner.temp))
                for corner in CORNERS}
        if self.targets.marks:
            marks = (BENCHES / f"marks_{short(self.base.name)}.sp").read_text()
            jobs["marks"] = bench_deck(marks, netlist, CORNERS[0], None, self.targets.marks_temp)
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            outputs = dict(zip(jobs, pool.map(lambda item: run_deck(item[1], Path(folder) / item[0], item[0]),
                                              jobs.items())))
        result = {corner.name: read_balance(outputs[corner.name]) for corner in CORNERS}
        result["marks"] = read_marks(outputs["marks"]) if self.targets.marks else {}
        return result

    def measure_sigma(self, netlist, folder):
        """Sigma of the ratio at each corner, and the samples' ratios."""
        def one(corner):
            deck = mismatch_deck(self.base.name, netlist, self.targets.load, corner)
            name = f"mismatch_{corner.name}"
            return read_mismatch(run_deck(deck, Path(folder) / name, name))

        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            ratios = dict(zip((corner.name for corner in CORNERS), pool.map(one, CORNERS)))
        return {corner: statistics.stdev(values) for corner, values in ratios.items()}, ratios

    # netlists

    def write_candidate(self, cell, folder):
        """The candidate's cell file and schematic in its run folder; the layout is drawn in the
        fewest sites that hold it."""
        folder = Path(folder)
        cell = drawn(cell, folder / "gds" / f"{cell.name}.gds", self.most)
        text = cell_text(self.source, cell)
        parse(cell.name, text, shown(folder / f"{cell.name}.toml"))
        (folder / f"{cell.name}.toml").write_text(text)
        (folder / "schematics").mkdir(exist_ok=True)
        (folder / "schematics" / f"{cell.name}.spice").write_text(schematic.text(cell))
        return cell

    def extract(self, cell, folder):
        folder = Path(folder)
        (folder / "signoff").mkdir(exist_ok=True)
        (folder / "signoff" / "loop.toml").write_text(
            'kind = "cells"\nkit = "sky130"\n\n[library]\n'
            f'cells = ["{cell.name}"]\nlayout = "gds/{{cell}}.gds"\nschematic = "schematics/{{cell}}.spice"\n'
            'lef = [""]\n\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
        done = subprocess.run(["signoff", "extract", "signoff/loop.toml", cell.name], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        netlist = folder / "build" / "extracted" / f"{cell.name}.spice"
        if done.returncode != 0 or not netlist.is_file():
            tail = " | ".join(done.stdout.strip().splitlines()[-3:])
            raise LoopError(f"signoff extract of {cell.name} failed (exit {done.returncode}): {tail}")
        return netlist

    # the objective

    def evaluate(self, level, cell):
        """Cost of one candidate at one level, each candidate evaluated once."""
        devices = {role: (device.fingers, device.w) for role, device in cell.devices.items()}
        key = (level,) + tuple(devices[role] for role in self.roles)
        if key in self.cache:
            return self.cache[key]
        if level == "extracted" and sum(1 for item in self.cache if item[0] == level) >= self.budget:
            raise Spent()

        started = time.monotonic()
        label = "_".join(f"{fingers}x{number_text(width)}" for fingers, width in devices.values())
        folder = self.runs / level / label
        folder.mkdir(parents=True, exist_ok=True)
        record = Evaluation(level, {role: list(value) for role, value in devices.items()}, 0, {}, {}, {},
                            math.nan, math.nan, {}, UNUSABLE, 0.0)
        try:
            cell = self.write_candidate(cell, folder)
            record.sites = cell.sites
            if level == "extracted":
                netlist = self.extract(cell, folder)
            else:
                netlist = folder / "schematics" / f"{cell.name}.spice"
            result = self.simulate(netlist, folder)
            scale = math.sqrt(self.area_start / gate_area(cell))
            sigma = {corner: value * scale for corner, value in self.sigma_start.items()}
            area = round(cell.sites * template.SITE_WIDTH * template.HEIGHT, 6)
            measured = Figures({c: result[c]["rise_ps"] for c in ("tt", "ss")},
                               {c: result[c]["fall_ps"] for c in ("tt", "ss")},
                               result["tt"]["energy_fj"], area, sigma, result["marks"])
            record.tt, record.ss, record.marks = result["tt"], result["ss"], result["marks"]
            record.energy_fj, record.area_um2, record.sigma = measured.energy_fj, area, sigma
            record.cost = cost(measured, self.targets, self.weights)
        except (LayoutError, PCellError, CellError) as error:
            record.error = f"not drawn: {error}"
        record.seconds = round(time.monotonic() - started, 2)
        self.cache[key] = record
        self.history.append(record)
        return record

    def objective(self, level, cell):
        return lambda x: self.evaluate(level, snapped(cell, x)).cost

    def best(self, level):
        done = [record for record in self.history if record.level == level and not record.error]
        if not done:
            raise LoopError(f"{self.base.name}: no {level} candidate could be drawn and simulated")
        return min(done, key=lambda record: record.cost)

    def cell_of(self, record):
        devices = {role: replace(self.base.devices[role], fingers=fingers, w=width)
                   for role, (fingers, width) in record.devices.items()}
        return replace(self.base, devices=devices, sites=record.sites)

    def search(self, level, cell, evaluations):
        """A bounded Nelder-Mead over the width per finger of each device, from the cell's own."""
        start = widths(cell)
        bounds = [finger_limits(role) for role in self.roles]
        steps = [max(0.05, 0.05 * value) for value in start]
        simplex = [list(start)] + [[value + (step if k == j else 0.0) for k, value in enumerate(start)]
                                   for j, step in enumerate(steps)]
        simplex = [[min(max(value, low), high) for value, (low, high) in zip(point, bounds)] for point in simplex]
        try:
            minimize(self.objective(level, cell), np.array(start), method="Nelder-Mead", bounds=bounds,
                     options={"initial_simplex": np.array(simplex), "maxfev": evaluations,
                              "xatol": GRID / 2, "fatol": 0.01})
        except Spent:
            pass

    def end_sigma(self, cell, name):
        folder = self.runs / name
        folder.mkdir(parents=True, exist_ok=True)
        cell = self.write_candidate(cell, folder)
        return self.measure_sigma(self.extract(cell, folder), folder)

    def run(self, schematic_evaluations=SCHEMATIC_EVALUATIONS):
        # sigma at the start, on the start's extraction
        self.sigma_start, self.start_ratios = self.end_sigma(self.base, "start")
        self.area_start = gate_area(self.base)

        # schematic optimum for each finger plan, each plan starting from the same total widths
        self.evaluate("schematic", self.base)
        options = plans(self.base)
        for plan in options:
            start = with_fingers(self.base, plan)
            start = snapped(start, [device.w * self.base.devices[role].fingers / device.fingers
                                    for role, device in start.devices.items()])
            self.search("schematic", start, schematic_evaluations // len(options))

        # the correction on extracted layouts, from the schematic optimum or the start, whichever
        # is better once extracted, because the wiring can move the optimum past a mark
        middle = self.cell_of(self.best("schematic"))
        self.evaluate("extracted", self.base)
        self.evaluate("extracted", middle)
        self.search("extracted", self.cell_of(self.best("extracted")), self.budget)
        final = self.best("extracted")
        self.sigma_end, self.end_ratios = self.end_sigma(self.cell_of(final), "end")
        return final

    def save(self):
        self.runs.mkdir(parents=True, exist_ok=True)
        data = {"cell": self.base.name, "targets": asdict(self.targets), "weights": asdict(self.weights),
                "budget": self.budget, "sigma_start": self.sigma_start, "area_start": self.area_start,
                "start_ratios": self.start_ratios, "sigma_end": self.sigma_end, "end_ratios": self.end_ratios,
                "history": [asdict(record) for record in self.history]}
        path = self.runs / "history.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        return path


# report

def inside(ratios, low, high):
    return sum(1 for ratio in ratios if low <= ratio <= high)


def report(data, commit):
    """reStructuredText of one run, from its history."""
    cell = data["cell"]
    history = data["history"]
    roles = list(history[0]["devices"])
    extracted = [record for record in history if record["level"] == "extracted" and not record["error"]]
    final = min(extracted, key=lambda record: record["cost"])
    start = extracted[0]
    timed = [record["seconds"] for record in extracted]
    head = " / ".join(roles)
    lines = [f".. generated by python -m yolk.loop {cell} at {commit}", "", cell, "-" * len(cell), ""]
    lines += [f"Devices ({head}, fingers x width per finger in um): start {device_text(start['devices'])} in "
              f"{start['sites']} sites, end {device_text(final['devices'])} in {final['sites']} sites. "
              f"{len(extracted)} extracted evaluations of {data['budget']} allowed, and "
              f"{sum(1 for record in history if record['level'] == 'schematic')} on the schematic.", ""]
    low, high = data["targets"]["balance"]
    lines += [f"Sigma of the ratio and the mismatch samples inside {low:g} to {high:g}, at the start and at "
              f"the end ({len(data['start_ratios']['tt'])} samples, seed {SEED}):", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - sigma at the start", "     - predicted at the end", "     - measured at the end",
              "     - inside at the start", "     - inside at the end", "     - ratios at the end"]
    for corner in ("tt", "ss"):
        start_ratios, end_ratios = data["start_ratios"][corner], data["end_ratios"][corner]
        lines += [f"   * - {corner}", f"     - {data['sigma_start'][corner]:.4f}",
                  f"     - {final['sigma'][corner]:.4f}",
                  f"     - {data['sigma_end'][corner]:.4f}", f"     - {inside(start_ratios, low, high)}",
                  f"     - {inside(end_ratios, low, high)}",
                  f"     - {min(end_ratios):.4f} to {max(end_ratios):.4f}"]
    lines += [""]
    lines += [f"One extracted evaluation (layout, extraction and the benches at two corners) took "
              f"{statistics.median(timed):.1f} s in the median, {min(timed):.1f} to {max(timed):.1f} s.", ""]
    header = ["level", head, "sites", "tt rise / fall (ps)", "tt ratio", "ss ratio", "marks", "energy (fJ)",
              "sigma tt / ss", "cost"]
    rows = []
    for record in history:
        if record["error"]:
            rows.append([record["level"], device_text(record["devices"]), "", record["error"], "", "", "", "", "",
                         ""])
            continue
        tt, ss = record["tt"], record["ss"]
        marks = " / ".join(f"{value:.2f}" for value in record["marks"].values()) if record["marks"] else ""
        rows.append([record["level"], device_text(record["devices"]), str(record["sites"]),
                     f"{tt['rise_ps']:.2f} / {tt['fall_ps']:.2f}", f"{tt['ratio']:.4f}", f"{ss['ratio']:.4f}",
                     marks, f"{record['energy_fj']:.2f}",
                     f"{record['sigma']['tt']:.4f} / {record['sigma']['ss']:.4f}", f"{record['cost']:.2f}"])
    lines += [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.DEVNULL, text=True)
    if done.returncode != 0:
        raise LoopError("git cannot name the commit that this run starts from")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           stdout=subprocess.PIPE, text=True).stdout.strip()
    return done.stdout.strip() + (" with changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolk.loop", description=__doc__.splitlines()[0])
    parser.add_argument("cell", help="cell to size, such as yolk_clkinv_4")
    parser.add_argument("--evaluations", type=int, default=None,
                        help=f"extracted evaluations (default {PER_WIDTH} per free width, at most {PER_CELL})")
    parser.add_argument("--schematic-evaluations", type=int, default=SCHEMATIC_EVALUATIONS)
    parser.add_argument("--commit", action="store_true",
                        help="write the chosen sizes into cells/CELL.toml and the report into doc/")
    args = parser.parse_args(argv)
    if args.evaluations is not None and not 1 <= args.evaluations <= PER_CELL:
        parser.error(f"--evaluations must lie in 1 to {PER_CELL}")
    if args.schematic_evaluations < 1:
        parser.error("--schematic-evaluations must be at least 1")
    try:
        commit = revision()
        loop = Loop(args.cell, budget=args.evaluations)
        final = loop.run(args.schematic_evaluations)
        path = loop.save()
        text = report(json.loads(path.read_text()), commit)
        (loop.runs / "report.rst").write_text(text)
    except (LoopError, CellError, LayoutError, SpiceError, OSError) as error:
        print(f"yolk.loop: {error}", file=sys.stderr)
        return 1
    print(f"yolk.loop: {args.cell}: best {device_text(final.devices)} in {final.sites} sites at cost "
          f"{final.cost:.2f}, history and report in {shown(loop.runs)}")
    if args.commit:
        chosen = loop.cell_of(final)
        path = CELLS / f"{args.cell}.toml"
        path.write_text(cell_text(path.read_text(), chosen))
        (ROOT / "doc" / f"loop_{short(args.cell)}.rst").write_text(text)
        print(f"yolk.loop: wrote cells/{args.cell}.toml and doc/loop_{short(args.cell)}.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
