"""The Yolk PCell library: Fet, Tap and ViaStack, drawn in klayout.db."""

import klayout.db as db

from yolk.pcells.fet import Fet, FetGeometry
from yolk.pcells.shapes import PCellError
from yolk.pcells.tap import Tap, TapGeometry
from yolk.pcells.viastack import ViaStack, ViaStackGeometry

LIBRARY = "Yolk"
DBU = 0.001


class YolkLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Yolk cell library PCells"
        self.layout().dbu = DBU
        self.layout().register_pcell("Fet", Fet())
        self.layout().register_pcell("Tap", Tap())
        self.layout().register_pcell("ViaStack", ViaStack())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = db.Library.library_by_name(LIBRARY) or YolkLibrary()
    return _library


CHECKS = {"Fet": FetGeometry, "Tap": TapGeometry, "ViaStack": ViaStackGeometry}


def place(layout, cell, name, params, x=0.0, y=0.0, mirrored=False):
    """Instantiate a Yolk PCell at (x, y) um after checking its parameters, mirrored in x if asked.

    KLayout swallows exceptions raised while a PCell is produced and draws an
    empty variant instead, so every parameter set is checked here first.
    """
    geometry = CHECKS[name](**params)
    library()
    variant = layout.create_cell(name, LIBRARY, params)
    if variant is None:
        raise PCellError(f"the {LIBRARY} library has no PCell {name}")
    move = db.DTrans(db.DTrans.M90, x, y) if mirrored else db.DTrans(x, y)
    cell.insert(db.DCellInstArray(variant.cell_index(), move))
    return geometry
