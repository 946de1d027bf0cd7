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
    ("MIM", (89, 44), "#e07020", 0.5),
    ("met4", (71, 20), "#40a0a0", 0.35),
]


def top_cell(gds):
    library = gdstk.read_gds(gds)
    return library.top_level()[0]


def draw(axes, cell, legend=True):
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    handles = []
    for name, layer, colour, alpha in LAYERS:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_title(f"{cell.name.removeprefix('railfda_')}\n{x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=8)
    axes.tick_params(labelsize=6)
    return handles, (x1 - x0, y1 - y0)


def plot(gds_files, output):
    """All cells side by side at one scale, with a legend of their layers."""
    cells = [top_cell(gds) for gds in gds_files]
    sizes = [cell.bounding_box() for cell in cells]
    widths = [x1 - x0 for (x0, _), (x1, _) in sizes]
    height = max(y1 - y0 for (_, y0), (_, y1) in sizes)
    scale = 4.2 / max(sum(widths), height * 0.6)
    figure, axes = plt.subplots(1, len(cells), figsize=(sum(widths) * scale + 1.4, height * scale + 0.6), dpi=120,
                                gridspec_kw={"width_ratios": widths}, squeeze=False)
    handles = {}
    for axis, cell in zip(axes[0], cells):
        found, _ = draw(axis, cell)
        handles.update({handle.get_label(): handle for handle in found})
        axis.set_xlabel("x (um)", fontsize=7)
    axes[0][0].set_ylabel("y (um)", fontsize=7)
    axes[0][-1].legend(handles=list(handles.values()), fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1.0),
                       frameon=False)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, bbox_inches="tight")
    plt.close(figure)
    for cell, width in zip(cells, widths):
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def main():
    parser = argparse.ArgumentParser(description="Render the top cells of GDS files side by side with their main layers.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--output", default=ROOT / "doc" / "plots" / "layout.png", type=Path)
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.output)
    print(f"wrote {arguments.output} ({arguments.output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
