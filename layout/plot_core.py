#!/usr/bin/env python3
# navec_core layout picture

# Generates doc/navec_core.png from the drawn GDS (make layout-png).

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layers shown, bottom to top
SHOWN = [
    ("nwell", (64, 20), "#c8c8ff"),
    ("hvi", (75, 20), "#ffe0a0"),
    ("diff", (65, 20), "#40a040"),
    ("tap", (65, 44), "#80c080"),
    ("poly", (66, 20), "#d04040"),
    ("met3", (70, 20), "#4080d0"),
    ("met4", (71, 20), "#8040c0"),
    ("capm", (89, 44), "#e0b000"),
    ("met5", (72, 20), "#40b0b0"),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    print(f"reading {gds}")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=120)
    for name, (number, datatype), colour in SHOWN:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()] for polygon in region.each()]
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=0.45, label=name))
        print(f"  {name}: {len(polygons)} polygons")
    box = top.dbbox()
    axes.set_xlim(box.left - 2, box.right + 2)
    axes.set_ylim(box.bottom - 2, box.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("navec_core")
    axes.legend(loc="upper left", fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
