"""Draws doc/memcell_layout.png from build/gds/memcell.gds."""
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom up: (layer, datatype), colour, opacity
LAYERS = [
    ((64, 20), "#c8c8ff", 0.35, "n-well"),
    ((65, 20), "#2e9e3e", 0.7, "diffusion"),
    ((65, 44), "#7a5230", 0.7, "tap"),
    ((66, 20), "#d62728", 0.7, "poly"),
    ((67, 20), "#9467bd", 0.45, "li1"),
    ((68, 20), "#1f77b4", 0.45, "metal 1"),
    ((69, 20), "#e377c2", 0.4, "metal 2"),
    ((70, 20), "#17becf", 0.25, "metal 3"),
    ((89, 44), "#bcbd22", 0.35, "MIM"),
    ((71, 20), "#ff7f0e", 0.25, "metal 4"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/memcell.gds")
    parser.add_argument("--out", default="doc/memcell_layout.png")
    args = parser.parse_args()

    top = gdstk.read_gds(args.gds).top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(7, 5.5), dpi=110)
    for key, colour, alpha, name in LAYERS:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    for text in top.labels:
        axes.annotate(text.text, text.origin, fontsize=7, color="black")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("memcell")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
