#!/usr/bin/python3
# ---------------------------------------------------------------------------
# plot_layout.py    plain PNG render of a drawn block
# ---------------------------------------------------------------------------
import subprocess
import sys

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom to top
LAYERS = [
    ("nBuLay",    (32, 0),  "#9467bd", 0.25),
    ("NWell",     (31, 0),  "#bcbd22", 0.25),
    ("Activ",     (1, 0),   "#2ca02c", 0.6),
    ("GatPoly",   (5, 0),   "#d62728", 0.7),
    ("Metal1",    (8, 0),   "#1f77b4", 0.45),
    ("Metal2",    (10, 0),  "#ff7f0e", 0.45),
    ("Metal3",    (30, 0),  "#17becf", 0.5),
    ("Metal5",    (67, 0),  "#7f7f7f", 0.25),
    ("MIM",       (36, 0),  "#8c564b", 0.35),
    ("TopMetal1", (126, 0), "#e377c2", 0.25),
]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS CELL PNG")
    gds, cell_name, png = sys.argv[1:]

    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"error: no cell {cell_name} in {gds}")
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(8, 8 * box.height() / box.width() + 0.6))
    handles = []
    for name, (layer, datatype), colour, alpha in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()]
                    for polygon in region.each()]
        if not polygons:
            continue
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors=colour,
                                           linewidths=0.2, alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))

    # title names the commit of the script that drew the GDS
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "layout/pll_vco.py"],
                            capture_output=True, text=True).stdout.strip() or "uncommitted"
    axes.set_title(f"{cell_name}, drawn by layout/{cell_name}.py at commit {commit}, "
                   f"{box.width():.1f} x {box.height():.1f} um")
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    main()
