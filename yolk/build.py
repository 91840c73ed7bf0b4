"""Build the library: layouts into build/gds, views into build/, and with --commit into the repository."""

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

from yolk import ROOT, cells
from yolk.cellspec import CELLS, CellError, load_cell
from yolk.views import write_views
from yolk.views.verilog import LIBERTY, VerilogError

BUILD = ROOT / "build"
VIEWS = ("schematics", "verilog", "lef")


def names(folder=CELLS):
    found = sorted(path.stem for path in folder.glob("*.toml"))
    if not found:
        raise CellError(f"{folder}: no cell description")
    return found


def build(selected, commit=False, folder=CELLS, out=BUILD, root=ROOT, liberty=None):
    """Every description is read and every cell drawn before any GDS moves into out/gds, so a bad
    description or a cell that cannot be drawn writes nothing."""
    specs = [load_cell(name, folder) for name in selected]
    out.mkdir(parents=True, exist_ok=True)
    try:
        with tempfile.TemporaryDirectory(dir=out, prefix=".gds.") as drawing:
            for cell in specs:
                cells.draw(cell, Path(drawing) / f"{cell.name}.gds")
            (out / "gds").mkdir(exist_ok=True)
            for cell in specs:
                os.replace(Path(drawing) / f"{cell.name}.gds", out / "gds" / f"{cell.name}.gds")
    except BaseException:
        if not any(out.iterdir()):
            out.rmdir()
        raise
    # the LEF names the GDS that it was read from, so the views come from out/gds
    write_views([cell.name for cell in specs], out, folder=folder, gds=out / "gds", liberty=liberty)
    if commit:
        for view in VIEWS if liberty else tuple(view for view in VIEWS if view != "verilog"):
            (root / view).mkdir(parents=True, exist_ok=True)
            for cell in specs:
                for path in (out / view).glob(f"{cell.name}.*"):
                    shutil.copyfile(path, root / view / path.name)
        shutil.copyfile(out / "lef" / "yolk12t.lef", root / "lef" / "yolk12t.lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolk.build", description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cells/*.toml)")
    parser.add_argument("--commit", action="store_true", help="refresh the committed views too")
    parser.add_argument("--verilog", action="store_true",
                        help=f"write the Verilog too, with specify delays from {LIBERTY.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        build(args.cells or names(), args.commit, liberty=LIBERTY if args.verilog else None)
    except (CellError, VerilogError, ValueError, OSError) as error:
        print(f"yolk.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
