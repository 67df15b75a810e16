"""Layout pictures of the drawn cells for the documentation."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

from layout import layers
from layout.draw import DRAWN, OUTPUT

DOC = Path(__file__).resolve().parent.parent / "doc"

# drawn layers, bottom up, with their colours
SHOWN = [
    (layers.NWELL, "#d9d9b0", "n-well"),
    (layers.DIFF, "#4caf50", "diffusion"),
    (layers.TAP, "#2e7d32", "tap"),
    (layers.POLY, "#e53935", "poly"),
    (layers.LI, "#8e7cc3", "li1"),
    (layers.MET1, "#1e88e5", "met1"),
    (layers.MET2, "#fb8c00", "met2"),
    (layers.MET3, "#00acc1", "met3"),
    (layers.CAPM, "#6d4c41", "capm"),
    (layers.MET4, "#9e9e9e", "met4"),
]


def picture(name, folder=OUTPUT, doc=DOC):
    """Draw the flattened cell of build/gds/NAME.gds into doc/layout_NAME.png."""
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make gds first")
    cell = gdstk.read_gds(path).cells
    top = next(item for item in cell if item.name == name)
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()

    # one collection a layer, bottom up
    width = 9 if x1 - x0 > 2 * (y1 - y0) else 6
    figure, axes = plt.subplots(figsize=(width, max(3.0, 0.8 * width * (y1 - y0) / (x1 - x0) + 1)), dpi=90)
    for layer, colour, label in SHOWN:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=label))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{name}, {x1 - x0:.1f} x {y1 - y0:.1f} um, from make gds")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    target = Path(doc) / f"layout_{name}.png"
    figure.savefig(target)
    plt.close(figure)
    return target


def main(arguments=None):
    for name in (arguments if arguments is not None else sys.argv[1:]) or DRAWN:
        print(f"picturing {name}", flush=True)
        print(f"  wrote {picture(name)}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
