"""Cell figures from the measured points: worst side state, kept axes, pin capacitance and leakage."""

from dataclasses import dataclass, field

import numpy as np

from yolk.characterise import grid
from yolk.characterise.decks import output_edges
from yolk.characterise.logic import sense

# input transition at which pin capacitance is taken, in ns; the load is the lightest
CAPACITANCE_SLEW = 0.05
EDGES = ("rise", "fall")


class TableError(ValueError):
    pass


@dataclass
class Timing:
    """One input to one output over the fine grid, worst over side states."""
    pin: str
    output: str
    sense: str
    # kind ("delay", "slew", "energy") -> output edge -> slew x load array
    fine: dict = field(default_factory=dict)
    # Liberty timing_type
    type: str = "combinational"


@dataclass
class CellFigures:
    name: str
    area: float
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    timings: list = field(default_factory=list)
    # pin -> {"rise": pF, "fall": pF}
    capacitance: dict = field(default_factory=dict)
    # [(when, nW)]
    leakage: list = field(default_factory=list)
    max_capacitance: float = 0.0
    seconds: float = 0.0
    # constraints and input pin energy of a flop
    flop: "FlopTables | None" = None

    @property
    def cell_leakage(self):
        if not self.leakage:
            return 0.0
        return float(np.mean([power for _, power in self.leakage]))


def worst(candidates):
    """The side state with the largest delay at each point, and its slew; the largest energy.

    candidates is a list of {"delay": array, "slew": array, "energy": array}
    for one output edge, one per side state.
    """
    if not candidates:
        raise TableError("no side state to choose from")
    delays = np.stack([np.asarray(c["delay"], float) for c in candidates])
    slews = np.stack([np.asarray(c["slew"], float) for c in candidates])
    energies = np.stack([np.asarray(c["energy"], float) for c in candidates])
    slowest = np.argmax(delays, axis=0)
    pick = lambda stack: np.take_along_axis(stack, slowest[None], axis=0)[0]
    return {"delay": pick(delays), "slew": pick(slews), "energy": energies.max(axis=0)}


def fine_arrays(points, results, shape):
    """{(arc key, edge): {"delay", "slew", "energy", "charge"}} over the fine grid."""
    arrays = {}
    for point, edges in zip(points, results):
        for edge, measured in edges.items():
            slot = arrays.setdefault((point.arc.key, edge), {kind: np.full(shape, np.nan)
                                                           for kind in ("delay", "slew", "energy", "charge")})
            i, j = point.at
            slot["delay"][i, j] = measured.delay
            slot["slew"][i, j] = measured.slew
            slot["energy"][i, j] = measured.energy
            slot["charge"][i, j] = measured.input_charge
    for (key, edge), slot in arrays.items():
        for kind, values in slot.items():
            if np.isnan(values).any():
                raise TableError(f"{key} {edge}: {int(np.isnan(values).sum())} points of {kind} were not measured")
    return arrays


def timings(arcs, arrays):
    """One Timing per input and output, worst over side states."""
    groups = {}
    for arc in arcs:
        groups.setdefault((arc.pin, arc.output), []).append(arc)
    found = []
    for (pin, output), members in groups.items():
        timing = Timing(pin, output, sense(members))
        if timing.sense == "non_unate":
            raise TableError(f"{pin} to {output} is non-unate, which the characteriser does not table yet")
        for edge in EDGES:
            timing_edge = worst([arrays[(arc.key, edge)] for arc in members])
            for kind, values in timing_edge.items():
                timing.fine.setdefault(kind, {})[edge] = values
        found.append(timing)
    return found


def capacitance(arcs, arrays, vdd, fine_slews):
    """{pin: {"rise": pF, "fall": pF}} from the input charge at the lightest load, largest over arcs."""
    row = int(np.argmin([abs(slew - CAPACITANCE_SLEW) for slew in fine_slews]))
    found = {}
    for arc in arcs:
        # the input rises at the first edge of every instance
        for input_edge, output_edge in zip(EDGES, output_edges(arc)):
            charge = arrays[(arc.key, output_edge)]["charge"][row, 0]
            if input_edge == "rise" and charge <= 0 or input_edge == "fall" and charge >= 0:
                raise TableError(f"{arc.key}: the input takes {charge:.4g} pC on its {input_edge} edge")
            farads = abs(charge) / vdd
            pin = found.setdefault(arc.pin, {})
            pin[input_edge] = max(pin.get(input_edge, 0.0), farads)
    return found


def axes(timings_found, fine_slews, fine_loads):
    """Kept indices on the fine slew and load axes, from the delay and slew tables of the whole cell."""
    tables = [timing.fine[kind][edge] for timing in timings_found for kind in ("delay", "slew") for edge in EDGES]
    if not tables:
        return list(range(0, len(fine_slews), 2)), list(range(0, len(fine_loads), 2))
    return grid.kept(fine_slews, tables, 0), grid.kept(fine_loads, tables, 1)


@dataclass
class FlopTables:
    """Constraints in ns and the energy of input edges that leave Q where it is, in pJ."""
    # constraint axes: clock and clear transition
    clock_slews: list
    clear_slews: list
    # clock transition x clear transition
    recovery: np.ndarray
    removal: np.ndarray
    # per clock transition, and per clear transition
    clock_high: list
    clock_low: list
    clear_low: list
    # input transition axis of the pin energies, and {pin: {edge: values}}
    energy_slews: list = field(default_factory=list)
    energy: dict = field(default_factory=dict)


def largest(tables):
    """Element-wise greatest of equally shaped tables."""
    if not tables:
        raise TableError("no table to choose from")
    return np.max(np.stack([np.asarray(table, float) for table in tables]), axis=0)
