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
