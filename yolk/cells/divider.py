"""Divider family: the toggle flop as one row of single-finger columns, placed left to right."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from yolk import layers, template
from yolk.cells.frame import Frame
from yolk.cells.stages import LayoutError, Pad, nmos_bottom, snap_up
from yolk.families import FAMILIES
from yolk.pcells.shapes import Box, cut_edges, cuts_that_fit
from yolk.rules import rule
from yolk.template import HEIGHT, snap

EPSILON = 1e-9

CUT = rule("licon_size")
CUT_SPACE = rule("licon_space")
LI_HALF = rule("li_width") / 2
MCON = rule("mcon_size")
MCON_HALF = MCON / 2
MCON_PITCH = MCON + rule("mcon_space")
ENDCAP = rule("poly_endcap")

# spacing between shapes of two nets, by layer pair
SPACING = {
    ("diff", "diff"): rule("diff_space"),
    ("poly", "poly"): rule("poly_space"),
    ("li", "li"): rule("li_space"),
    ("met1", "met1"): rule("met1_space"),
    ("mcon", "mcon"): rule("mcon_space"),
    ("licon", "licon"): CUT_SPACE,
    ("pcon", "pcon"): CUT_SPACE,
    ("licon", "poly"): rule("licon_gate_space"),
    ("poly", "licon"): rule("licon_gate_space"),
}

# half of each spacing to the cell edges, so that any two cells abut
EDGES = {
    "diff": template.EDGE_DIFF,
    "poly": rule("poly_space") / 2,
    "npc": rule("npc_space") / 2,
    "li": template.EDGE_LI,
    "met1": template.EDGE_MET1,
}

LAYERS = {
    "diff": layers.DIFF, "poly": layers.POLY, "licon": layers.LICON, "pcon": layers.LICON,
    "npc": layers.NPC, "li": layers.LI, "mcon": layers.MCON, "met1": layers.MET1,
}

# A lane's tab may sit off its li column, so that tabs on neighbouring lanes
# clear each other without pushing the columns apart; a pad's column to its
# lane may leave from either end of the pad.
TAB_SHIFT = snap(MCON + rule("mcon_space") / 2 - LI_HALF)
COLUMN_SHIFT = snap(Pad().li_half - LI_HALF)

# transistors of each column, NMOS then PMOS, left to right
COLUMNS = {
    "c1": ("XN1", "XP1"), "c2": ("XN2", "XP2"), "p": ("XN3", "XP3"), "s1": ("XN9", "XP9"),
    "r1": ("XN10", "XP10"), "r2": ("XN5", "XP5"), "m": ("XN4", "XP4"), "mb": ("XN7", "XP7"),
    "b1": ("XN6", "XP6"), "b2": ("XN8", "XP8"), "a": ("XN11", "XP11"), "s2a": ("XN12", "XP12"),
    "s2b": ("XN13", "XP13"),
}


@dataclass
class Part:
    layer: str
    box: Box
    net: str
    drawn: bool = True


@dataclass
class Anchor:
    name: str
    parts: list = field(default_factory=list)
    track: bool = False
    after: list = field(default_factory=list)
    x: float = 0.0

    def add(self, layer, left, bottom, right, top, net, drawn=True):
        self.parts.append(Part(layer, Box(snap(left), snap(bottom), snap(right), snap(top)), net, drawn))


@dataclass(frozen=True)
class Finger:
    """One finger's diffusion, licon rows and li strip, in y."""
    w: float
    l: float
    bottom: float
    top: float
    cuts: tuple
    li: tuple


class Geometry:
    """The y plan of the template and the lanes, from the rule table."""

    def __init__(self):
        pad = Pad()
        self.pad = pad
        self.band = (snap(pad.contact_bottom - rule("poly_licon_enclosure")),
                     snap(pad.contact_bottom + CUT + rule("poly_licon_enclosure")))
        self.strip = (snap(self.band[1] + rule("poly_space")),
                      snap(self.band[1] + rule("poly_space") + rule("poly_width")))
        self.npc = (snap(pad.contact_bottom - rule("npc_polycon_enclosure")),
                    snap(pad.contact_bottom + CUT + rule("npc_polycon_enclosure")))
        landing = MCON_HALF + rule("met1_mcon_enclosure")
        self.landing = landing
        self.line = rule("met1_width") / 2

        # a router's via on a pin, with the wider met1 enclosure on every side
        via = MCON_HALF + rule("met1_mcon_enclosure_end")
        self.via = via
        self.keep = (snap(pad.track_y - via), snap(pad.track_y + via))
        lane0 = snap(sum(pad.rows) / 2)
        step = snap(landing + rule("met1_space") + self.line)
        lane1 = snap(self.keep[1] + rule("met1_space") + self.line)
        self.lanes = {"L0": lane0, "L1": lane1, "L2": snap(lane1 + step), "L3": snap(lane1 + 2 * step)}

        # two mcons stacked on a strip next to each rail's met1
        low = snap(template.RAIL_HALF + rule("met1_space"))
        high = snap(HEIGHT - template.RAIL_HALF - rule("met1_space"))
        end = rule("met1_mcon_enclosure_end")
        self.stacks = {
            "LN": (low, snap(low + end), snap(low + end + MCON_PITCH), snap(low + 2 * end + MCON_PITCH + MCON)),
            "LP": (snap(high - 2 * end - MCON_PITCH - MCON), snap(high - end - MCON_PITCH - MCON),
                   snap(high - end - MCON), high),
        }
        self.lanes["LN"] = snap(self.stacks["LN"][0] + self.line)
        self.lanes["LP"] = snap((self.stacks["LP"][0] + self.stacks["LP"][3]) / 2)
        high = snap(lane1 - self.line - rule("met1_space"))
        self.stacks["L0"] = (snap(high - 2 * end - MCON_PITCH - MCON), snap(high - end - MCON_PITCH - MCON),
                             snap(high - end - MCON), high)

        # li of any terminal that is not a rail keeps its spacing to the rails' li
        self.n_li_top = snap(pad.rows[0] - rule("li_space"))
        self.p_li_top = snap(HEIGHT - LI_HALF - rule("li_space"))
        self.p_cut_top = snap(self.p_li_top - rule("li_licon_enclosure_end"))
        self.p_diff_low = snap(self.strip[1] + rule("poly_diff_space"))

    def nfinger(self, cell, role, device):
        w, l = device.w, device.l
        fit = cuts_that_fit(w, CUT, CUT_SPACE, rule("diff_licon_enclosure"))
        if fit < 2 or w > template.NFINGER_MAX + EPSILON:
            low = snap(2 * CUT + CUT_SPACE + 2 * rule("diff_licon_enclosure"))
            raise LayoutError(f"{cell.name}: {role}.w = {w} is outside the {low} to {template.NFINGER_MAX} um "
                              f"that the NMOS band draws with two licons on every terminal")
        bottom = nmos_bottom(w, l, 1, self.n_li_top)
        cuts = tuple(cut_edges(bottom, w, fit, CUT, CUT_SPACE, rule("diff_licon_enclosure")))
        end = rule("li_licon_enclosure_end")
        return Finger(w, l, bottom, snap(bottom + w), cuts, (snap(cuts[0] - end), snap(cuts[-1] + CUT + end)))

    def pfinger(self, cell, role, device):
        """A PMOS finger as high as its licons allow, which leaves room for the lanes under it."""
        finger = self._pfinger(device.w, device.l)
        if finger is None:
            low, high = self.prange()
            raise LayoutError(f"{cell.name}: {role}.w = {device.w} is outside the {low} to {high} um that the "
                              f"PMOS band draws above the poly strip of the clock phases")
        return finger

    def _pfinger(self, w, l):
        enclosure = rule("diff_licon_enclosure")
        fit = cuts_that_fit(w, CUT, CUT_SPACE, enclosure)
        if fit < 2:
            return None
        span = snap(fit * CUT + (fit - 1) * CUT_SPACE)
        first = snap(self.p_cut_top - span)
        top = min(template.PDIFF_TOP, snap(first - enclosure + w))
        bottom = snap(top - w)
        if bottom < self.p_diff_low - EPSILON or first < bottom + enclosure - EPSILON:
            return None
        cuts = tuple(snap(first + k * (CUT + CUT_SPACE)) for k in range(fit))
        end = rule("li_licon_enclosure_end")
        return Finger(w, l, bottom, top, cuts, (snap(cuts[0] - end), snap(cuts[-1] + CUT + end)))

    def prange(self):
        """The narrowest and the widest PMOS finger that the band draws."""
        widths = [snap(k * template.GRID) for k in range(1, round(template.PFINGER_MAX / template.GRID) + 1)]
        drawn = [w for w in widths if self._pfinger(w, 0.15) is not None]
        return drawn[0], drawn[-1]


# parts of the anchors

def licons(anchor, finger, net):
    for y in finger.cuts:
        anchor.add("licon", -CUT / 2, y, CUT / 2, y + CUT, f"{anchor.name}.{net}")


def terminal(anchor, finger, net, segment, rail=None):
    """A licon column on a finger's terminal, with its li strip, reaching the rail's li where it is one."""
    licons(anchor, finger, net)
    edge = CUT / 2 + rule("diff_licon_enclosure_end")
    anchor.add("diff", -edge, finger.bottom, edge, finger.top, segment)
    bottom, top = finger.li
    if rail == "low":
        bottom = 0.0
    elif rail == "high":
        top = HEIGHT
    anchor.add("li", -LI_HALF, bottom, LI_HALF, top, net)


def tab(anchor, geometry, net, lane, dx=0.0):
    """Two mcons side by side on a tab of li, and the lane's met1 over them."""
    y = geometry.lanes[lane]
    half = MCON + rule("mcon_space") / 2
    anchor.add("li", dx - half, y - LI_HALF, dx + half, y + LI_HALF, net)
    for left in (dx - half, dx + half - MCON):
        anchor.add("mcon", left, y - MCON_HALF, left + MCON, y + MCON_HALF, anchor.name)
    end = half + rule("met1_mcon_enclosure_end")
    anchor.add("met1", dx - end, y - geometry.landing, dx + end, y + geometry.landing, net)


def stack(anchor, geometry, net, lane):
    """Two mcons stacked on a vertical li column, and the met1 over them."""
    low, first, second, high = geometry.stacks[lane]
    for y in (first, second):
        anchor.add("mcon", -MCON_HALF, y, MCON_HALF, y + MCON, anchor.name)
    anchor.add("met1", -geometry.landing, low, geometry.landing, high, net)


@dataclass
class Plan:
    geometry: Geometry
    anchors: list = field(default_factory=list)
    # (anchor, lane, net, dx) for each lane junction
    junctions: list = field(default_factory=list)
    # poly island -> net
    islands: dict = field(default_factory=dict)
    # (island, anchor, half width) of the poly in the band and in the strip row
    band: list = field(default_factory=list)
    strip: list = field(default_factory=list)
    # (row, net, [(anchor, finger), (anchor, finger)]) of a terminal split by a width step
    bridges: list = field(default_factory=list)
    # pin -> (landing anchor, y, anchor joined, (bottom, top) of the joint, net)
    pins: dict = field(default_factory=dict)
    # (anchor, anchor, (bottom, top), net) joined in li
    joins: list = field(default_factory=list)
    # net -> [(anchor, dx)] joined in li at the lowest lane's height
    links: dict = field(default_factory=dict)


class Builder:
    """Walks the column plan left to right, keeping track of each row's diffusion segment."""

    def __init__(self, cell):
        self.cell = cell
        self.geometry = Geometry()
        self.plan = Plan(self.geometry)
        family = FAMILIES[cell.family]
        self.transistors = {t.name: t for t in family.transistors}
        self.fingers = {}
        for name, transistor in self.transistors.items():
            device = cell.devices[transistor.role]
            if device.fingers != 1:
                raise LayoutError(f"{cell.name}: {transistor.role} is drawn with one finger, not {device.fingers}")
            if name.startswith("XN"):
                self.fingers[name] = self.geometry.nfinger(cell, transistor.role, device)
            else:
                self.fingers[name] = self.geometry.pfinger(cell, transistor.role, device)
        self.segment = {"n": 0, "p": 0}
        self.last = {"n": None, "p": None}
        self.gates = {}

    def anchor(self, name, **options):
        anchor = Anchor(name, **options)
        self.plan.anchors.append(anchor)
        return anchor

    def new_segment(self, row):
        self.segment[row] += 1
        return self.current(row)

    def current(self, row):
        return f"{row}{self.segment[row]}"

    # terminals between columns

    def gap(self, name, n=None, p=None, right=None):
        """Terminals between the last column and the column named right.

        Each row takes (net, kind) with kind rail, through, plain or inner (no
        contact), or ('end', net, kind) / ('start', net, kind) where that row's
        diffusion stops or starts here. Where a shared terminal joins fingers of
        different widths the diffusion breaks and both sides are contacted.
        """
        first = self.anchor(name)
        second = None
        strips = {}
        for row, spec in (("n", n), ("p", p)):
            if spec is None:
                continue
            place, net, kind = spec if len(spec) == 3 else ("shared",) + tuple(spec)
            left = self.last[row]
            following = COLUMNS[right][0 if row == "n" else 1] if right else None
            left_finger = self.fingers[left] if left else None
            right_finger = self.fingers[following] if following else None
            rail = None
            if kind == "rail":
                rail = "low" if row == "n" else "high"
            if kind == "inner":
                if abs(left_finger.w - right_finger.w) > EPSILON:
                    roles = (self.transistors[left].role, self.transistors[following].role)
                    raise LayoutError(f"{self.cell.name}: {roles[0]} and {roles[1]} share an uncontacted node, "
                                      f"so they need equal widths")
                continue
            if place == "shared" and abs(left_finger.w - right_finger.w) < EPSILON:
                terminal(first, left_finger, net, self.current(row), rail)
                strips[row] = [(first, left_finger)]
                continue
            pieces = []
            if place in ("shared", "end"):
                terminal(first, left_finger, net, self.current(row), rail)
                pieces.append((first, left_finger))
            if place in ("shared", "start"):
                target = first
                if place == "shared":
                    second = second or self.anchor(f"{name}.next")
                    target = second
                key = self.new_segment(row)
                terminal(target, right_finger, net, key, rail)
                pieces.append((target, right_finger))
            if place == "shared" and kind != "rail":
                self.plan.bridges.append((row, net, pieces))
            strips[row] = pieces
        return first, strips

    def column(self, name, n_island, p_island):
        """A gate column: straight where both halves are one island, split in the band where not."""
        nfet, pfet = COLUMNS[name]
        n, p = self.fingers[nfet], self.fingers[pfet]
        if abs(n.l - p.l) > EPSILON and n_island == p_island:
            raise LayoutError(f"{self.cell.name}: {self.transistors[nfet].role} and {self.transistors[pfet].role} "
                              f"share a gate column, so they need equal lengths")
        anchor = self.anchor(name)
        geometry = self.geometry
        for row, finger, transistor in (("n", n, nfet), ("p", p, pfet)):
            before = self.gates.get(row)
            if before is not None:
                anchor.after.append((before, (self.fingers[self.last[row]].l + finger.l) / 2 + rule("poly_space")))
            anchor.add("diff", -finger.l / 2, finger.bottom, finger.l / 2, finger.top, self.current(row))
            self.last[row] = transistor
            self.gates[row] = anchor
        if n_island == p_island:
            anchor.add("poly", -n.l / 2, n.bottom - ENDCAP, n.l / 2, p.top + ENDCAP, n_island)
            self.plan.band.append((n_island, anchor, n.l / 2))
        else:
            anchor.add("poly", -n.l / 2, n.bottom - ENDCAP, n.l / 2, geometry.band[1], n_island)
            anchor.add("poly", -p.l / 2, geometry.strip[0], p.l / 2, p.top + ENDCAP, p_island)
            self.plan.band.append((n_island, anchor, n.l / 2))
            self.plan.strip.append((p_island, anchor, p.l / 2))
        return anchor

    def descent(self, island):
        """Poly from an island's strip under the PMOS fingers down into its band."""
        geometry = self.geometry
        anchor = self.anchor(f"{island}.descent")
        half = rule("poly_width") / 2
        anchor.add("poly", -half, geometry.band[0], half, geometry.strip[1], island)
        self.plan.band.append((island, anchor, half))
        self.plan.strip.append((island, anchor, half))
        return anchor

    def pad(self, island, up=None, tongue=False, lane0=False, column=0.0, shift=0.0):
        """Two poly licons in the band's row, their li and npc, and the way the net leaves them."""
        geometry, pad = self.geometry, self.geometry.pad
        net = self.plan.islands[island]
        anchor = self.anchor(f"{island}.pad")
        for x in pad.cuts(0.0):
            anchor.add("pcon", x, pad.contact_bottom, x + CUT, pad.contact_bottom + CUT, f"{island}.pad")
        anchor.add("poly", -pad.poly_half, geometry.band[0], pad.poly_half, geometry.band[1], island)
        anchor.add("li", -pad.li_half, pad.rows[0], pad.li_half, pad.rows[1], net)
        anchor.add("npc", -pad.npc_half, geometry.npc[0], pad.npc_half, geometry.npc[1], island, drawn=False)
        self.plan.band.append((island, anchor, pad.poly_half))
        if up:
            y = geometry.lanes[up]
            anchor.add("li", column - LI_HALF, pad.rows[0], column + LI_HALF, y + LI_HALF, net)
            tab(anchor, geometry, net, up, column + shift)
            self.plan.junctions.append((anchor, up, net, column + shift))
        if tongue:
            # down over the uncontacted node beside the gate to the lane over the NMOS row
            x = pad.li_half - LI_HALF
            low, first, second, high = geometry.stacks["LN"]
            anchor.add("li", x - LI_HALF, snap(first - rule("li_licon_enclosure_end") / 2), x + LI_HALF,
                       pad.rows[1], net)
            for y in (first, second):
                anchor.add("mcon", x - MCON_HALF, y, x + MCON_HALF, y + MCON, anchor.name)
            anchor.add("met1", x - geometry.landing, low, x + geometry.landing, high, net)
            self.plan.junctions.append((anchor, "LN", net, x))
        if lane0:
            y = geometry.lanes["L0"]
            half = MCON + rule("mcon_space") / 2
            for left in (-half, half - MCON):
                anchor.add("mcon", left, y - MCON_HALF, left + MCON, y + MCON_HALF, anchor.name)
            end = half + rule("met1_mcon_enclosure_end")
            anchor.add("met1", -end, y - geometry.landing, end, y + geometry.landing, net)
            self.plan.junctions.append((anchor, "L0", net, 0.0))
        return anchor

    def landing(self, net, pin, y, reach=None):
        """An mcon-sized li landing on a track crossing, joined to the shape before it, and room for a
        router's via on it."""
        geometry = self.geometry
        source = self.plan.anchors[-1]
        anchor = self.anchor(f"{pin}.landing", track=True)
        low = min(y - LI_HALF, reach[0]) if reach else y - LI_HALF
        high = max(y + LI_HALF, reach[1]) if reach else y + LI_HALF
        anchor.add("li", -LI_HALF, low, LI_HALF, high, net)
        anchor.add("met1", -geometry.via, y - geometry.via, geometry.via, y + geometry.via, net, drawn=False)
        joint = reach if reach else (snap(y - LI_HALF), snap(y + LI_HALF))
        self.plan.pins[pin] = (anchor, y, source, joint, net)
        return anchor


def build_plan(cell):
    builder = Builder(cell)
    geometry = builder.geometry
    plan = builder.plan
    plan.islands.update({
        "CLK": "CLK", "CKB1": "CKB", "CK1": "CK", "S1": "S1", "RB": "RESET_B", "MA": "MA", "MB": "MB",
        "CK2": "CK", "CKB2": "CKB", "CK3": "CK", "S2": "S2",
    })

    def through(anchor, strips, net):
        """li from the NMOS strip up to the PMOS strip of one terminal."""
        anchor.add("li", -LI_HALF, strips["n"][0][1].li[0], LI_HALF, strips["p"][0][1].li[1], net)

    def junction(anchor, net, lane, shift=0.0):
        tab(anchor, geometry, net, lane, shift)
        plan.junctions.append((anchor, lane, net, shift))

    # clock phases: CKB from CLK, CK from CKB
    t0, strips = builder.gap("t0", n=("start", "CKB", "through"), p=("start", "CKB", "through"), right="c1")
    through(t0, strips, "CKB")
    builder.column("c1", "CLK", "CLK")
    builder.pad("CLK")
    builder.landing("CLK", "CLK", geometry.pad.track_y, reach=geometry.pad.rows)
    builder.gap("t1", n=("VGND", "rail"), p=("VPWR", "rail"), right="c2")
    builder.column("c2", "CKB1", "CKB1")
    ckb = builder.pad("CKB1", up="L1", column=-COLUMN_SHIFT, shift=-TAB_SHIFT)
    plan.links["CKB"] = [(t0, 0.0), (ckb, -COLUMN_SHIFT)]
    t2, strips = builder.gap("t2", n=("end", "CK", "through"), p=("end", "CK", "through"))
    through(t2, strips, "CK")
    junction(t2, "CK", "L2", -TAB_SHIFT)

    # master's pass gate, then the slave's NAND and the master's NAND with one RESET_B pad
    t3, strips = builder.gap("t3", n=("start", "MA", "through"), p=("start", "MA", "through"), right="p")
    through(t3, strips, "MA")
    stack(t3, geometry, "MA", "LP")
    plan.junctions.append((t3, "LP", "MA", 0.0))
    builder.column("p", "CKB1", "CK1")
    builder.descent("CK1")
    builder.pad("CK1", up="L2", column=-COLUMN_SHIFT)
    t4, strips = builder.gap("t4", n=("S2", "through"), p=("S2", "through"), right="s1")
    through(t4, strips, "S2")
    junction(t4, "S2", "L3")
    builder.column("s1", "S1", "S1")
    builder.pad("S1", tongue=True)
    builder.gap("t5", n=("N2", "inner"), p=("VPWR", "rail"), right="r1")
    builder.column("r1", "RB", "RB")
    builder.pad("RB")
    builder.landing("RESET_B", "RESET_B", geometry.pad.track_y, reach=geometry.pad.rows)
    t6, strips = builder.gap("t6", n=("VGND", "rail"), p=("end", "S2", "plain"), right="r2")
    p_finger = strips["p"][0][1]
    t6.add("li", -LI_HALF, geometry.lanes["L3"], LI_HALF, p_finger.li[1], "S2")
    junction(t6, "S2", "L3")
    t6b, strips = builder.gap("t6b", p=("start", "MB", "plain"), right="r2")
    p_finger = strips["p"][0][1]
    y = geometry.lanes["L1"]
    t6b.add("li", -LI_HALF, y - LI_HALF, LI_HALF, p_finger.li[1], "MB")
    plan.links["MB"] = [(t6b, 0.0)]
    builder.column("r2", "RB", "RB")
    builder.gap("t7", n=("N1", "inner"), p=("VPWR", "rail"), right="m")
    builder.column("m", "MA", "MA")
    builder.pad("MA", lane0=True)
    t8, strips = builder.gap("t8", n=("end", "MB", "through"), p=("end", "MB", "through"))
    through(t8, strips, "MB")
    plan.links["MB"].append((t8, 0.0))
    mb = builder.pad("MB")
    plan.joins.append((t8, mb, geometry.pad.rows, "MB"))

    # master's keeper, slave's pass gate and keeper, and the output
    builder.gap("t9", n=("start", "VGND", "rail"), p=("start", "VPWR", "rail"), right="mb")
    builder.column("mb", "MB", "MB")
    builder.gap("t10", n=("KN1", "inner"), p=("KP1", "inner"), right="b1")
    builder.pad("CK2", up="L2")
    builder.column("b1", "CK2", "CKB2")
    t11, strips = builder.gap("t11", n=("MA", "through"), p=("MA", "through"), right="b2")
    through(t11, strips, "MA")
    stack(t11, geometry, "MA", "L0")
    plan.junctions.append((t11, "L0", "MA", 0.0))
    stack(t11, geometry, "MA", "LP")
    plan.junctions.append((t11, "LP", "MA", 0.0))
    builder.column("b2", "CK2", "CKB2")
    t12, strips = builder.gap("t12", n=("S1", "through"), p=("S1", "through"), right="a")
    through(t12, strips, "S1")
    stack(t12, geometry, "S1", "LN")
    plan.junctions.append((t12, "LN", "S1", 0.0))
    builder.descent("CKB2")
    builder.column("a", "CKB2", "CK3")
    builder.pad("CKB2", up="L1")
    builder.descent("CK3")
    builder.pad("CK3", up="L2")
    builder.gap("t13", n=("KN2", "inner"), p=("KP2", "inner"), right="s2a")
    builder.column("s2a", "S2", "S2")
    builder.pad("S2", up="L3")
    builder.gap("t14", n=("VGND", "rail"), p=("VPWR", "rail"), right="s2b")
    builder.column("s2b", "S2", "S2")
    t15, strips = builder.gap("t15", n=("end", "Q", "through"), p=("end", "Q", "through"))
    through(t15, strips, "Q")
    builder.landing("Q", "Q", geometry.pad.track_y)
    return plan


def place(plan):
    """Each anchor as far left as every spacing to the shapes placed before it allows."""
    shapes = []
    previous = 0.0
    for anchor in plan.anchors:
        x = 0.0 if anchor.track else previous
        for part in anchor.parts:
            margin = EDGES.get(part.layer)
            if margin is not None:
                x = max(x, margin - part.box.left)
            for layer, box, net in shapes:
                space = SPACING.get((part.layer, layer))
                if space is None or net == part.net:
                    continue
                if part.box.bottom < box.top + space - EPSILON and box.bottom < part.box.top + space - EPSILON:
                    x = max(x, box.right + space - part.box.left)
        for other, distance in anchor.after:
            x = max(x, other.x + distance)
        x = _clear_of_own_net(anchor, shapes, snap_up(x))
        if anchor.track:
            # the track nearest the shape that the landing joins, on the free side of every other net
            index = max(math.ceil((x - template.TRACK_X0) / template.TRACK_X_PITCH - EPSILON), 0)
            nearest = math.floor((previous - template.TRACK_X0) / template.TRACK_X_PITCH + EPSILON)
            x = template.track_x(max(index, nearest))
        anchor.x = x
        shapes += [(part.layer, part.box.moved(x, 0.0), part.net) for part in anchor.parts]
        # a landing snapped to its track holds back only what comes near it
        if not anchor.track:
            previous = x
    return shapes


def _clear_of_own_net(anchor, shapes, x):
    """Moves the anchor right until none of its li or met1 nearly meets a shape of its own net.

    Two shapes of one net closer than the spacing would need a filler, and one
    that meets a shape along less than the width leaves a notch.
    """
    moved = True
    while moved:
        moved = False
        for part in anchor.parts:
            if part.layer not in ("li", "met1"):
                continue
            space = SPACING[(part.layer, part.layer)]
            box = part.box.moved(x, 0.0)
            for layer, other, net in shapes:
                if layer != part.layer or net != part.net:
                    continue
                dx = max(other.left - box.right, box.left - other.right)
                dy = max(other.bottom - box.top, box.bottom - other.top)
                if EPSILON < max(dx, dy) < space - EPSILON:
                    x = snap_up(other.right + space - part.box.left)
                    moved = True
                    break
            if moved:
                break
    return x


def _npc(boxes):
    merged = []
    for box in sorted(boxes, key=lambda b: b.left):
        if merged and box.left - merged[-1].right < rule("npc_space") - EPSILON:
            merged[-1] = merged[-1].union(box)
        else:
            merged.append(box)
    return merged


def _span(entries, bottom, top):
    """One rect over the members of each island, from the leftmost to the rightmost."""
    spans = {}
    for island, anchor, half in entries:
        left, right = snap(anchor.x - half), snap(anchor.x + half)
        if island in spans:
            old = spans[island]
            spans[island] = (min(old[0], left), max(old[1], right))
        else:
            spans[island] = (left, right)
    return {island: Box(left, bottom, right, top) for island, (left, right) in spans.items()}


def shapes_of(plan):
    """Every drawn box of the placed plan as (layer, box, net), and the pin labels."""
    geometry = plan.geometry
    drawn = []
    npc = []
    diffusion = {}
    for anchor in plan.anchors:
        for part in anchor.parts:
            box = part.box.moved(anchor.x, 0.0)
            if part.layer == "npc":
                npc.append(box)
            elif part.layer == "diff":
                diffusion[part.net] = diffusion[part.net].union(box) if part.net in diffusion else box
            elif part.drawn:
                drawn.append((LAYERS[part.layer], box, part.net))
    drawn += [(layers.DIFF, box, segment) for segment, box in diffusion.items()]
    drawn += [(layers.NPC, box, None) for box in _npc(npc)]

    # poly in the band and in the strip row under the PMOS fingers
    drawn += [(layers.POLY, box, island) for island, box in _span(plan.band, *geometry.band).items()]
    strips = _span(plan.strip, *geometry.strip)
    drawn += [(layers.POLY, box, island) for island, box in strips.items()
              if sum(1 for entry in plan.strip if entry[0] == island) > 1]

    # met1 lanes between the junctions of each net
    lanes = {}
    for anchor, lane, net, shift in plan.junctions:
        lanes.setdefault((lane, net), []).append(anchor.x + shift)
    for (lane, net), xs in lanes.items():
        if len(xs) > 1:
            y = geometry.lanes[lane]
            drawn.append((layers.MET1, Box(snap(min(xs)), snap(y - geometry.line), snap(max(xs)),
                                           snap(y + geometry.line)), net))

    # li between the two sides of a terminal split by a width step
    for row, net, pieces in plan.bridges:
        (first, one), (second, other) = pieces
        bottom, top = max(one.li[0], other.li[0]), min(one.li[1], other.li[1])
        drawn.append((layers.LI, Box(snap(first.x - LI_HALF), bottom, snap(second.x + LI_HALF), top), net))

    # short links in li at the lowest lane's height
    y = geometry.lanes["L1"]
    for net, ends in plan.links.items():
        xs = [anchor.x + dx for anchor, dx in ends]
        drawn.append((layers.LI, Box(snap(min(xs) - LI_HALF), snap(y - LI_HALF), snap(max(xs) + LI_HALF),
                                     snap(y + LI_HALF)), net))

    for one, other, (bottom, top), net in plan.joins:
        drawn.append((layers.LI, Box(snap(min(one.x, other.x)), bottom, snap(max(one.x, other.x)), top), net))

    labels = []
    for pin, (anchor, y, source, joint, net) in plan.pins.items():
        drawn.append((layers.LI, Box(snap(min(source.x, anchor.x - LI_HALF)), joint[0],
                                     snap(max(source.x, anchor.x + LI_HALF)), joint[1]), net))
        labels.append((pin, anchor.x, y))
    return filled(drawn), labels


def filled(drawn):
    """Gaps narrower than the spacing between two shapes of one net, filled along their common side."""
    extra = []
    for layer, space, width in ((layers.LI, rule("li_space"), rule("li_width")),
                                (layers.MET1, rule("met1_space"), rule("met1_width"))):
        boxes = [(box, net) for shape_layer, box, net in drawn if shape_layer == layer]
        for index, (one, net) in enumerate(boxes):
            for other, other_net in boxes[index + 1:]:
                if net != other_net:
                    continue
                dx = max(other.left - one.right, one.left - other.right)
                dy = max(other.bottom - one.top, one.bottom - other.top)
                # a filler narrower than the layer's width takes the whole side of the narrower shape
                if 0 < dx < space - EPSILON and dy < -EPSILON:
                    left, right = (one.right, other.left) if one.right <= other.left else (other.right, one.left)
                    bottom, top = max(one.bottom, other.bottom), min(one.top, other.top)
                    if top - bottom < width - EPSILON:
                        narrow = min(one, other, key=lambda box: box.height)
                        bottom, top = narrow.bottom, narrow.top
                    extra.append((layer, Box(left, bottom, right, top), net))
                elif 0 < dy < space - EPSILON and dx < -EPSILON:
                    low, high = (one.top, other.bottom) if one.top <= other.bottom else (other.top, one.bottom)
                    left, right = max(one.left, other.left), min(one.right, other.right)
                    if right - left < width - EPSILON:
                        narrow = min(one, other, key=lambda box: box.width)
                        left, right = narrow.left, narrow.right
                    extra.append((layer, Box(left, low, right, high), net))
    return drawn + extra


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000),
                             round(box.top * 1000)))
    return region.merged()


CHECKED = (
    (layers.DIFF, "diff_space"), (layers.POLY, "poly_space"), (layers.NPC, "npc_space"),
    (layers.LICON, "licon_space"), (layers.LI, "li_space"), (layers.MCON, "mcon_space"),
    (layers.MET1, "met1_space"),
)


def verify(cell, drawn):
    """Spacing and width of every drawn layer, so that a plan that cannot hold its rules is never written."""
    if not drawn:
        raise LayoutError(f"{cell.name}: no shape to check")
    by_layer = {}
    for layer, box in drawn:
        by_layer.setdefault(layer, []).append(box)
    for layer, name in CHECKED:
        region = _region(by_layer.get(layer, []))
        errors = region.space_check(round(rule(name) * 1000))
        if not errors.is_empty():
            pair = next(iter(errors.each()))
            where = pair.first.p1
            raise LayoutError(f"{cell.name}: the drawing breaks {name} near ({where.x / 1000:.3f}, "
                              f"{where.y / 1000:.3f})")
    for layer, name in ((layers.LI, "li_width"), (layers.MET1, "met1_width")):
        errors = _region(by_layer.get(layer, [])).width_check(round(rule(name) * 1000))
        if not errors.is_empty():
            where = next(iter(errors.each())).first.p1
            raise LayoutError(f"{cell.name}: the drawing breaks {name} near ({where.x / 1000:.3f}, "
                              f"{where.y / 1000:.3f})")


def sites_needed(drawn):
    """Sites up to half a spacing past the rightmost shape."""
    right = 0.0
    for layer, box, net in drawn:
        name = next((key for key, value in LAYERS.items() if value == layer), None)
        right = max(right, box.right + EDGES.get(name, 0.0))
    return math.ceil(right / template.SITE_WIDTH - 1e-6)


def draw(cell, out):
    plan = build_plan(cell)
    place(plan)
    drawn, labels = shapes_of(plan)
    needed = sites_needed(drawn)
    if needed > cell.sites:
        raise LayoutError(f"{cell.name}: the drawing needs {needed} sites, the cell file gives {cell.sites}")

    frame = Frame(cell.name, cell.sites)
    frame.boundary()
    frame.rails()
    frame.wells()
    frame.body_labels()
    for layer, box, net in drawn:
        frame.box(layer, box)
    verify(cell, frame.drawing.shapes)
    for pin, x, y in labels:
        frame.label(layers.LI_LABEL, pin, x, y)
    return frame.write(out)
