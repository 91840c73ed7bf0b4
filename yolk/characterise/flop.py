"""ngspice decks of a toggling flop with an active-low asynchronous clear.

A timing instance walks through one fixed sequence of clock and clear edges,
so one transient measures every arc at its table point. Constraints are
bisected inside one ngspice process, one search per instance, with alter and
a new tran for each step.
"""

import re
from dataclasses import dataclass

from yolk.characterise.decks import (MARKER, SETTLED, SLEW_SHARE, START, THRESHOLDS, DeckError, _header,
                                     print_lines, supply_node)
from yolk.spice import figures

# an output is called high above this share of the supply and low below 1 minus it
LEVEL = 0.9
# recovery: the first clock edge after the release must move Q past half the supply within this
# multiple of its delay with the clear long released
PUSHOUT = 1.1
# removal: the clock edge before the release must leave Q below this share of the supply
QUIET = 0.1
# bisection steps after the two ends, each one tran
STEPS = 10
# the searched range reaches this far past half the ramps, in ns
MARGIN = 0.4
# time for the output to settle after an input ramp ends, in a search and in a timing deck, in ns
SETTLE = 0.8
TIMING_SETTLE = 1.2
# the same in a timing deck after an edge that leaves Q where it is
QUIET_SETTLE = 0.6
# largest time step of a search; the pwl corners are breakpoints, so edges keep their fine steps
SEARCH_STEP = "50p"
# the edges that bring a search instance to its starting state: their ramp, the clear's release,
# the clock edge that sets Q and the clock's fall back, in ns
SET_UP_RAMP = 0.05
CLEAR_RELEASE = 0.2
CLOCK_SET = 0.5
CLOCK_BACK = 0.9
# A pulse starts this long after the set-up edges, in ns. The flop takes about 2 ns to settle after
# them: at ss a clear pulse of about 150 ps clears Q 1.2 ns after the clock edge and fails 2 ns after it.
SET_UP_END = CLOCK_BACK + SET_UP_RAMP + 3.0
# a pulse narrower than its own ramps turns back before the rail; this keeps its two middle
# points apart, so that the pwl's times rise strictly
APART = 1e-12


@dataclass(frozen=True)
class Pins:
    clock: str
    clear: str
    output: str


def pins(family):
    """Clock, clear and output of a flop family; only a toggling flop with an active-low clear is known."""
    flop = family.flop
    if not flop:
        raise DeckError(f"family {family.name} has no flop state")
    if flop.get("next_state") != "IQN":
        raise DeckError(f"family {family.name}: the characteriser knows only a flop that toggles "
                        f"(next_state IQN), not next_state {flop.get('next_state')!r}")
    clear = re.fullmatch(r"!(\w+)", flop.get("clear", ""))
    if not clear:
        raise DeckError(f"family {family.name}: the characteriser knows only an active-low clear, "
                        f"not clear {flop.get('clear')!r}")
    clock = flop.get("clocked_on")
    if sorted(family.inputs) != sorted((clock, clear[1])):
        raise DeckError(f"family {family.name}: inputs {' '.join(family.inputs)} are not the clock "
                        f"{clock} and the clear {clear[1]}")
    if len(family.outputs) != 1 or family.function[family.outputs[0]] != "IQ":
        raise DeckError(f"family {family.name}: the flop must have one output with function IQ")
    return Pins(clock, clear[1], family.outputs[0])


@dataclass(frozen=True)
class Event:
    """One input edge of the timing sequence and the level of Q after it."""
    pin: str
    rising: bool
    q: int


# clear released, then toggles, a clear with the clock high, more toggles, a clear with the clock low
EVENTS = (
    Event("clear", True, 0),
    Event("clock", True, 1),
    Event("clear", False, 0),
    Event("clear", True, 0),
    Event("clock", False, 0),
    Event("clock", True, 1),
    Event("clock", False, 1),
    Event("clock", True, 0),
    Event("clock", False, 0),
    Event("clock", True, 1),
    Event("clock", False, 1),
    Event("clear", False, 0),
)
CLOCK_TO_Q = {"rise": 5, "fall": 7}
# clear arcs with the clock high and with the clock low
CLEARS = (2, 11)


def levels():
    """Clock and clear level after each event, starting from both low."""
    level = {"clock": 0, "clear": 0}
    after = []
    for event in EVENTS:
        level[event.pin] = int(event.rising)
        after.append(dict(level))
    return after


def moves(e):
    """Whether event e changes Q."""
    return e > 0 and EVENTS[e].q != EVENTS[e - 1].q


def timeline(ramp, settle=TIMING_SETTLE):
    """Start of each event's window and the end of the run, in ns, for ramps up to ramp."""
    times = [START]
    for e in range(len(EVENTS)):
        times.append(times[-1] + ramp + (settle if moves(e) else QUIET_SETTLE))
    return times


def _ramp(slew):
    return slew / SLEW_SHARE


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


def _sequence(pin, ramp, vdd, times):
    points, level = [(0.0, 0.0)], 0.0
    for event, start in zip(EVENTS, times):
        if event.pin != pin:
            continue
        target = vdd if event.rising else 0.0
        points += [(start, level), (start + ramp, target)]
        level = target
    return _pwl(points)


def _nodes(family, names, k):
    nodes = {names.clock: f"clk{k}", names.clear: f"clr{k}", names.output: f"q{k}"}
    return [nodes[port] if port in nodes else supply_node(port, k) for port in family.ports]


def _instance(cell, family, names, k, vdd, clock, clear, load):
    return [f"vvpwr{k} vpwr{k} 0 {vdd:g}", f"vvpb{k} vpb{k} 0 {vdd:g}",
            f"vclk{k} clk{k} 0 {clock}", f"vclr{k} clr{k} 0 {clear}",
            f"x{k} {' '.join(_nodes(family, names, k))} {cell}", f"cl{k} q{k} 0 {load:.6g}p"]


def timing_deck(cell, family, netlist, corner, points, models, title, settle=TIMING_SETTLE):
    """The deck, the names of its figures and the window starts; points are decks.Point with arc None."""
    names = pins(family)
    times = timeline(max(point.ramp for point in points), settle)
    vdd = corner.vdd
    lines = _header(title, models, netlist, corner)
    for k, point in enumerate(points):
        lines += _instance(cell, family, names, k, vdd, _sequence("clock", point.ramp, vdd, times),
                           _sequence("clear", point.ramp, vdd, times), point.load)

    lines += [".control", f"tran 1p {times[-1]:.6g}n 0 10p"]
    printed = []
    for k in range(len(points)):
        for e, event in enumerate(EVENTS):
            start, end = times[e], times[e + 1]
            stem = f"p{k}e{e}"
            if moves(e):
                edge = "rise" if event.q else "fall"
                for name, share in THRESHOLDS.items():
                    lines.append(f"meas tran {stem}_{name} when v(q{k})={share * vdd:.6g} {edge}=1 td={start:.6g}n")
                    printed.append(f"{stem}_{name}")
            moving = f"vclk{k}" if event.pin == "clock" else f"vclr{k}"
            for source, short in ((f"vvpwr{k}", "qvpwr"), (f"vvpb{k}", "qvpb"), (moving, "qin")):
                lines.append(f"meas tran {stem}_{short} integ i({source}) from={start:.6g}n to={end:.6g}n")
            lines.append(f"meas tran {stem}_end find v(q{k}) at={end - 0.001:.6g}n")
            printed += [f"{stem}_{short}" for short in ("qvpwr", "qvpb", "qin", "end")]
    lines.append(f"echo {MARKER}")
    lines += print_lines(printed)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", printed, times


@dataclass(frozen=True)
class Step:
    """What one event of one point measured: ns, pJ and pC; delay and slew are None where Q stays."""
    delay: float | None
    slew: float | None
    energy: float
    input_charge: float


def read_timing(text, names, points, corner, times):
    """[[Step per event]] per point, from the deck's output."""
    values = figures(text, names, after=MARKER)
    vdd = corner.vdd
    after = levels()
    found = []
    for k, point in enumerate(points):
        steps = []
        for e, event in enumerate(EVENTS):
            start, end = times[e], times[e + 1]
            stem = f"p{k}e{e}"
            where = (f"slew {point.slew:.4g} ns, load {point.load * 1000:.4g} fF, event {e + 1} "
                     f"({event.pin} {'rise' if event.rising else 'fall'})")
            target = vdd * event.q
            if abs(values[f"{stem}_end"] - target) > SETTLED * vdd:
                raise DeckError(f"{where}: Q stands at {values[f'{stem}_end']:.3f} V at the end of the window, "
                                f"where the flop with clock {after[e]['clock']} puts it at {target:g} V")

            delay = slew = None
            if f"{stem}_delay" in values:
                middle = values[f"{stem}_delay"] * 1e9
                lower, upper = values[f"{stem}_lower"] * 1e9, values[f"{stem}_upper"] * 1e9
                delay = middle - (start + point.ramp / 2)
                slew = upper - lower if event.q else lower - upper
                if slew <= 0:
                    raise DeckError(f"{where}: the output slew comes out at {slew:.4g} ns")

            # ngspice counts a source's current into its + node, so a supply that delivers reads negative.
            # Leakage is not taken off: over a window it is under 0.1 fJ, while the current at the end of
            # a short window still carries the tail of the output edge, about 30 fJ at ss into 30 fF.
            supplied = sum(-vdd * values[f"{stem}_q{source}"] for source in ("vpwr", "vpb"))
            if event.q and delay is not None:
                supplied -= point.load * 1e-12 * vdd ** 2
            steps.append(Step(delay, slew, supplied * 1e12, -values[f"{stem}_qin"] * 1e12))
        found.append(steps)
    return found


# leakage states (clock, clear, Q) and the edges that reach each one from a clear with both inputs low
LEAKAGE = (
    ((0, 0, 0), ()),
    ((1, 0, 0), (("clock", 1),)),
    ((0, 1, 0), (("clear", 1),)),
    ((1, 1, 0), (("clear", 1), ("clock", 1), ("clock", 0), ("clock", 1))),
    ((0, 1, 1), (("clear", 1), ("clock", 1), ("clock", 0))),
    ((1, 1, 1), (("clear", 1), ("clock", 1))),
)
# Set-up edges are 1 ns apart, and the inputs then stand still until the average is taken, in ns.
# The well currents take microseconds to settle: at 30 ns one state still drew four times its leakage.
LEAKAGE_STOP = 20000.0
LEAKAGE_AVERAGE = 1000.0


def when(names, state):
    clock, clear, q = state
    return "&".join(name if level else f"!{name}"
                    for name, level in ((names.clock, clock), (names.clear, clear), (names.output, q)))


def leakage_deck(cell, family, netlist, corner, models, title):
    names = pins(family)
    vdd = corner.vdd
    lines = _header(title, models, netlist, corner)
    printed = []
    for k, (state, edges) in enumerate(LEAKAGE):
        sources = {"clock": [(0.0, 0.0)], "clear": [(0.0, 0.0)]}
        for number, (pin, level) in enumerate(edges):
            start = 1.0 + number
            sources[pin] += [(start, sources[pin][-1][1]), (start + SET_UP_RAMP, vdd * level)]
        lines += _instance(cell, family, names, k, vdd, _pwl(sources["clock"]), _pwl(sources["clear"]), 0.001)
    lines += [".control", f"tran 10p {LEAKAGE_STOP:g}n 0 {LEAKAGE_AVERAGE / 10:g}n"]
    begin = LEAKAGE_STOP - LEAKAGE_AVERAGE
    for k in range(len(LEAKAGE)):
        lines += [f"meas tran leak{k}_ivpwr avg i(vvpwr{k}) from={begin:g}n to={LEAKAGE_STOP:g}n",
                  f"meas tran leak{k}_ivpb avg i(vvpb{k}) from={begin:g}n to={LEAKAGE_STOP:g}n",
                  f"meas tran leak{k}_q find v(q{k}) at={LEAKAGE_STOP:g}n"]
        printed += [f"leak{k}_ivpwr", f"leak{k}_ivpb", f"leak{k}_q"]
    lines.append(f"echo {MARKER}")
    lines += print_lines(printed)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", printed


def read_leakage(text, names, family, vdd):
    """[(when, nW)] of every state, once Q stands where the state puts it."""
    values = figures(text, names, after=MARKER)
    flop = pins(family)
    found = []
    for k, (state, _) in enumerate(LEAKAGE):
        q = values[f"leak{k}_q"]
        if abs(q - vdd * state[2]) > SETTLED * vdd:
            raise DeckError(f"leakage state {when(flop, state)}: Q stands at {q:.4g} V")
        watts = -vdd * (values[f"leak{k}_ivpwr"] + values[f"leak{k}_ivpb"])
        if watts < 0:
            raise DeckError(f"leakage state {when(flop, state)}: the supplies take {-watts:.3g} W back")
        found.append((when(flop, state), watts * 1e9))
    return found


@dataclass(frozen=True)
class Search:
    """One bisection: kind, clock and clear transition in ns, and the clock level for a clear pulse.

    The searched value x is in ns: the release of the clear after the clock edge, 50 % to 50 %,
    for recovery and removal, and the pulse width, 50 % to 50 %, for the pulses.
    """
    kind: str
    clock_slew: float
    clear_slew: float
    clock_level: int = 0

    def __post_init__(self):
        if self.kind not in KINDS:
            raise DeckError(f"no search of kind {self.kind!r}")

    @property
    def clock_ramp(self):
        return _ramp(self.clock_slew)

    @property
    def clear_ramp(self):
        return _ramp(self.clear_slew)

    @property
    def ramp(self):
        """Ramp of the pulsed pin, or of both for recovery and removal, in ns."""
        if self.kind in ("recovery", "removal"):
            return (self.clock_ramp + self.clear_ramp) / 2
        return self.clear_ramp if self.kind == "clear_low" else self.clock_ramp

    @property
    def span(self):
        """Greatest x tried, in ns."""
        return self.ramp / 2 + MARGIN

    @property
    def ends(self):
        """(x at which the cell works, x at which it fails), in ns."""
        if self.kind == "recovery":
            return -self.span, self.span
        if self.kind == "removal":
            return self.span, -self.span
        return self.span, -self.ramp / 2

    @property
    def edge(self):
        """50 % time of the clock edge (recovery, removal) or of the pulse's first edge, in ns."""
        if self.kind in ("recovery", "removal"):
            return CLEAR_RELEASE + max(self.span + self.clear_ramp / 2, self.clock_ramp / 2)
        if self.kind == "clear_low":
            return SET_UP_END + self.clear_ramp / 2
        return SET_UP_END + self.clock_ramp / 2

    @property
    def second(self):
        """50 % time of the clock edge after a high clock pulse, in ns."""
        return self.edge + self.span + self.clock_ramp + SETTLE

    @property
    def stop(self):
        """End of the run in ns."""
        if self.kind in ("recovery", "removal"):
            return self.edge + self.span + self.clear_ramp / 2 + SETTLE
        if self.kind == "clock_high":
            return self.second + self.clock_ramp / 2 + SETTLE
        return self.edge + self.span + self.ramp / 2 + SETTLE


KINDS = ("recovery", "removal", "clock_high", "clock_low", "clear_low")


def _seconds(ns):
    return f"{ns * 1e-9:.6g}"


def _pulse(k, first, ramp, base, vdd):
    """Control lines that set the middle points of a pulse of width x{k} from base, and those points."""
    sign = 1 if base == 0 else -1
    return [
        f"let a{k} = (x{k} + {_seconds(ramp)}) / 2 - {APART:g}",
        f"if a{k} > {_seconds(ramp)}",
        f"  let a{k} = {_seconds(ramp)}",
        "end",
        f"let t{k}a = {_seconds(first - ramp / 2)}",
        f"let t{k}b = t{k}a + a{k}",
        f"let t{k}c = {_seconds(first + ramp / 2)} + x{k} - a{k}",
        f"let t{k}d = {_seconds(first + ramp / 2)} + x{k}",
        f"let v{k} = {base:g} + {sign * vdd:g} * a{k} / {_seconds(ramp)}",
    ], f"$&t{k}a {base:g} $&t{k}b $&v{k} $&t{k}c $&v{k} $&t{k}d {base:g}"


def _search_lines(k, search, vdd):
    """Clock and clear sources of instance k, and the control lines that set them from x{k}."""
    clock_ramp, clear_ramp = search.clock_ramp, search.clear_ramp
    stop, edge = search.stop, search.edge
    if search.kind in ("recovery", "removal"):
        clock = _pwl([(0, 0), (edge - clock_ramp / 2, 0), (edge + clock_ramp / 2, vdd)])
        clear = _pwl([(0, 0), (stop, 0)])
        control = [f"let t{k}a = {_seconds(edge - clear_ramp / 2)} + x{k}",
                   f"let t{k}b = t{k}a + {_seconds(clear_ramp)}",
                   f"alter @vclr{k}[pwl] = [ 0 0 $&t{k}a 0 $&t{k}b {vdd:g} ]"]
        return clock, clear, control

    # the clear is released well before the pulse, with the clock low (high for a low clock pulse)
    release = [(0, 0), (CLEAR_RELEASE, 0), (CLEAR_RELEASE + SET_UP_RAMP, vdd)]
    if search.kind == "clock_high":
        lines, points = _pulse(k, edge, clock_ramp, 0.0, vdd)
        second = search.second
        tail = f"{_seconds(second - clock_ramp / 2)} 0 {_seconds(second + clock_ramp / 2)} {vdd:g}"
        control = lines + [f"alter @vclk{k}[pwl] = [ 0 0 {points} {tail} {_seconds(stop)} {vdd:g} ]"]
        return _pwl([(0, 0), (stop, 0)]), _pwl(release), control
    if search.kind == "clock_low":
        lines, points = _pulse(k, edge, clock_ramp, vdd, vdd)
        control = lines + [f"alter @vclk{k}[pwl] = [ 0 {vdd:g} {points} {_seconds(stop)} {vdd:g} ]"]
        return _pwl([(0, vdd), (stop, vdd)]), _pwl(release), control

    # Q is set high by one clock edge first, and the clock falls back where it is to stand low
    clock = [(0, 0), (CLOCK_SET, 0), (CLOCK_SET + SET_UP_RAMP, vdd)]
    if not search.clock_level:
        clock += [(CLOCK_BACK, vdd), (CLOCK_BACK + SET_UP_RAMP, 0)]
    lines, points = _pulse(k, edge, clear_ramp, vdd, vdd)
    set_up = f"0 0 {_seconds(CLEAR_RELEASE)} 0 {_seconds(CLEAR_RELEASE + SET_UP_RAMP)} {vdd:g}"
    control = lines + [f"alter @vclr{k}[pwl] = [ {set_up} {points} {_seconds(stop)} {vdd:g} ]"]
    return _pwl(clock), _pwl(release), control


def _probes(k, search, vdd, first):
    """Measure lines after a tran, and the condition under which instance k works."""
    high, low = LEVEL * vdd, (1 - LEVEL) * vdd
    end = f"meas tran e{k} find v(q{k}) at={search.stop - 0.001:.6g}n"
    start = search.edge - search.clock_ramp / 2
    if search.kind == "recovery":
        lines = []
        if first:
            edge = _seconds(search.edge)
            lines = [f"meas tran d{k} when v(q{k})={vdd / 2:g} rise=1 td={start:.6g}n",
                     f"let limit{k} = {edge} + {PUSHOUT:g} * (d{k} - {edge})",
                     f'set limit{k} = "$&limit{k}"']
        lines += [f"meas tran m{k} find v(q{k}) at=$limit{k}", end]
        return lines, f"m{k} > {vdd / 2:g} and e{k} > {high:g}"
    if search.kind == "removal":
        return [f"meas tran m{k} max v(q{k}) from={start:.6g}n to={search.stop:.6g}n"], f"m{k} < {QUIET * vdd:g}"
    if search.kind == "clock_high":
        before = search.second - search.clock_ramp / 2
        return [f"meas tran m{k} find v(q{k}) at={before:.6g}n", end], f"m{k} > {high:g} and e{k} < {low:g}"
    if search.kind == "clock_low":
        return [end], f"e{k} > {high:g}"
    return [end], f"e{k} < {low:g}"


def search_deck(cell, family, netlist, corner, searches, models, title, steps=STEPS):
    """The deck and the names that it prints: for instance k, good{k} and bad{k}, the closest x at which
    it worked and failed, and atgood{k} and atbad{k}, 1 where the end run worked."""
    names = pins(family)
    vdd = corner.vdd
    stop = max(search.stop for search in searches)
    lines = _header(title, models, netlist, corner)
    setting = {}
    for k, search in enumerate(searches):
        clock, clear, setting[k] = _search_lines(k, search, vdd)
        lines += _instance(cell, family, names, k, vdd, clock, clear, 0.001)

    lines.append(".control")
    for k, search in enumerate(searches):
        good, bad = search.ends
        lines += [f'set good{k} = "{_seconds(good)}"', f'set bad{k} = "{_seconds(bad)}"']

    def run(pick, first=False):
        block = []
        for k in range(len(searches)):
            block += [f"let x{k} = {pick(k)}", f'set x{k} = "$&x{k}"', *setting[k]]
        block.append(f"tran 1p {stop:.6g}n 0 {SEARCH_STEP}")
        for k, search in enumerate(searches):
            probes, works = _probes(k, search, vdd, first)
            block += probes
            block.append(f"if {works}")
            block += [f"  set ok{k} = 1", "else", f"  set ok{k} = 0", "end"]
        return block

    lines += run(lambda k: f"$good{k}", first=True)
    lines += [f"set atgood{k} = $ok{k}" for k in range(len(searches))]
    lines += run(lambda k: f"$bad{k}")
    lines += [f"set atbad{k} = $ok{k}" for k in range(len(searches))]
    lines.append(f"repeat {steps}")
    lines += ["  " + line for line in run(lambda k: f"($good{k} + $bad{k}) / 2")]
    for k in range(len(searches)):
        lines += [f"  echo search {k} at $x{k} s works $ok{k}",
                  f"  if $ok{k} = 1", f'    set good{k} = "$x{k}"', "  else", f'    set bad{k} = "$x{k}"', "  end"]
    lines += ["end", f"echo {MARKER}"]
    printed = []
    for k in range(len(searches)):
        for name in ("good", "bad", "atgood", "atbad"):
            lines.append(f"echo {name}{k} = ${name}{k}")
            printed.append(f"{name}{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", printed


def read_searches(text, names, searches, steps=STEPS):
    """The x at which each search last worked, in ns; a search whose ends do not bracket a change fails."""
    values = figures(text, names, after=MARKER)
    found = []
    for k, search in enumerate(searches):
        where = (f"{search.kind} at clock slew {search.clock_slew:.4g} ns, clear slew {search.clear_slew:.4g} ns"
                 + (f", clock {search.clock_level}" if search.kind == "clear_low" else ""))
        good, bad = search.ends
        if values[f"atgood{k}"] != 1:
            raise DeckError(f"{where}: the cell fails even at {good:g} ns, so the search never passes")
        if values[f"atbad{k}"] != 0:
            raise DeckError(f"{where}: the cell works even at {bad:g} ns, so the search never fails")
        last, first = values[f"good{k}"] * 1e9, values[f"bad{k}"] * 1e9
        if (last - first) * (good - bad) <= 0 or abs(last - first) > abs(good - bad) / 2 ** steps * 1.01:
            raise DeckError(f"{where}: the search ended between {last:.6g} and {first:.6g} ns, "
                            f"which is not one step of {steps} inside {good:g} to {bad:g} ns")
        found.append(last)
    return found
