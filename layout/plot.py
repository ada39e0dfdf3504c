import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

from common.layers import LAYERS

PALETTE = matplotlib.colormaps["tab20"].colors


def drawn_layer(number, datatype):
    for name, key in LAYERS.items():
        if key == (number, datatype) and name.endswith(".drawing") and name != "text.drawing":
            return name.removesuffix(".drawing")
    return None


def plot(gds, png, width_px=600):
    library = gdstk.read_gds(str(gds))
    cell, = library.top_level()
    shapes = {}
    for polygon in cell.get_polygons():
        name = drawn_layer(polygon.layer, polygon.datatype)
        if name:
            shapes.setdefault((polygon.layer, polygon.datatype, name), []).append(polygon.points)

    (x0, y0), (x1, y1) = cell.bounding_box()
    aspect = (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(6, 6 * aspect + 0.6), dpi=width_px / 6)
    for index, ((_, _, name), polygons) in enumerate(sorted(shapes.items())):
        colour = PALETTE[index % len(PALETTE)]
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor=colour, alpha=0.35,
                                           linewidth=0.3, label=name))
    for text in cell.labels:
        axes.annotate(text.text, text.origin, fontsize=8, ha="center", va="center", weight="bold")

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(cell.name, fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, bbox_inches="tight", metadata={"Software": None})
    plt.close(figure)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
