#!/usr/bin/env python3
"""Layout pictures of the drawn blocks"""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order, bottom layer first: (layer, datatype), name, colour, alpha
ARRAY_LAYERS = [
    ((69, 20), "met2", "#4a90d9", 0.55),
    ((70, 20), "met3", "#2e8b57", 0.45),
    ((89, 44), "capm", "#d9822b", 0.55),
    ((71, 20), "met4", "#8e44ad", 0.75),
    ((69, 44), "via2", "#000000", 0.9),
    ((70, 44), "via3", "#000000", 0.9),
]
DRIVER_LAYERS = [
    ((64, 20), "nwell", "#f2e394", 0.5),
    ((65, 20), "diff", "#7fbf7f", 0.8),
    ((65, 44), "tap", "#b07fbf", 0.8),
    ((66, 20), "poly", "#d9534f", 0.8),
    ((67, 20), "li", "#8c8c8c", 0.35),
    ((68, 20), "met1", "#4a90d9", 0.35),
    ((69, 20), "met2", "#d9822b", 0.5),
    ((70, 20), "met3", "#2e8b57", 0.5),
]
SAMPLER_LAYERS = DRIVER_LAYERS[:-1]
PREAMP_LAYERS = DRIVER_LAYERS + [
    ((89, 44), "capm", "#c0392b", 0.5),
    ((71, 20), "met4", "#8e44ad", 0.6),
]
# layers, ports named, figure size, whether to show only the P half, title
BLOCKS = {
    "array": (ARRAY_LAYERS, ("top_p", "top_n", "lsb_p", "lsb_n", "avss"), (8, 3.6), False,
              "C-DAC array, P half left and N half right (layout/cdac_layout.py)"),
    "drivers": (DRIVER_LAYERS, ("vrefp", "vrefn", "dp9", "dp0", "bot_p9", "bot_p0"), (8, 4.6), True,
                "C-DAC drivers, P half over the array's left end (layout/cdac_drv_layout.py)"),
    "sampler": (SAMPLER_LAYERS, ("top_p", "top_n", "lsb_p", "lsb_n", "vinp", "vinn", "vrefp", "vrefn",
                                 "smp", "smp_b", "avdd", "avss"), (8, 4.8), False,
                "Top-plate sampler, P half left and N half right (layout/sampler_layout.py)"),
    "preamp": (PREAMP_LAYERS, ("inp", "inn", "outp", "outn", "smp", "vrefp", "avdd", "avss"), (5, 8), False,
               "Preamplifier (layout/preamp_layout.py)"),
    "latch": (DRIVER_LAYERS, ("inp", "inn", "clk", "q", "qb", "avdd", "avss", "tail", "di1", "di2", "x1", "x2"),
              (8, 6.4), False, "StrongARM latch and SR latch, mirror-symmetric about x = 0 (layout/latch_layout.py)"),
}


def main():
    parser = argparse.ArgumentParser(description="draw a drawn block's GDS as a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="array")
    args = parser.parse_args()
    layers, names, size, half, title = BLOCKS[args.block]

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
    figure, axes = plt.subplots(figsize=size, dpi=100)
    for key, name, colour, alpha in layers:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        if not shapes:
            sys.exit(f"{args.gds}: no {name} shapes")
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
        print(f"  {name}: {len(shapes)} shapes", flush=True)

    # name the ports
    for label in cell.labels:
        if label.text in names:
            axes.annotate(label.text, label.origin, fontsize=8, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "fc": "white", "alpha": 0.8})

    # The N half is the mirror image, so show only the shapes left of the axis.
    (x0, y0), (x1, y1) = cell.bounding_box()
    if half:
        x1 = max(polygon.bounding_box()[1][0] for polygon in polygons if polygon.bounding_box()[1][0] < (x0 + x1) / 2)
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=10)
    columns = len(layers) if len(layers) <= 8 else (len(layers) + 1) // 2
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=columns, fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()
