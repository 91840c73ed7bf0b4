"""ngspice decks of the characteriser and the figures read back from them.

A timing deck holds one cell instance per table point. Each instance gets
its own supplies, input ramp and load, and sees one input edge each way, so
one transient gives delay, slew, supply charge and input charge of both
output edges at every point.
"""

import re
from dataclasses import dataclass

from yolk.characterise.grid import SLEW_LAST
from yolk.characterise.logic import evaluate
from yolk.spice import figures

# start of the first input edge, in ns
START = 0.1
# averaging window before each next edge for the standing supply current, in ns
STANDING = 0.2
# an output must be this close to its rail, as a share of the supply, when the next edge starts
SETTLED = 0.02
SLEW_SHARE = 0.6
MARKER = "yolk-figures"
THRESHOLDS = {"delay": 0.5, "lower": 0.2, "upper": 0.8}

OPTIONS = ".option method=gear reltol=1e-4 chgtol=1e-16"

DEVICE_LINE = re.compile(r"^\s*[xm]\S*\s.*\bsky130_fd_pr__\w+", re.IGNORECASE | re.MULTILINE)


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        """The kit's naming, such as tt_025C_1v80."""
        temp = f"n{abs(round(self.temp)):02d}" if self.temp < 0 else f"{round(self.temp):03d}"
        return f"{self.process}_{temp}C_{self.vdd:.2f}".replace(".", "v")


CORNERS = (Corner("tt", "tt", 1.8, 25), Corner("ss", "ss", 1.6, 100))


@dataclass(frozen=True)
class Point:
    """One table point of one arc: input transition in ns and load in pF."""
    arc: object
    slew: float
    load: float
    # indices on the fine axes
    at: tuple[int, int]

    @property
    def ramp(self):
        """0 % to 100 % time of the straight ramp whose 20 % to 80 % time is the slew, in ns."""
        return self.slew / SLEW_SHARE


def transistors(netlist_text):
    count = len(DEVICE_LINE.findall(netlist_text))
    if count == 0:
        raise DeckError("the netlist holds no sky130_fd_pr device")
    return count


def timeline(settle):
    """Times in ns: first edge, second edge, end of run."""
    longest = max_ramp()
    second = START + longest + settle
    return START, second, second + longest + settle


def windows(times):
    """(start, end) of the window after each input edge, in ns."""
    first, second, stop = times
    return (first, second), (second, stop)


def max_ramp():
    return SLEW_LAST / SLEW_SHARE


def print_lines(names):
    """print commands of at most 16 vectors each."""
    return ["print " + " ".join(names[start:start + 16]) for start in range(0, len(names), 16)]


def supply_node(port, k):
    """Node of a supply port of instance k; VPWR and VPB get their own sources to measure."""
    if port in ("VPWR", "VPB"):
        return f"{port.lower()}{k}"
    if port in ("VGND", "VNB"):
        return "0"
    raise DeckError(f"no supply rule for port {port}")


def _ports(family, point, k):
    """Node of each port of instance k."""
    nodes = []
    side = dict(point.arc.side)
    for port in family.ports:
        if port == point.arc.pin:
            nodes.append(f"in{k}")
        elif port in family.inputs:
            nodes.append("hi" if side[port] else "lo")
        elif port == point.arc.output:
            nodes.append(f"out{k}")
        elif port in family.outputs:
            nodes.append(f"other{k}_{port.lower()}")
        else:
            nodes.append(supply_node(port, k))
    return nodes


def _header(title, models, netlist, corner):
    return [
        f"* {title}",
        f'.lib "{models}" {corner.process}',
        f'.include "{netlist}"',
        f".temp {corner.temp:g}",
        OPTIONS,
    ]


def _edges(point, vdd, times):
    """Input levels: rising at the first edge, falling at the second."""
    first, second, _ = times
    ramp = point.ramp
    return (f"pwl(0 0 {first:.6g}n 0 {first + ramp:.6g}n {vdd:g} "
            f"{second:.6g}n {vdd:g} {second + ramp:.6g}n 0)")


def output_edges(arc):
    """Output edge after the rising and after the falling input edge."""
    return ("rise", "fall") if arc.sense > 0 else ("fall", "rise")


def timing_deck(cell, family, netlist, corner, points, settle, models, title):
    times = timeline(settle)
    lines = _header(title, models, netlist, corner) + [f"vhi hi 0 {corner.vdd:g}", "vlo lo 0 0"]
    lightest = min(point.load for point in points)
    for k, point in enumerate(points):
        lines += [
            f"vvpwr{k} vpwr{k} 0 {corner.vdd:g}",
            f"vvpb{k} vpb{k} 0 {corner.vdd:g}",
            f"vin{k} in{k} 0 {_edges(point, corner.vdd, times)}",
            f"x{k} {' '.join(_ports(family, point, k))} {cell}",
            f"cl{k} out{k} 0 {point.load:.6g}p",
        ]
        lines += [f"cl{k}_{port.lower()} other{k}_{port.lower()} 0 {lightest:.6g}p"
                  for port in family.outputs if port != point.arc.output]

    lines += [".control", f"tran 1p {times[2]:.6g}n 0 10p"]
    names = []
    for k, point in enumerate(points):
        for e, (start, end) in enumerate(windows(times)):
            edge = output_edges(point.arc)[e]
            stem = f"p{k}e{e}"
            for name, share in THRESHOLDS.items():
                lines.append(f"meas tran {stem}_{name} when v(out{k})={share * corner.vdd:.6g} "
                             f"{edge}=1 td={start:.6g}n")
            for source in (f"vvpwr{k}", f"vvpb{k}", f"vin{k}"):
                lines.append(f"meas tran {stem}_q{source[1:]} integ i({source}) from={start:.6g}n to={end:.6g}n")
            for source in (f"vvpwr{k}", f"vvpb{k}"):
                lines.append(f"meas tran {stem}_i{source[1:]} avg i({source}) "
                             f"from={end - STANDING:.6g}n to={end:.6g}n")
            lines.append(f"meas tran {stem}_end find v(out{k}) at={end - 0.001:.6g}n")
            names += [f"{stem}_{name}" for name in THRESHOLDS]
            names += [f"{stem}_q{source}" for source in (f"vpwr{k}", f"vpb{k}", f"in{k}")]
            names += [f"{stem}_i{source}" for source in (f"vpwr{k}", f"vpb{k}")]
            names.append(f"{stem}_end")
    lines.append(f"echo {MARKER}")
    lines += print_lines(names)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, times


@dataclass(frozen=True)
class Edge:
    """What one output edge of one point measured: ns, pJ and pC."""
    delay: float
    slew: float
    energy: float
    input_charge: float


def read_timing(text, names, points, corner, times):
    """[{"rise": Edge, "fall": Edge}] per point, from the deck's output."""
    values = figures(text, names, after=MARKER)
    vdd = corner.vdd
    found = []
    for k, point in enumerate(points):
        edges = {}
        for e, (start, end) in enumerate(windows(times)):
            stem = f"p{k}e{e}"
            edge = output_edges(point.arc)[e]
            where = (f"{point.arc.key} at slew {point.slew:.4g} ns, load {point.load * 1000:.4g} fF, "
                     f"output {edge}")
            target = vdd if edge == "rise" else 0.0
            if abs(values[f"{stem}_end"] - target) > SETTLED * vdd:
                raise DeckError(f"{where}: the output stands at {values[f'{stem}_end']:.3f} V when the next "
                                f"edge starts; it has not settled")

            middle = values[f"{stem}_delay"] * 1e9
            lower, upper = values[f"{stem}_lower"] * 1e9, values[f"{stem}_upper"] * 1e9
            delay = middle - (start + point.ramp / 2)
            slew = upper - lower if edge == "rise" else lower - upper
            if slew <= 0:
                raise DeckError(f"{where}: the output slew comes out at {slew:.4g} ns")

            # ngspice counts a source's current into its + node, so a supply that delivers reads negative
            window = (end - start) * 1e-9
            supplied = 0.0
            for source in (f"vpwr{k}", f"vpb{k}"):
                charge = -values[f"{stem}_q{source}"]
                standing = -values[f"{stem}_i{source}"]
                supplied += vdd * (charge - standing * window)
            if edge == "rise":
                supplied -= point.load * 1e-12 * vdd ** 2
            charge = -values[f"{stem}_qin{k}"]
            edges[edge] = Edge(delay, slew, supplied * 1e12, charge * 1e12)
        found.append(edges)
    return found


def leakage_deck(cell, family, netlist, corner, states, models, title, first=0):
    """The deck, the names of its leakage figures, and each output node with the level its function gives.

    Instances are numbered from first, so that another deck's instances from 0 can join this one.
    """
    lines = _header(title, models, netlist, corner)
    names, levels = [], []
    for k, state in enumerate(states, first):
        nodes = []
        for port in family.ports:
            if port in family.inputs:
                nodes.append(f"in{k}_{port.lower()}")
                lines.append(f"vin{k}_{port.lower()} in{k}_{port.lower()} 0 {corner.vdd * state[port]:g}")
            elif port in family.outputs:
                nodes.append(f"out{k}_{port.lower()}")
                levels.append((f"out{k}_{port.lower()}", corner.vdd * evaluate(family.function[port], state)))
            else:
                nodes.append(supply_node(port, k))
        lines += [f"vvpwr{k} vpwr{k} 0 {corner.vdd:g}", f"vvpb{k} vpb{k} 0 {corner.vdd:g}",
                  f"x{k} {' '.join(nodes)} {cell}"]
        names.append(f"leak{k}")
    lines += [".control", "op"]
    for k in range(first, first + len(states)):
        lines.append(f"let leak{k} = -{corner.vdd:g} * (i(vvpwr{k}) + i(vvpb{k}))")
    printed = names + [node for node, _ in levels]
    lines += print_lines(printed)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, levels


def read_leakage(text, names, levels, vdd):
    """Leakage power of each state, in nW, once every output stands where its function puts it.

    A cell that can hold a second state, such as the cross-coupled tie, would
    otherwise give the leakage of whichever state the operating point found.
    """
    values = figures(text, names + [node for node, _ in levels])
    for node, target in levels:
        if abs(values[node] - target) > SETTLED * vdd:
            raise DeckError(f"{node}: the output stands at {values[node]:.4g} V, where its function "
                            f"puts it at {target:g} V")
    power = []
    for name in names:
        watts = values[name]
        if watts < 0:
            raise DeckError(f"{name}: the supplies take {-watts:.3g} W back in a standing state")
        power.append(watts * 1e9)
    return power
