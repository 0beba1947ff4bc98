#!/usr/bin/env python3
"""C-DAC layout picture"""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order, bottom layer first: (layer, datatype), name, colour, alpha
LAYERS = [
    ((69, 20), "met2", "#4a90d9", 0.55),
    ((70, 20), "met3", "#2e8b57", 0.45),
    ((89, 44), "capm", "#d9822b", 0.55),
    ((71, 20), "met4", "#8e44ad", 0.75),
    ((69, 44), "via2", "#000000", 0.9),
    ((70, 44), "via3", "#000000", 0.9),
]


def main():
    parser = argparse.ArgumentParser(description="draw the C-DAC GDS as a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    print(f"reading {args.gds}", flush=True)
    library = gdstk.read_gds(args.gds)
    tops = library.top_level()
    if len(tops) != 1:
        sys.exit(f"{args.gds}: expected one top cell, found {len(tops)}")
    cell = tops[0]
    polygons = cell.get_polygons()
    if not polygons:
        sys.exit(f"{args.gds}: no shapes")

    # draw every layer with its own colour
    figure, axes = plt.subplots(figsize=(8, 3.6), dpi=100)
    for key, name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        if not shapes:
            sys.exit(f"{args.gds}: no {name} shapes")
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
        print(f"  {name}: {len(shapes)} shapes", flush=True)

    # name the ports
    for label in cell.labels:
        if label.text in ("top_p", "top_n", "lsb_p", "lsb_n", "avss"):
            axes.annotate(label.text, label.origin, fontsize=8, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "fc": "white", "alpha": 0.8})

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("C-DAC array, P half left and N half right (layout/cdac_layout.py)", fontsize=10)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=len(LAYERS), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()
