#!/usr/bin/env python3
"""Plot of a drawn cell from its GDS."""

import argparse
import os
import tempfile

import gdstk

os.environ.setdefault("MPLCONFIGDIR", tempfile.mkdtemp())

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer: name, colour, drawing order
LAYERS = {
    (31, 0): ("NWell", "#c8e6c9", 0),
    (1, 0): ("Activ", "#66bb6a", 1),
    (5, 0): ("GatPoly", "#e53935", 2),
    (52, 0): ("PolyRes", "#8d6e63", 2),
    (8, 0): ("Metal1", "#1e88e5", 3),
    (10, 0): ("Metal2", "#8e24aa", 4),
    (30, 0): ("Metal3", "#fb8c00", 5),
    (50, 0): ("Metal4", "#00897b", 6),
    (67, 0): ("Metal5", "#6d4c41", 7),
    (36, 0): ("MIM", "#ff7043", 8),
    (126, 0): ("TopMetal1", "#fdd835", 9),
    (134, 0): ("TopMetal2", "#90a4ae", 10),
}


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("gds")
    arguments.add_argument("png")
    arguments.add_argument("--cell", help="top cell (default: the library's only top cell)")
    options = arguments.parse_args()

    library = gdstk.read_gds(options.gds)
    tops = library.top_level()
    top = next(cell for cell in tops if cell.name == options.cell) if options.cell else tops[0]
    shapes = {layer: [] for layer in LAYERS}
    for polygon in top.get_polygons():
        layer = (polygon.layer, polygon.datatype)
        if layer in shapes:
            shapes[layer].append(polygon.points)

    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(10, 10 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for layer, (name, colour, order) in sorted(LAYERS.items(), key=lambda item: item[1][2]):
        if shapes[layer]:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none",
                                               alpha=0.55, zorder=order, label=name))
    for label in top.labels:
        if label.texttype == 25:
            axes.annotate(label.text, label.origin, fontsize=7, zorder=20, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(top.name)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(options.png)


if __name__ == "__main__":
    main()
