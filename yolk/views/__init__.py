"""Schematic, Verilog and LEF views of the cells."""

import os
import tempfile
from pathlib import Path

from yolk.cellspec import CELLS, load_cell
from yolk.template import SITE
from yolk.views import lef, schematic, verilog


def commit(files):
    """Write a set of files so that either all of them change or none."""
    temporary = {}
    try:
        for path, text in files.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
            temporary[path] = Path(name)
            with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
                stream.write(text)
            os.chmod(name, 0o644)
    except BaseException:
        for name in temporary.values():
            name.unlink(missing_ok=True)
        raise

    for path, name in temporary.items():
        os.replace(name, path)


def _specs(cells, folder):
    names = list(cells)
    if not names:
        raise ValueError("no cell named to write views for")
    return [load_cell(name, folder) for name in names]


def _lef_files(specs, out, gds):
    files = {out / "lef" / f"{SITE}.lef": lef.site_text()}
    for cell in specs:
        files[out / "lef" / f"{cell.name}.lef"] = lef.text(cell, Path(gds) / f"{cell.name}.gds")
    return files


def write_lef(cells, out, folder=CELLS, gds=lef.GDS):
    """Write out/lef/CELL.lef for each cell and out/lef/yolk12t.lef."""
    out = Path(out)
    commit(_lef_files(_specs(cells, folder), out, gds))


def write_views(cells, out, folder=CELLS, gds=lef.GDS, liberty=None):
    """Write the schematic and LEF of each cell and the site LEF, and with a tt Liberty the Verilog too.

    The Verilog waits for the Liberty because its specify delays come from
    there, and the Liberty from the extracted layout.
    """
    out = Path(out)
    specs = _specs(cells, folder)
    files = {}
    library = verilog.read_library(liberty) if liberty else None
    for cell in specs:
        files[out / "schematics" / f"{cell.name}.spice"] = schematic.text(cell)
        if liberty:
            files[out / "verilog" / f"{cell.name}.v"] = verilog.text(cell, library, liberty)
    files.update(_lef_files(specs, out, gds))
    commit(files)
