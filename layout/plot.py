#!/usr/bin/env python3
# Plot of a drawn cell

import os
import sys

os.environ.setdefault("MPLBACKEND", "Agg")

import gdstk  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Layers drawn, bottom first, with their colours
SHOWN = (
    ((64, 20), "nwell", "#d8d8a0"),
    ((65, 20), "diff", "#3a9a3a"),
    ((65, 44), "tap", "#5fbf5f"),
    ((66, 20), "poly", "#c0392b"),
    ((67, 20), "li1", "#8e44ad"),
    ((68, 20), "met1", "#2e86c1"),
    ((69, 20), "met2", "#e67e22"),
    ((70, 20), "met3", "#16a085"),
    ((89, 44), "capm", "#7f8c8d"),
    ((71, 20), "met4", "#f1c40f"),
)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/plot.py CELL.gds OUTPUT.png", file=sys.stderr)
        return 2
    source, output = argv
    library = gdstk.read_gds(source)
    top = library.top_level()
    if len(top) != 1:
        print(f"layout/plot.py: {source} has {len(top)} top cells", file=sys.stderr)
        return 1
    cell = top[0].copy(top[0].name + "_flat").flatten()

    # Draw each layer over the one below
    fig, ax = plt.subplots(figsize=(7.5, 5.5), dpi=110)
    for (layer, datatype), name, colour in SHOWN:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55, label=name))
    for label in cell.labels:
        if label.texttype == 5 and label.layer == 70:
            ax.annotate(label.text, label.origin, fontsize=7, ha="center", va="top", rotation=90)
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 1, x1 + 3)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{top[0].name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
