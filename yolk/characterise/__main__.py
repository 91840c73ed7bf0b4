"""python -m yolk.characterise: Liberty of every built cell at tt and ss into build/lib."""

import argparse
import shutil
import sys

from yolk import ROOT
from yolk.build import names
from yolk.cellspec import CellError, load_cell
from yolk.characterise import liberty
from yolk.characterise.decks import CORNERS
from yolk.characterise.run import RUNS, CharacteriseError, characterise_all
from yolk.characterise.tables import TableError
from yolk.views import commit

OUT = ROOT / "build" / "lib"


def library_name(corner):
    return f"yolk_{corner.library}.lib"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yolk.characterise", description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells (default: every cells/*.toml)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    parser.add_argument("--commit", action="store_true", help="copy the Liberty files into lib/ too")
    args = parser.parse_args(argv)
    try:
        cells = [load_cell(name) for name in (args.cells or names())]
        found = characterise_all(cells, CORNERS, args.jobs)
        files = {OUT / library_name(corner): liberty.text(corner, cells, found[corner.name]) for corner in CORNERS}
        times = ["cell corner ngspice_seconds"]
        times += [f"{figures.name} {corner} {figures.seconds:.1f}" for corner, cell_figures in found.items()
                  for figures in cell_figures]
        files[RUNS / "seconds.txt"] = "\n".join(times) + "\n"
        commit(files)
        if args.commit:
            (ROOT / "lib").mkdir(exist_ok=True)
            for corner in CORNERS:
                shutil.copyfile(OUT / library_name(corner), ROOT / "lib" / library_name(corner))
    except (CellError, CharacteriseError, TableError, liberty.LibertyError, ValueError, OSError) as error:
        print(f"yolk.characterise: {error}", file=sys.stderr)
        return 1
    print("\n".join(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
