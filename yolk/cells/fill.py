"""Fill family: rails, wells and implants only."""

from yolk.cells.frame import Frame


def draw(cell, out):
    frame = Frame(cell.name, cell.sites)
    frame.boundary()
    frame.rails()
    frame.wells()
    frame.body_labels()
    return frame.write(out)
