"""Delay family: four inverting stages in two pairs, each pair on one diffusion, drawn by yolk.cells.stages."""

from yolk.cells import stages
from yolk.cells.stages import Stage
from yolk.families import FAMILIES


def draw(cell, out):
    family = FAMILIES[cell.family]
    chain = [Stage(name, cell.devices[f"{name}.nfet"], cell.devices[f"{name}.pfet"]) for name in family.stages]
    return stages.draw_pairs(cell, chain, family.inputs[0], family.outputs[0], out)
