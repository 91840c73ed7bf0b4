"""Inverter family: one nfet and one pfet on shared poly fingers, drawn as a single stage."""

from yolk.cells import stages
from yolk.cells.stages import Stage


def draw(cell, out):
    stage = Stage("the inverter", cell.devices["nfet"], cell.devices["pfet"])
    return stages.draw(cell, [stage], "A", "Y", out)
