# Picture of a GDS layout

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawing order, bottom first: (layer, datatype), colour, opacity, name
LAYERS = (
    ((1, 0), "#2e8b57", 0.5, "Activ"),
    ((5, 0), "#d62728", 0.6, "GatPoly"),
    ((128, 0), "#8c564b", 0.7, "PolyRes"),
    ((8, 0), "#1f77b4", 0.35, "Metal1"),
    ((10, 0), "#9467bd", 0.35, "Metal2"),
    ((30, 0), "#e377c2", 0.35, "Metal3"),
    ((50, 0), "#ff7f0e", 0.35, "Metal4"),
    ((67, 0), "#bcbd22", 0.3, "Metal5"),
    ((36, 0), "#7f7f7f", 0.4, "MIM"),
    ((126, 0), "#17becf", 0.3, "TopMetal1"),
)


def render(gds, png, cell_name=None):
    library = gdstk.read_gds(gds)
    tops = library.top_level()
    if cell_name:
        cell = next((cell for cell in library.cells if cell.name == cell_name), None)
        if cell is None:
            raise SystemExit(f"{gds} has no cell {cell_name}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise SystemExit(f"{gds} has {len(tops)} top cells; name one")

    # Collect the flattened polygons by layer
    polygons = {}
    for polygon in cell.get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    drawn = [entry for entry in LAYERS if entry[0] in polygons]
    if not drawn:
        raise SystemExit(f"{cell.name} has none of the layers that are drawn")
    print(f"{cell.name}: " + ", ".join(f"{name} {len(polygons[key])}" for key, _, _, name in drawn))

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(5.0, 5.0 * (y1 - y0) / (x1 - x0)), dpi=110)
    for key, colour, alpha, name in drawn:
        collection = PolyCollection(polygons[key], facecolors=colour, edgecolors="none", alpha=alpha, label=name)
        axes.add_collection(collection)
    for label in cell.labels:
        axes.text(*label.origin, label.text, fontsize=5, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", fontsize=5, framealpha=0.8)
    axes.set_title(cell.name, fontsize=8)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    arguments = parser.parse_args()
    render(arguments.gds, arguments.png, arguments.cell)


if __name__ == "__main__":
    main()
