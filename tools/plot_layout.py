#!/usr/bin/env python3
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# LAYERS, DRAWN FROM THE BOTTOM UP
LAYERS = [
    ("n-well", (64, 20), "#c8d8c0", 1.0),
    ("LVTN", (125, 44), "#f0d8f0", 1.0),
    ("diffusion", (65, 20), "#3a9a3a", 0.9),
    ("tap", (65, 44), "#7a5a2a", 0.9),
    ("poly", (66, 20), "#d02020", 0.8),
    ("met1", (68, 20), "#2050d0", 0.35),
    ("met2", (69, 20), "#d0a000", 0.45),
    ("met3", (70, 20), "#8030b0", 0.5),
]


def plot(gds, output, cell_name=None):
    library = gdstk.read_gds(gds)
    cells = {cell.name: cell for cell in library.cells}
    cell = cells[cell_name] if cell_name else library.top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(3.2, 3.2 * (y1 - y0) / (x1 - x0)), dpi=120)
    handles = []
    for name, layer, colour, alpha in LAYERS:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, bbox_inches="tight")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell with its main layers.")
    parser.add_argument("gds", nargs="?", default=ROOT / "build" / "layout" / "railfda_stage1.gds", type=Path)
    parser.add_argument("--output", default=ROOT / "doc" / "plots" / "stage1_layout.png", type=Path)
    parser.add_argument("--cell")
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.output, arguments.cell)
    print(f"wrote {arguments.output} ({arguments.output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
