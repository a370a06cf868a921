"""Generates doc/lna_core_layout.png from build/layout/lna_core.gds (make layout first).

Usage: python3 doc/plot_layout.py build/layout/lna_core.gds doc/lna_core_layout.png
"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Rectangle

# drawn layers, bottom up, with their colours
LAYERS = [
    ((64, 20), "nwell", "#e8e070"),
    ((65, 20), "diff", "#3fa34d"),
    ((65, 44), "tap", "#2a7f8f"),
    ((66, 20), "poly", "#d23c3c"),
    ((67, 20), "li", "#9d8be0"),
    ((68, 20), "met1", "#3060d0"),
    ((69, 20), "met2", "#d040c8"),
    ((70, 20), "met3", "#e08a20"),
]


# close-up of the lower end of the first group of the cascode row and the buses below it
CLOSE_UP = (-0.3, 0.0, 6.9, 9.3)


def draw(axes, cell, window, labels):
    x0, y0, x1, y1 = window
    for layer, name, colour in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45, label=name))
    if labels:
        for label in cell.labels:
            axes.annotate(label.text, label.origin, fontsize=5)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")


def main(source, target):
    # the devices of the bias row and the array are cells of their own, placed by reference
    cell = gdstk.read_gds(source).top_level()[0].flatten()
    (x0, y0), (x1, y1) = cell.bounding_box()
    whole = (x0 - 1, y0 - 1, x1 + 1, y1 + 1)
    figure, (left, right) = plt.subplots(1, 2, figsize=(10.0, 5.4), width_ratios=[1.2, 1.0])
    draw(left, cell, whole, labels=True)
    draw(right, cell, CLOSE_UP, labels=False)
    left.add_patch(Rectangle(CLOSE_UP[:2], CLOSE_UP[2] - CLOSE_UP[0], CLOSE_UP[3] - CLOSE_UP[1], fill=False, linewidth=0.6))
    left.legend(loc="upper left", fontsize=6, ncol=4, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:3])
