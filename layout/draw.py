"""Core layout writer."""

import argparse
import importlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds"

# drawn cells and the module that draws each
CELLS = {"vco_pair": "layout.pair", "vco_varactor": "layout.varactor", "vco_bank": "layout.bank", "vco_tail": "layout.tail"}
DRAWN = ["vco_pair", "vco_varactor", "vco_bank", "vco_tail"]


def write(name, folder=OUTPUT):
    """Draw one cell and write it, with every cell below it, to folder/NAME.gds."""
    # imported here, so that --list serves make before the packages are installed
    import gdstk

    cell = importlib.import_module(CELLS[name]).draw()
    if cell.name != name:
        raise RuntimeError(f"{CELLS[name]}.draw() returned a cell named {cell.name!r}, not {name!r}")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the drawn core cells to GDS.")
    parser.add_argument("cells", nargs="*", help=f"cells to draw, of {', '.join(CELLS)} (default: every drawn cell)")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--list", action="store_true", help="print the drawn cells and stop")
    options = parser.parse_args(arguments)
    if options.list:
        print(" ".join(DRAWN))
        return
    unknown = [name for name in options.cells if name not in CELLS]
    if unknown:
        parser.error(f"no layout for {', '.join(unknown)}")
    for name in options.cells or DRAWN:
        print(f"drawing {name}", flush=True)
        print(f"  wrote {write(name, options.output)}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
