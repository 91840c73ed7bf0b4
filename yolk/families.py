"""Cell families: ports, device roles, logic function and transistor topology."""

from dataclasses import dataclass

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# model of each device role that a cell file can size
MODELS = {
    "nfet": NFET,
    "pfet": PFET,
}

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

    @property
    def ports(self):
        return self.inputs + self.outputs + self.supplies

    @property
    def signals(self):
        return self.inputs + self.outputs

    @property
    def roles(self):
        return tuple(dict.fromkeys(t.role for t in self.transistors))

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
