"""Divider family: a master-slave toggle flop with its own clock phases."""

from dataclasses import dataclass, field

from yolk import layers, template
from yolk.cells.frame import Frame
from yolk.cells.stages import LayoutError, spacing
from yolk.pcells.shapes import Box, cut_edges, cuts_that_fit
from yolk.rules import rule
from yolk.template import HEIGHT, snap

EPSILON = 1e-9
GATE = 0.15

CUT = rule("licon_size")
CUT_SPACE = rule("licon_space")
END = snap(max(rule("diff_gate_extension"), rule("licon_gate_space") + CUT + rule("diff_licon_enclosure_end")))
INNER = snap(2 * rule("licon_gate_space") + CUT)
OPEN = rule("poly_space")
COLUMN = snap(rule("licon_gate_space") + CUT / 2)
BREAK = snap(2 * END + rule("diff_space"))
LI = rule("li_width")
LI_SPACE = rule("li_space")
POLY_SPACE = rule("poly_space")
PAIR = snap(2 * CUT + CUT_SPACE)
PAD_LI = snap(PAIR + 2 * rule("li_licon_enclosure_end"))
MCON = rule("mcon_size")
MCON_PAIR = snap(2 * MCON + rule("mcon_space"))

# licon row of the poly pads, their poly (end enclosure above and below the cuts) and li
ROW = (template.POLYCON_LOW, snap(template.POLYCON_LOW + CUT))
PAD_POLY_Y = (snap(ROW[0] - rule("poly_licon_enclosure_end")), snap(ROW[1] + rule("poly_licon_enclosure_end")))
PAD_LI_Y = (ROW[0], snap(ROW[1] + 0.04))
NPC_Y = (snap(ROW[0] - rule("npc_polycon_enclosure")), snap(ROW[1] + rule("npc_polycon_enclosure")))
# field poly above the pads that joins P-side gates of one net
JOIN_Y = (snap(PAD_POLY_Y[1] + POLY_SPACE), snap(PAD_POLY_Y[1] + POLY_SPACE + rule("poly_width")))

# device roles of each column, N side and P side
ROLES = {
    "out": "out", "ksd": "keep", "ksc": "keep", "pm": "pass", "clk": "clock", "ph": "phase",
    "ps": "pass", "kmc": "keep", "kmd": "keep", "nmd": "nand", "nmr": "nand", "nsr": "nand", "nsd": "nand",
}
# gate nets, N side and P side
GATES = {
    "out": ("S2", "S2"), "ksd": ("S2", "S2"), "ksc": ("CKB", "CK"), "pm": ("CKB", "CK"),
    "clk": ("CLK", "CLK"), "ph": ("CKB", "CKB"), "ps": ("CK", "CKB"), "kmc": ("CK", "CKB"),
    "kmd": ("MB", "MB"), "nmd": ("MA", "MA"), "nmr": ("RESET_B", "RESET_B"),
    "nsr": ("RESET_B", "RESET_B"), "nsd": ("S1", "S1"),
}
# diffusion chains left to right: terminal, column, terminal, ... (None for a terminal without contacts)
CHAINS = {
    "n": [
        ["Q", "out", "VGND", "ksd", None, "ksc", "S1"],
        ["S2", "pm", "MA"],
        ["CKB", "clk", "VGND"],
        ["VGND", "ph", "CK"],
        ["S1", "ps", "MA", "kmc", None, "kmd", "VGND"],
        ["MB", "nmd", None, "nmr", "VGND", "nsr", None, "nsd", "S2"],
    ],
    "p": [
        ["Q", "out", "VPWR", "ksd", None, "ksc", "S1"],
        ["S2", "pm", "MA"],
        ["CKB", "clk", "VPWR"],
        ["VPWR", "ph", "CK"],
        ["S1", "ps", "MA", "kmc", None, "kmd", "VPWR"],
        ["VPWR", "nmd", "MB", "nmr", "VPWR", "nsr", "S2", "nsd", "VPWR"],
    ],
}
RAILS = {"n": "VGND", "p": "VPWR"}
# roles whose P columns stand over a pad's stub, and roles whose P fingers stand over the P gate joins
STUBBED = ("keep", "nand")
JOINED = ("pass", "phase", "keep")
CONTACTED = snap(2 * CUT + CUT_SPACE + 2 * rule("diff_licon_enclosure"))


# met1 levels: the mcon rows of a landing and the line that runs along the level
LANDING = {
    "N": (0.48, 0.86),
    "C": (1.81, 2.19),
    "Q": (2.55, 2.93),
    "P": (3.03, 3.41),
}
LINE = {
    "N": (0.47, 0.63),
    "R": (1.35, 1.51),
    "C": (1.95, 2.11),
    "Q": (2.62, 2.78),
    "P": (3.50, 3.66),
}
# the li track of the channel between the pad row and the PMOS columns, and the top of the stubs
# that rise from a pad to a landing on the C level
TRACK = (snap(PAD_LI_Y[1] + LI_SPACE), snap(PAD_LI_Y[1] + LI_SPACE + LI))
STUB_TOP = snap(LANDING["C"][1] + MCON)


@dataclass
class Shapes:
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, box):
        self.boxes.append((layer, box))
        return box

    def on(self, layer):
        return [box for shape_layer, box in self.boxes if shape_layer == layer]


@dataclass
class Finger:
    """One device's diffusion height and its licon rows."""
    bottom: float
    top: float


@dataclass
class Pad:
    """A poly contact of two licons in the pad row, with its li and npc."""
    net: str
    cut: float

    @property
    def cuts(self):
        return [self.cut, snap(self.cut + CUT + CUT_SPACE)]

    @property
    def poly(self):
        return Box(snap(self.cut - rule("poly_licon_enclosure")), PAD_POLY_Y[0],
                   snap(self.cut + PAIR + rule("poly_licon_enclosure")), PAD_POLY_Y[1])

    @property
    def li(self):
        return Box(snap(self.cut - rule("li_licon_enclosure_end")), PAD_LI_Y[0],
                   snap(self.cut + PAIR + rule("li_licon_enclosure_end")), PAD_LI_Y[1])

    @property
    def npc(self):
        return Box(snap(self.cut - rule("npc_polycon_enclosure")), NPC_Y[0],
                   snap(self.cut + PAIR + rule("npc_polycon_enclosure")), NPC_Y[1])


def pad_from_li(net, left):
    return Pad(net, snap(left + rule("li_licon_enclosure_end")))


def pad_from_poly(net, left):
    return Pad(net, snap(left + rule("poly_licon_enclosure")))


def _after(*lows):
    return snap(max(lows))


class Plan:
    """Columns, pads and li crossings of the pad row, left to right."""

    def __init__(self, devices):
        self.x = {}
        self.pads = {}
        # li columns that join an N drain to its P drain through the pad row, by name, at their centre
        self.crossings = {}
        half = LI / 2
        poly_in = rule("poly_licon_enclosure")
        li_out = rule("li_licon_enclosure_end")
        x = self.x

        # clock inverter at the left edge, CKB crossing beside it
        x["clk"] = snap(template.EDGE_DIFF + END)
        self.crossings["CKB"] = snap(x["clk"] - COLUMN)
        self.pads["CLK"] = pad_from_li("CLK", self.crossings["CKB"] + half + LI_SPACE)

        # output stage and the slave keeper, Q crossing before them and one S2 pad over both S2 gates
        x["out"] = _after(x["clk"] + GATE + BREAK, self.pads["CLK"].li.right + LI_SPACE + half + COLUMN,
                          self.pads["CLK"].poly.right + POLY_SPACE)
        self.crossings["Q"] = snap(x["out"] - COLUMN)
        x["ksd"] = snap(x["out"] + GATE + devices.shared("out", "keep"))
        self.pads["S2"] = pad_from_li("S2", self.crossings["Q"] + half + LI_SPACE)
        x["ksc"] = _after(x["ksd"] + GATE + OPEN, self.pads["S2"].poly.right + POLY_SPACE)

        # S1 crosses beside the keeper, CKB pad after it, then pass_m between its two crossings
        self.crossings["S1a"] = snap(x["ksc"] + GATE + COLUMN)
        self.pads["CKBa"] = pad_from_li("CKB", self.crossings["S1a"] + half + LI_SPACE)
        x["pm"] = _after(x["ksc"] + GATE + BREAK, self.pads["CKBa"].li.right + LI_SPACE + half + COLUMN)
        self.crossings["S2a"] = snap(x["pm"] - COLUMN)
        self.crossings["MAa"] = snap(x["pm"] + GATE + COLUMN)
        self.pads["CKa"] = pad_from_li("CK", _after(self.crossings["MAa"] + half + LI_SPACE,
                                                    x["pm"] + GATE + POLY_SPACE - poly_in + li_out))

        # phase inverter, its CK drain rising into the CK pad of pass_s and the master keeper
        self.pads["CKBb"] = pad_from_li("CKB", self.pads["CKa"].li.right + LI_SPACE)
        x["ph"] = _after(x["pm"] + GATE + BREAK, self.pads["CKBb"].li.right + LI_SPACE + half - GATE - COLUMN,
                         self.pads["CKBb"].poly.right - GATE)
        self.crossings["CK"] = snap(x["ph"] + GATE + COLUMN)
        self.pads["CKb"] = pad_from_poly("CK", x["ph"] + GATE + POLY_SPACE)
        x["ps"] = _after(x["ph"] + GATE + BREAK, self.pads["CKb"].li.right + LI_SPACE + half + COLUMN)
        self.crossings["S1b"] = snap(x["ps"] - COLUMN)
        x["kmc"] = snap(x["ps"] + GATE + devices.shared("pass", "keep"))
        self.crossings["MAb"] = snap((x["ps"] + GATE + x["kmc"]) / 2)
        x["kmd"] = snap(x["kmc"] + GATE + OPEN)
        self.pads["MB"] = pad_from_li("MB", _after(self.crossings["MAb"] + half + LI_SPACE,
                                                   x["kmd"] + poly_in - li_out))

        # the NAND pair packed under MA, RESET_B and S1 pads; RESET_B's pad covers both of its gates
        reset = pad_from_li("RESET_B", self.pads["MB"].li.right + 2 * LI_SPACE + PAD_LI)
        x["nmr"] = snap(reset.poly.left + (reset.poly.width - 2 * GATE - INNER) / 2)
        x["nmd"] = _after(x["kmd"] + GATE + BREAK, x["nmr"] - GATE - INNER)
        x["nmr"] = snap(x["nmd"] + GATE + INNER)
        x["nsr"] = snap(x["nmr"] + GATE + INNER)
        centre = (x["nmr"] + x["nsr"] + GATE) / 2
        self.pads["RESET_B"] = Pad("RESET_B", snap(centre - PAIR / 2))
        self.pads["MA"] = pad_from_li("MA", self.pads["RESET_B"].li.left - LI_SPACE - PAD_LI)
        self.pads["S1"] = pad_from_li("S1", self.pads["RESET_B"].li.right + LI_SPACE)
        x["nsd"] = snap(x["nsr"] + GATE + INNER)
        # S1's stub rises at the pad's right end, clear of RESET_B's pad, and S2's N drain rises in met1 beside it
        self.s1_stub = snap(self.pads["RESET_B"].li.right + LI_SPACE + half)
        landing = rule("mcon_size") / 2 + rule("met1_mcon_enclosure")
        self.s2_riser = _after(self.s1_stub + 2 * landing + rule("met1_space"), x["nsd"] + GATE + COLUMN)
        self.right = _after(self.s2_riser + landing + template.EDGE_MET1,
                            self.pads["S1"].npc.right + rule("npc_space") / 2,
                            self.pads["S1"].li.right + template.EDGE_LI)


def finger(side, w):
    """A finger of width w at the top of its band, as high as its licon column's li allows."""
    count = cuts_that_fit(w, CUT, CUT_SPACE, rule("diff_licon_enclosure"))
    reach = snap(rule("li_licon_enclosure_end") - (w - count * CUT - (count - 1) * CUT_SPACE) / 2)
    if side == "n":
        top = min(template.NDIFF_TOP, snap(PAD_LI_Y[0] - LI_SPACE - reach))
    else:
        top = min(template.PDIFF_TOP, snap(HEIGHT - LI / 2 - LI_SPACE - reach))
    return Finger(snap(top - w), top)


def column_bottom(side, w):
    """Lower end of the li over a terminal's licons."""
    span = finger(side, w)
    return snap(licon_rows(span.bottom, span.top)[0] - rule("li_licon_enclosure_end"))


class Devices:
    """Finger heights of every role, NMOS at the top of its band and PMOS at the top of its own."""

    def __init__(self, cell):
        self.cell = cell
        self.n = {}
        self.p = {}
        for role in dict.fromkeys(ROLES.values()):
            for side in ("n", "p"):
                device = cell.devices[f"{role}.{side}fet"]
                if device.fingers != 1 or abs(device.l - GATE) > EPSILON:
                    raise LayoutError(f"{cell.name}: {role}.{side}fet is drawn as one finger of l = {GATE} um, "
                                      f"not {device.fingers} x {device.l}")
                count = cuts_that_fit(device.w, CUT, CUT_SPACE, rule("diff_licon_enclosure"))
                if count < 2:
                    raise LayoutError(f"{cell.name}: {role}.{side}fet w = {device.w} um holds {count} licon per "
                                      f"terminal, and every terminal needs two (at least {CONTACTED} um)")
                widest = self.widest(role, side)
                if device.w > widest + EPSILON:
                    raise LayoutError(f"{cell.name}: {role}.{side}fet w = {device.w} um is wider than the "
                                      f"{widest} um that the divider draws for this role")
                (self.n if side == "n" else self.p)[role] = finger(side, device.w)

    @staticmethod
    def widest(role, side):
        """The widest finger of a role that the floorplan holds."""
        if side == "n":
            limit = template.NFINGER_MAX
        elif role in STUBBED:
            # licons of these columns stay clear of the S1 and S2 stubs that rise from their pads below
            limit = template.PFINGER_MAX
            while column_bottom("p", limit) < STUB_TOP + LI_SPACE - EPSILON:
                limit = snap(limit - template.GRID)
        elif role in JOINED:
            limit = snap(template.PDIFF_TOP - JOIN_Y[1] - rule("poly_diff_space"))
        else:
            limit = template.PFINGER_MAX
        return limit

    def shared(self, one, other):
        """Length of a contacted terminal that two roles share. Where their fingers differ in width on
        either side, the diffusion steps in the middle and each gate keeps its full overhang."""
        if all(abs(getattr(self, side)[one].top - getattr(self, side)[other].top) < EPSILON
               and abs(getattr(self, side)[one].bottom - getattr(self, side)[other].bottom) < EPSILON
               for side in ("n", "p")):
            return INNER
        return snap(max(INNER, 2 * rule("diff_gate_extension")))

    def finger(self, side, column):
        return (self.n if side == "n" else self.p)[ROLES[column]]


def licon_rows(bottom, top):
    count = cuts_that_fit(top - bottom, CUT, CUT_SPACE, rule("diff_licon_enclosure"))
    return cut_edges(bottom, top - bottom, count, CUT, CUT_SPACE, rule("diff_licon_enclosure"))


class Layout:
    """Every shape of the cell, by layer, with the li columns of each terminal by side and net."""

    def __init__(self, cell, width):
        self.cell = cell
        self.width = width
        self.devices = Devices(cell)
        self.plan = Plan(self.devices)
        self.shapes = Shapes()
        self.columns = {}
        self._diffusion()
        self._poly()
        self._routes()

    def add(self, layer, box):
        return self.shapes.add(layer, box)

    # diffusion, licons and the li columns of the terminals
    def _diffusion(self):
        x = self.plan.x
        li_end = rule("li_licon_enclosure_end")
        for side, chains in CHAINS.items():
            for chain in chains:
                names = chain[1::2]
                terminals = chain[0::2]
                fingers = [self.devices.finger(side, name) for name in names]
                # each device's box runs to the middle of a shared terminal, to the end of an outer one
                for index, name in enumerate(names):
                    left = x[name] - END if index == 0 else (x[names[index - 1]] + GATE + x[name]) / 2
                    right = (x[name] + GATE + END if index == len(names) - 1
                             else (x[name] + GATE + x[names[index + 1]]) / 2)
                    finger = fingers[index]
                    self.add(layers.DIFF, Box(snap(left), finger.bottom, snap(right), finger.top))
                for index, net in enumerate(terminals):
                    if net is None:
                        continue
                    if index == 0:
                        centre, span = x[names[0]] - COLUMN, fingers[0]
                    elif index == len(names):
                        centre, span = x[names[-1]] + GATE + COLUMN, fingers[-1]
                    else:
                        centre = (x[names[index - 1]] + GATE + x[names[index]]) / 2
                        one, other = fingers[index - 1], fingers[index]
                        span = Finger(max(one.bottom, other.bottom), min(one.top, other.top))
                    ys = licon_rows(span.bottom, span.top)
                    left = snap(centre - CUT / 2)
                    for y in ys:
                        self.add(layers.LICON, Box(left, y, snap(left + CUT), snap(y + CUT)))
                    strip = Box(snap(centre - LI / 2), snap(ys[0] - li_end), snap(centre + LI / 2),
                                snap(ys[-1] + CUT + li_end))
                    if net == RAILS[side]:
                        strip = strip.union(Box(strip.left, 0.0 if side == "n" else strip.bottom, strip.right,
                                                strip.top if side == "n" else HEIGHT))
                    self.columns.setdefault((side, net), []).append(self.add(layers.LI, strip))

    def column(self, side, x):
        """The li column of a terminal whose centre is x."""
        for (column_side, _), boxes in self.columns.items():
            for box in boxes:
                if column_side == side and abs(box.center_x - x) < EPSILON:
                    return box
        raise LayoutError(f"{self.cell.name}: no {side.upper()} terminal column at x = {x}")

    # gates, pads, the strips that join N gates along the pad row and the P gates above it
    def _poly(self):
        x = self.plan.x
        pads = self.plan.pads
        for name in ROLES:
            n, p = self.devices.finger("n", name), self.devices.finger("p", name)
            bottom = snap(n.bottom - rule("poly_endcap"))
            top = snap(p.top + rule("poly_endcap"))
            if GATES[name][0] == GATES[name][1]:
                self.add(layers.POLY, Box(x[name], bottom, snap(x[name] + GATE), top))
            else:
                self.add(layers.POLY, Box(x[name], bottom, snap(x[name] + GATE), PAD_POLY_Y[1]))
                self.add(layers.POLY, Box(x[name], JOIN_Y[0], snap(x[name] + GATE), top))

        # each pad and the gates that it drives along the row
        served = {"CLK": ["clk"], "S2": ["out", "ksd"], "CKBa": ["ksc", "pm"], "CKa": [], "CKBb": ["ph"],
                  "CKb": ["ps", "kmc"], "MB": ["kmd"], "MA": ["nmd"], "RESET_B": ["nmr", "nsr"], "S1": ["nsd"]}
        for key, pad in pads.items():
            span = pad.poly
            for name in served[key]:
                span = span.union(Box(x[name], PAD_POLY_Y[0], snap(x[name] + GATE), PAD_POLY_Y[1]))
            self.add(layers.POLY, span)
            for left in pad.cuts:
                self.add(layers.LICON, Box(left, ROW[0], snap(left + CUT), ROW[1]))
            self.add(layers.LI, pad.li)
        npc = []
        for pad in sorted(pads.values(), key=lambda pad: pad.cut):
            box = pad.npc
            if npc and box.left - npc[-1].right < rule("npc_space") - EPSILON:
                npc[-1] = npc[-1].union(box)
            else:
                npc.append(box)
        for box in npc:
            self.add(layers.NPC, box)

        # P gates of the clock columns: pass_m and the slave keeper down to the CK pad, pass_s and
        # the master keeper across to the phase inverter
        drop = pads["CKa"].poly.left
        self.add(layers.POLY, Box(x["ksc"], JOIN_Y[0], snap(drop + rule("poly_width")), JOIN_Y[1]))
        self.add(layers.POLY, Box(drop, PAD_POLY_Y[1], snap(drop + rule("poly_width")), JOIN_Y[1]))
        self.add(layers.POLY, Box(x["ph"], JOIN_Y[0], snap(x["kmc"] + GATE), JOIN_Y[1]))

    # li and met1
    def li(self, left, bottom, right, top):
        return self.add(layers.LI, Box(snap(left), snap(bottom), snap(right), snap(top)))

    def met1(self, left, bottom, right, top):
        return self.add(layers.MET1, Box(snap(left), snap(bottom), snap(right), snap(top)))

    def landing(self, x, level):
        """Two mcons one above the other, centred on x, with their met1; the li below must hold them."""
        met1 = []
        for y in LANDING[level]:
            self.add(layers.MCON, Box(snap(x - MCON / 2), y, snap(x + MCON / 2), snap(y + MCON)))
        side, end = rule("met1_mcon_enclosure"), rule("met1_mcon_enclosure_end")
        low, high = LANDING[level][0], snap(LANDING[level][1] + MCON)
        return self.met1(x - MCON / 2 - side, low - end, x + MCON / 2 + side, high + end)

    def pad_landing(self, pad):
        """Two mcons side by side on a pad's li, with their met1."""
        left = snap(pad.li.left + (PAD_LI - MCON_PAIR) / 2)
        bottom = snap((PAD_LI_Y[0] + PAD_LI_Y[1] - MCON) / 2)
        for x in (left, snap(left + MCON_PAIR - MCON)):
            self.add(layers.MCON, Box(x, bottom, snap(x + MCON), snap(bottom + MCON)))
        side, end = rule("met1_mcon_enclosure"), rule("met1_mcon_enclosure_end")
        return self.met1(left - end, bottom - side, left + MCON_PAIR + end, bottom + MCON + side)

    def line(self, level, left, right):
        return self.met1(left, LINE[level][0], right, LINE[level][1])

    def crossing(self, x):
        """An N terminal's li column carried up through the pad row to its P terminal."""
        n, p = self.column("n", x), self.column("p", x)
        return self.li(n.left, n.bottom, n.right, p.top)

    def own_pad(self, x, pad):
        """An N and a P terminal column joined through the li of the pad beside them."""
        n, p = self.column("n", x), self.column("p", x)
        self.li(n.left, n.bottom, n.right, PAD_LI_Y[0])
        self.li(p.left, PAD_LI_Y[1], p.right, p.top)
        self.li(min(n.left, pad.li.left), PAD_LI_Y[0], max(n.right, pad.li.right), PAD_LI_Y[1])

    def stub(self, x, bottom, top):
        return self.li(x - LI / 2, bottom, x + LI / 2, top)

    def _routes(self):
        plan, x, pads, crossing = self.plan, self.plan.x, self.plan.pads, self.plan.crossings
        half = LI / 2
        landing = MCON / 2 + rule("met1_mcon_enclosure")
        c_top = STUB_TOP

        # CKB: from the clock inverter's crossing along the N level to both CKB pads
        self.crossing(crossing["CKB"])
        self.landing(crossing["CKB"], "N")
        ends = []
        for key in ("CKBa", "CKBb"):
            pad_met1 = self.pad_landing(pads[key])
            self.met1(pad_met1.left, LINE["N"][0], snap(pad_met1.left + rule("met1_width")), pad_met1.top)
            ends.append(pad_met1.left + rule("met1_width"))
        self.line("N", crossing["CKB"], max(ends))

        # CK: the phase inverter's drain rises into the CK pad of its two gates, and a channel track
        # carries it back to the CK pad of the slave keeper and pass_m
        self.own_pad(crossing["CK"], pads["CKb"])
        rise = snap(max(pads["CKa"].li.left + half, crossing["MAa"] + 2 * half + LI_SPACE))
        self.stub(rise, PAD_LI_Y[1], TRACK[1])
        self.li(rise - half, TRACK[0], crossing["CK"] + half, TRACK[1])

        # S2: pad up to the C level, across to pass_m's crossing, then along the P level to the NAND
        self.crossing(crossing["S2a"])
        rise = snap(pads["S2"].li.center_x)
        self.stub(rise, PAD_LI_Y[1], c_top)
        self.landing(rise, "C")
        self.line("C", rise, crossing["S2a"])
        self.landing(crossing["S2a"], "C")
        self.landing(crossing["S2a"], "P")
        inner = snap((x["nsr"] + GATE + x["nsd"]) / 2)
        column = self.column("p", inner)
        self.li(column.left, min(column.bottom, LANDING["P"][0]), column.right, column.top)
        self.landing(inner, "P")
        drain = snap(x["nsd"] + GATE + COLUMN)
        self.landing(drain, "N")
        self.met1(plan.s2_riser - landing, LANDING["N"][0] - rule("met1_mcon_enclosure_end"),
                  plan.s2_riser + landing, LINE["P"][1])
        self.met1(drain - landing, LINE["N"][0], plan.s2_riser, LINE["N"][1] + 0.2)
        self.line("P", crossing["S2a"], plan.s2_riser)

        # S1: both crossings on the Q level, down to the C level at the S1 pad's stub
        for key in ("S1a", "S1b"):
            self.crossing(crossing[key])
            self.landing(crossing[key], "Q")
        self.line("Q", crossing["S1a"], plan.s1_stub)
        self.stub(plan.s1_stub, PAD_LI_Y[1], c_top)
        stub_met1 = self.landing(plan.s1_stub, "C")
        self.met1(stub_met1.left, stub_met1.top, stub_met1.right, LINE["Q"][1])

        # MA: both crossings on the C level, down to the MA pad
        for key in ("MAa", "MAb"):
            self.crossing(crossing[key])
            self.landing(crossing[key], "C")
        pad_met1 = self.pad_landing(pads["MA"])
        drop = snap(pad_met1.left + rule("met1_width"))
        self.met1(pad_met1.left, pad_met1.bottom, drop, LINE["C"][1])
        self.line("C", crossing["MAa"], drop)

        # MB: pad to the N drain in met1, and the P drain along the channel track to the pad's stub
        pad_met1 = self.pad_landing(pads["MB"])
        n_drain = snap(x["nmd"] - COLUMN)
        self.landing(n_drain, "N")
        self.met1(pad_met1.left, LINE["N"][0], snap(pad_met1.left + rule("met1_width")), pad_met1.top)
        self.line("N", pad_met1.left, n_drain)
        p_drain = snap(x["nmd"] + GATE + (x["nmr"] - x["nmd"] - GATE) / 2)
        column = self.column("p", p_drain)
        self.li(column.left, TRACK[0], column.right, column.top)
        rise = snap(max(pads["MB"].li.left + half, crossing["MAb"] + 2 * half + LI_SPACE))
        self.stub(rise, PAD_LI_Y[1], TRACK[1])
        self.li(rise - half, TRACK[0], p_drain + half, TRACK[1])

        # Q
        self.crossing(crossing["Q"])
        self._pins()

    def _pins(self):
        """Labels on track crossings, each where a router's mcon lies inside the pin and its met1 keeps
        the met1 spacing from the cell's own (design review U5)."""
        half_mcon = MCON / 2
        reach = half_mcon + rule("met1_mcon_enclosure")
        metal = self.shapes.on(layers.MET1)

        def clear(x, y):
            via = Box(x - reach, y - reach, x + reach, y + reach)
            return all(spacing(via, box) >= rule("met1_space") - EPSILON for box in metal)

        row_y = min(template.PIN_TRACKS_Y, key=lambda y: abs(y - (PAD_LI_Y[0] + PAD_LI_Y[1]) / 2))
        tracks = [template.track_x(i) for i in range(round(self.width / template.TRACK_X_PITCH))]
        for name in ("CLK", "RESET_B"):
            pad = self.plan.pads[name]
            spots = [x for x in tracks
                     if pad.li.left + half_mcon <= x + EPSILON and x <= pad.li.right - half_mcon + EPSILON
                     and clear(x, row_y)]
            if not spots:
                raise LayoutError(f"{self.cell.name}: no track crossing on the {name} pad leaves room for a via")
            x = min(spots, key=lambda value: abs(value - pad.li.center_x))
            self.li(x - LI / 2, PAD_LI_Y[0], x + LI / 2, row_y + half_mcon)
            self.shapes.labels.append((layers.LI_LABEL, name, x, row_y))

        # Q on its crossing, on a track as near the middle of the band as leaves room
        column = self.column("n", self.plan.crossings["Q"])
        spots = [(x, y) for x in tracks for y in template.PIN_TRACKS_Y
                 if abs(x - column.center_x) <= LI / 2 - half_mcon + EPSILON and clear(x, y)]
        if not spots:
            raise LayoutError(f"{self.cell.name}: no track crossing on Q's column leaves room for a via")
        x, y = min(spots, key=lambda spot: abs(spot[1] - HEIGHT / 2))
        self.shapes.labels.append((layers.LI_LABEL, "Q", x, y))

def draw(cell, out):
    if not cell.landings:
        raise LayoutError(f"{cell.name}: the divider always draws landings on its pins, so its cell file "
                          f"must say landings = true")
    frame = Frame(cell.name, cell.sites)
    layout = Layout(cell, frame.width)
    if layout.plan.right > frame.width + EPSILON:
        raise LayoutError(f"{cell.name}: the drawing needs {layout.plan.right:.3f} um, "
                          f"{cell.sites} sites give {frame.width}")
    frame.boundary()
    frame.rails()
    frame.wells()
    frame.body_labels()
    for layer, box in layout.shapes.boxes:
        frame.box(layer, box)
    for layer, text, x, y in layout.shapes.labels:
        frame.label(layer, text, x, y)
    return frame.write(out)

