"""Cell generators, one per family."""

from yolk.cells import buffer, delay, fill, inverter, tap, tie

GENERATORS = {
    "inverter": inverter.draw,
    "buffer": buffer.draw,
    "delay": delay.draw,
    "tie": tie.draw,
    "tap": tap.draw,
    "fill": fill.draw,
}


def draw(cell, out):
    """Draw one cell (a yolk.cellspec.Cell) into the GDS file out."""
    try:
        generator = GENERATORS[cell.family]
    except KeyError:
        raise ValueError(f"{cell.name}: no generator for family {cell.family!r}") from None
    return generator(cell, out)
