"""Cell generators, one per family."""

from yolk.cells import buffer, delay, divider, fill, inverter, tap, tie

GENERATORS = {
    "divider": divider.draw,
    "inverter": inverter.draw,
    "buffer": buffer.draw,
    "delay": delay.draw,
    "tie": tie.draw,
    "tap": tap.draw,
    "fill": fill.draw,
}

# families of one stage, the only ones drawn with the output joint beside the input pad
BESIDE = ("inverter",)


def draw(cell, out):
    """Draw one cell (a yolk.cellspec.Cell) into the GDS file out."""
    try:
        generator = GENERATORS[cell.family]
    except KeyError:
        raise ValueError(f"{cell.name}: no generator for family {cell.family!r}") from None
    if cell.joint != "over" and cell.family not in BESIDE:
        raise ValueError(f"{cell.name}: joint = {cell.joint!r} is drawn for the {', '.join(BESIDE)} family only, "
                         f"not for {cell.family}")
    return generator(cell, out)
