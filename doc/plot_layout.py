"""Layout picture for the datasheet.

Renders build/gds/CELL.gds into doc/layout_CELL.png, for the cell named on the command line:

    python3 doc/plot_layout.py divider
"""
import argparse
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Drawing layers, bottom to top: name, (layer, datatype), colour, opacity
LAYERS = [
    ("nwell", (64, 20), "#d9c27a", 0.35),
    ("diff", (65, 20), "#3a9a3a", 0.7),
    ("lvtn", (125, 44), "#7a3ad8", 0.35),
    ("tap", (65, 44), "#7fbf5f", 0.7),
    ("poly", (66, 20), "#c8283c", 0.7),
    ("res_high_po", (86, 20), "#f08a9a", 0.35),
    ("met1", (68, 20), "#4a6fd8", 0.4),
    ("met2", (69, 20), "#d86ad0", 0.4),
    ("met3", (70, 20), "#2fb5b5", 0.35),
    ("capm", (89, 44), "#8a5a2a", 0.45),
    ("met4", (71, 20), "#e0a030", 0.3),
    ("met5", (72, 20), "#909090", 0.3),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell", help="cell name; reads build/gds/CELL.gds")
    parser.add_argument("--out", help="picture to write (default doc/layout_CELL.png)")
    parser.add_argument("--dpi", type=int, default=150)
    arguments = parser.parse_args()

    source = ROOT / "build" / "gds" / f"{arguments.cell}.gds"
    target = pathlib.Path(arguments.out) if arguments.out else ROOT / "doc" / f"layout_{arguments.cell}.png"
    print(f"plot_layout: reading {source.relative_to(ROOT)}")
    library = gdstk.read_gds(str(source))
    cell = next(c for c in library.top_level() if c.name == arguments.cell)

    # Group the flattened polygons by layer
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()

    # Draw each layer over the last
    width = 6.0
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.6))
    handles = []
    for name, key, colour, alpha in LAYERS:
        if key not in shapes:
            continue
        axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{arguments.cell}, {x1 - x0:.1f} um by {y1 - y0:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()

    # Save with a small palette, which keeps the picture small
    figure.savefig(target, dpi=arguments.dpi, bbox_inches="tight")
    plt.close(figure)
    try:
        from PIL import Image
        Image.open(target).convert("RGB").quantize(colors=64).save(target, optimize=True)
    except ImportError:
        pass
    print(f"plot_layout: wrote {target.relative_to(ROOT)}, {target.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
