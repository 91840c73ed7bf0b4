"""Drawn-layer checks of rules that neither of the kit's decks holds as drawn."""

from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    pass


def gds_files(folder):
    """The built GDS files of a folder, which must hold at least one."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"{folder}: no such folder of built GDS")
    files = sorted(folder.glob("*.gds"))
    if not files:
        raise CheckError(f"{folder}: holds no GDS")
    return files


def read_cell(path):
    """The layout of one built cell and its one top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read it: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: holds {len(tops)} top cells, not one")
    return layout, tops[0]
