"""PNG views of the drawn core cells for the documentation."""

import argparse
import io
from pathlib import Path

import gdstk
from matplotlib.collections import PolyCollection
from matplotlib.figure import Figure
from matplotlib.patches import Patch
from mpl_toolkits.axes_grid1.anchored_artists import AnchoredSizeBar
from PIL import Image

from layout.measure import GDS_FOLDER, LayoutError

# (name, layer, datatype, face colour, opacity), drawn bottom up
LAYERS = [
    ("dnwell", 64, 18, "#9e9e9e", 0.20),
    ("nwell", 64, 20, "#aed581", 0.30),
    ("diff", 65, 20, "#2e7d32", 0.55),
    ("tap", 65, 44, "#00897b", 0.55),
    ("poly", 66, 20, "#d32f2f", 0.60),
    ("li1", 67, 20, "#5e35b1", 0.40),
    ("met1", 68, 20, "#1e88e5", 0.35),
    ("met2", 69, 20, "#e91e63", 0.45),
]
PORT_LAYERS = (67, 68, 69)

CELLS = ("ctb_input_stage", "ctb_cmrr_stage")
OUTPUT_FOLDER = Path("doc")
WIDTH_IN = 6.5
DPI = 110
COLOURS = 192


def top_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist; run python3 -m layout.core first")
    for cell in gdstk.read_gds(str(path), unit=1e-6).cells:
        if cell.name == name:
            return cell
    raise LayoutError(f"{path} has no cell {name}")


def _scale_um(span):
    for step in (1, 2, 5, 10, 20, 50, 100):
        if step >= span / 6:
            return step
    return 200


def draw(cell, path):
    box = cell.bounding_box()
    if box is None:
        raise LayoutError(f"{cell.name} is empty")
    (left, bottom), (right, top) = box
    width, height = right - left, top - bottom
    figure = Figure(figsize=(WIDTH_IN, WIDTH_IN * min(max(height / width, 0.4), 1.6) + 0.6))
    axes = figure.add_subplot()

    shown = []
    for name, layer, datatype, colour, opacity in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        # Merge each layer first, so that overlapping shapes of one layer do not draw darker
        merged = gdstk.boolean(polygons, [], "or")
        axes.add_collection(PolyCollection([polygon.points for polygon in merged], facecolors=colour, edgecolors=colour,
                                           linewidths=0.3, alpha=opacity))
        shown.append(Patch(facecolor=colour, alpha=opacity, label=name))

    for label in cell.get_labels():
        if label.layer in PORT_LAYERS:
            axes.text(*label.origin, label.text, fontsize=5, ha="center", va="center", color="black")

    axes.set_xlim(left - 0.02 * width, right + 0.02 * width)
    axes.set_ylim(bottom - 0.02 * height, top + 0.02 * height)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.tick_params(labelsize=7)
    axes.set_title(f"{cell.name}, {width:.1f} um x {height:.1f} um, drawn by layout/plot.py", fontsize=9)
    step = _scale_um(width)
    axes.add_artist(AnchoredSizeBar(axes.transData, step, f"{step} um", "lower left", pad=0.2, frameon=False, size_vertical=0,
                                    bbox_to_anchor=(1.01, 0.0), bbox_transform=axes.transAxes, fontproperties={"size": 7}))
    axes.legend(handles=shown, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()

    # A palette of a few colours keeps the committed PNG small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, bbox_inches="tight", pad_inches=0.1)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(COLOURS).save(path, optimize=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.plot")
    parser.add_argument("--gds", type=Path, default=GDS_FOLDER, help="folder of CELL.gds")
    parser.add_argument("--out", type=Path, default=OUTPUT_FOLDER, help="folder of CELL.png")
    options = parser.parse_args(arguments)

    try:
        cells = [top_cell(options.gds / f"{name}.gds", name) for name in CELLS]
        options.out.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            draw(cell, options.out / f"{cell.name}.png")
            print(f"layout.plot: wrote {options.out / cell.name}.png")
    except (LayoutError, OSError) as problem:
        raise SystemExit(f"layout.plot: {problem}") from None


if __name__ == "__main__":
    main()
