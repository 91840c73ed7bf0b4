"""Cell families: ports, device roles, logic function and transistor topology."""

from dataclasses import dataclass

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# model of each device role that a cell file can size; a staged family names
# its roles STAGE.nfet and STAGE.pfet
MODELS = {
    "nfet": NFET,
    "pfet": PFET,
}


def model(role):
    return MODELS[role.rsplit(".", 1)[-1]]

# supply ports, with their use in LEF and Liberty
SUPPLIES = {
    "VPWR": "power",
    "VGND": "ground",
    "VPB": "power",
    "VNB": "ground",
}
ROW_SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class Transistor:
    name: str
    role: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Family:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    supplies: tuple[str, ...]
    # output -> Boolean function of the inputs, in Liberty syntax
    function: dict[str, str]
    transistors: tuple[Transistor, ...]
    lef_class: str
    # stages that share one gate length, and its least and greatest value in um
    long_stages: tuple[str, ...] = ()
    long_length: tuple[float, float] | None = None
    # stage pairs drawn on one diffusion, which share a source and so need equal widths
    shared: tuple[tuple[str, str], ...] = ()
    # a flip-flop's state, as Liberty's ff group states it: clocked_on, next_state, clear
    flop: dict[str, str] | None = None

    @property
    def ports(self):
        return self.inputs + self.outputs + self.supplies

    @property
    def signals(self):
        return self.inputs + self.outputs

    @property
    def roles(self):
        return tuple(dict.fromkeys(t.role for t in self.transistors))

    @property
    def tables(self):
        """The cell file's tables: a device role, or a stage that holds nfet and pfet."""
        return tuple(dict.fromkeys(role.split(".")[0] for role in self.roles))

    @property
    def stages(self):
        return tuple(table for table in self.tables if table.startswith("stage"))

    def direction(self, port):
        if port in self.inputs:
            return "input"
        if port in self.outputs:
            return "output"
        if port in self.supplies:
            return "inout"
        raise KeyError(f"family {self.name} has no port {port}")


FAMILIES = {
    family.name: family
    for family in (
        Family(
            name="inverter",
            inputs=("A",),
            outputs=("Y",),
            supplies=ROW_SUPPLIES,
            function={"Y": "!A"},
            transistors=(
                Transistor("XN", "nfet", "Y", "A", "VGND", "VNB"),
                Transistor("XP", "pfet", "Y", "A", "VPWR", "VPB"),
            ),
            lef_class="CORE",
        ),
        Family(
            name="buffer",
            inputs=("A",),
            outputs=("X",),
            supplies=ROW_SUPPLIES,
            function={"X": "A"},
            transistors=(
                Transistor("XN1", "stage1.nfet", "S1", "A", "VGND", "VNB"),
                Transistor("XP1", "stage1.pfet", "S1", "A", "VPWR", "VPB"),
                Transistor("XN2", "stage2.nfet", "X", "S1", "VGND", "VNB"),
                Transistor("XP2", "stage2.pfet", "X", "S1", "VPWR", "VPB"),
            ),
            lef_class="CORE",
        ),
        # The inner pair's long gates set the delay (design review R4). Stage 1 is
        # drawn mirrored against stage 2 and stage 3 against stage 4.
        Family(
            name="delay",
            inputs=("A",),
            outputs=("X",),
            supplies=ROW_SUPPLIES,
            function={"X": "A"},
            transistors=(
                Transistor("XN1", "stage1.nfet", "S1", "A", "VGND", "VNB"),
                Transistor("XP1", "stage1.pfet", "S1", "A", "VPWR", "VPB"),
                Transistor("XN2", "stage2.nfet", "S2", "S1", "VGND", "VNB"),
                Transistor("XP2", "stage2.pfet", "S2", "S1", "VPWR", "VPB"),
                Transistor("XN3", "stage3.nfet", "S3", "S2", "VGND", "VNB"),
                Transistor("XP3", "stage3.pfet", "S3", "S2", "VPWR", "VPB"),
                Transistor("XN4", "stage4.nfet", "X", "S3", "VGND", "VNB"),
                Transistor("XP4", "stage4.pfet", "X", "S3", "VPWR", "VPB"),
            ),
            lef_class="CORE",
            long_stages=("stage2", "stage3"),
            long_length=(0.6, 0.8),
            shared=(("stage1", "stage2"), ("stage3", "stage4")),
        ),
        # HI and LO hold each other's gate, so no gate meets a rail. The
        # diode-connected pull-up lifts HI out of the second state (HI low, LO
        # high), where both other devices are off (design review U1).
        Family(
            name="tie",
            inputs=(),
            outputs=("HI", "LO"),
            supplies=ROW_SUPPLIES,
            function={"HI": "1", "LO": "0"},
            transistors=(
                Transistor("XP", "pfet", "HI", "LO", "VPWR", "VPB"),
                Transistor("XN", "nfet", "LO", "HI", "VGND", "VNB"),
                Transistor("XU", "pull.pfet", "HI", "HI", "VPWR", "VPB"),
            ),
            lef_class="CORE",
        ),
        # Master-slave flop with Q's inverse fed back, so Q toggles on every rising CLK. CKB and
        # CK are both buffered in the cell, so that a slow CLK edge gives neither latch a long
        # window in which both pass. The slave takes the master's storage node MA, which the
        # master's keeper holds low through a reset while CLK is high, so releasing RESET_B
        # with CLK high leaves Q low until the next rising edge.
        Family(
            name="divider",
            inputs=("CLK", "RESET_B"),
            outputs=("Q",),
            supplies=ROW_SUPPLIES,
            function={"Q": "IQ"},
            transistors=(
                # clock phases
                Transistor("XN1", "clock.nfet", "CKB", "CLK", "VGND", "VNB"),
                Transistor("XP1", "clock.pfet", "CKB", "CLK", "VPWR", "VPB"),
                Transistor("XN2", "phase.nfet", "CK", "CKB", "VGND", "VNB"),
                Transistor("XP2", "phase.pfet", "CK", "CKB", "VPWR", "VPB"),
                # master: passes S2 while CLK is low
                Transistor("XN3", "pass.nfet", "MA", "CKB", "S2", "VNB"),
                Transistor("XP3", "pass.pfet", "MA", "CK", "S2", "VPB"),
                Transistor("XN4", "nand.nfet", "MB", "MA", "N1", "VNB"),
                Transistor("XN5", "nand.nfet", "N1", "RESET_B", "VGND", "VNB"),
                Transistor("XP4", "nand.pfet", "MB", "MA", "VPWR", "VPB"),
                Transistor("XP5", "nand.pfet", "MB", "RESET_B", "VPWR", "VPB"),
                Transistor("XN6", "keep.nfet", "MA", "CK", "KN1", "VNB"),
                Transistor("XN7", "keep.nfet", "KN1", "MB", "VGND", "VNB"),
                Transistor("XP6", "keep.pfet", "MA", "CKB", "KP1", "VPB"),
                Transistor("XP7", "keep.pfet", "KP1", "MB", "VPWR", "VPB"),
                # slave: passes MA while CLK is high
                Transistor("XN8", "pass.nfet", "S1", "CK", "MA", "VNB"),
                Transistor("XP8", "pass.pfet", "S1", "CKB", "MA", "VPB"),
                Transistor("XN9", "nand.nfet", "S2", "S1", "N2", "VNB"),
                Transistor("XN10", "nand.nfet", "N2", "RESET_B", "VGND", "VNB"),
                Transistor("XP9", "nand.pfet", "S2", "S1", "VPWR", "VPB"),
                Transistor("XP10", "nand.pfet", "S2", "RESET_B", "VPWR", "VPB"),
                Transistor("XN11", "keep.nfet", "S1", "CKB", "KN2", "VNB"),
                Transistor("XN12", "keep.nfet", "KN2", "S2", "VGND", "VNB"),
                Transistor("XP11", "keep.pfet", "S1", "CK", "KP2", "VPB"),
                Transistor("XP12", "keep.pfet", "KP2", "S2", "VPWR", "VPB"),
                # output
                Transistor("XN13", "out.nfet", "Q", "S2", "VGND", "VNB"),
                Transistor("XP13", "out.pfet", "Q", "S2", "VPWR", "VPB"),
            ),
            lef_class="CORE",
            flop={"clocked_on": "CLK", "next_state": "IQN", "clear": "!RESET_B"},
        ),
        # Signoff treats ntap and ptap as wires, so the tap holds no device and
        # has no well ports of its own.
        Family(
            name="tap",
            inputs=(),
            outputs=(),
            supplies=("VPWR", "VGND"),
            function={},
            transistors=(),
            lef_class="CORE WELLTAP",
        ),
        Family(
            name="fill",
            inputs=(),
            outputs=(),
            supplies=ROW_SUPPLIES,
            function={},
            transistors=(),
            lef_class="CORE SPACER",
        ),
    )
}


def family(name):
    try:
        return FAMILIES[name]
    except KeyError:
        raise KeyError(f"no cell family {name!r}, known: {', '.join(sorted(FAMILIES))}") from None
