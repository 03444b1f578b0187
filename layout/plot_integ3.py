# ==============================================================================
# plot_integ3.py  generates the integ3 layout picture
# ==============================================================================

import argparse
import os

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# layer, colour, opacity, drawn bottom to top
LAYERS = [((31, 0), "#d8c8a8", 0.5),
          ((1, 0),  "#2e8b57", 0.8),
          ((5, 0),  "#c0392b", 0.8),
          ((8, 0),  "#3060c0", 0.5),
          ((10, 0), "#8e44ad", 0.5),
          ((30, 0), "#16a085", 0.6),
          ((50, 0), "#d35400", 0.6),
          ((67, 0), "#7f8c8d", 0.5),
          ((36, 0), "#f1c40f", 0.5),
          ((126, 0), "#2c3e50", 0.3),
          ((134, 0), "#e84393", 0.5)]


def main():
    parser = argparse.ArgumentParser(description="Plot the integ3 layout.")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "integ3.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "integ3_layout.png"))
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = [c for c in library.top_level() if c.name == "integ3"][0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = top.bounding_box()

    height = 10.0 * (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(10.0, height), dpi=100)
    for layer, colour, alpha in LAYERS:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour,
                                               edgecolors="none", alpha=alpha))
    for label in top.labels:
        if label.texttype == 25:
            axes.text(*label.origin, label.text, fontsize=5, rotation=90,
                      ha="center", va="bottom")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"integ3, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()
