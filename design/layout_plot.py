import argparse

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn bottom to top
LAYERS = [
    ("nwell", (64, 20), "#d8d8a0"),
    ("diff", (65, 20), "#3a9a3a"),
    ("poly", (66, 20), "#c03030"),
    ("met1", (68, 20), "#4060d0"),
    ("met2", (69, 20), "#c060c0"),
    ("met3", (70, 20), "#30b0b0"),
    ("met4", (71, 20), "#8080ff"),
    ("capm", (89, 44), "#e09030"),
    ("met5", (72, 20), "#606060"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/lakelight_core.gds")
    parser.add_argument("--out", default="plots/lakelight_core_layout.png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.top_cell()
    outline = cell.dbbox()
    figure, axes = plt.subplots(figsize=(6, 6 * outline.height() / outline.width()), dpi=110)
    for name, (number, purpose), colour in LAYERS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(number, purpose))).merged()
        # rings have holes, which a hull would fill, so each polygon goes in as trapezoids
        shapes = [[(point.x * layout.dbu, point.y * layout.dbu) for point in piece.each_point()]
                  for polygon in region.each() for piece in polygon.decompose_trapezoids()]
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45, label=name))
    axes.set_xlim(outline.left, outline.right)
    axes.set_ylim(outline.bottom, outline.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}: {outline.width():.1f} um x {outline.height():.1f} um, "
                   f"{outline.width() * outline.height():.0f} um$^2$", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.savefig(args.out, bbox_inches="tight")


if __name__ == "__main__":
    main()
