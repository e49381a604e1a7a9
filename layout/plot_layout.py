#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  picture of a drawn layout from its GDS
# ------------------------------------------------------------------------------
"""usage: python3 layout/plot_layout.py GDS PNG [x0 y0 x1 y1]

Draws the whole cell and, when a window is given, a second view of that window.
"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# ------------------------------------------------------------------------------
# Layers drawn, bottom first
# ------------------------------------------------------------------------------
STYLE = [
    ((14, 0), "pSD",     "#f4c542", 0.25),
    ((1, 0),  "Activ",   "#3a9e3a", 0.55),
    ((5, 0),  "GatPoly", "#d62728", 0.65),
    ((6, 0),  "Cont",    "#000000", 0.9),
    ((8, 0),  "Metal1",  "#1f5fbf", 0.35),
    ((19, 0), "Via1",    "#5a2a82", 0.9),
    ((10, 0), "Metal2",  "#b05fd8", 0.35),
]


def draw(axes, polygons, labels, window=None):
    for key, name, colour, alpha in STYLE:
        shapes = [polygon.points for polygon in polygons.get(key, [])]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = window if window else bounds(polygons)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    if window:
        for text, (x, y) in labels:
            if x0 <= x <= x1 and y0 <= y <= y1:
                axes.annotate(text, (x, y), fontsize=6, ha="center", va="bottom", rotation=90)


def bounds(polygons):
    every = [point for shapes in polygons.values() for polygon in shapes for point in polygon.points]
    xs, ys = [p[0] for p in every], [p[1] for p in every]
    return (min(xs), min(ys)), (max(xs), max(ys))


def main(argv):
    if len(argv) not in (2, 6):
        print(__doc__, file=sys.stderr)
        return 2
    library = gdstk.read_gds(argv[0])
    (top,) = library.top_level()
    polygons = {}
    for polygon in top.get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    labels = [(label.text, label.origin) for label in top.get_labels()]

    window = None
    if len(argv) == 6:
        x0, y0, x1, y1 = map(float, argv[2:])
        window = ((x0, y0), (x1, y1))
    figure, axes = plt.subplots(2 if window else 1, 1, figsize=(10, 7.5 if window else 3.5), squeeze=False)
    draw(axes[0][0], polygons, labels)
    axes[0][0].set_title(f"{top.name}, whole cell")
    if window:
        draw(axes[1][0], polygons, labels, window)
        axes[1][0].set_title("cascode, switch and cancellation cells")
    handles, names = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, names, loc="lower center", ncol=len(STYLE), fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(argv[1], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
