#!/usr/bin/env python3
# Core layout picture

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# drawn layers, bottom to top, with their colours
LAYERS = [
    ((1, 0), "Activ", "#2e8b57", 0.8),
    ((14, 0), "pSD", "#c8a000", 0.35),
    ((5, 0), "GatPoly", "#d62728", 0.8),
    ((8, 0), "Metal1", "#1f77b4", 0.45),
    ((10, 0), "Metal2", "#9467bd", 0.4),
    ((30, 0), "Metal3", "#17becf", 0.4),
    ((50, 0), "Metal4", "#ff7f0e", 0.45),
    ((67, 0), "Metal5", "#8c564b", 0.3),
    ((36, 0), "MIM", "#e377c2", 0.35),
    ((126, 0), "TopMetal1", "#7f7f7f", 0.3),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the core's layout as a PNG.")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "lna_core.gds"))
    parser.add_argument("--cell", default="lna_core")
    parser.add_argument("--out", default=str(ROOT / "doc" / "lna_core_layout.png"))
    args = parser.parse_args(argv)

    # read and flatten the top cell
    print(f"plot_layout: reading {args.gds}", flush=True)
    library = gdstk.read_gds(args.gds)
    cells = [cell for cell in library.cells if cell.name == args.cell]
    if not cells:
        print(f"plot_layout: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1
    top = cells[0].copy(args.cell + "_flat").flatten()
    by_layer = {}
    for polygon in top.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    if not by_layer:
        print("plot_layout: the cell has no shapes", file=sys.stderr)
        return 1

    # one collection a layer
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(9, 9 * (y1 - y0) / (x1 - x0) + 1.4))
    handles = []
    for layer, name, colour, alpha in LAYERS:
        shapes = by_layer.get(layer)
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, linewidths=0))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    for label in top.labels:
        if label.texttype == 25:
            axes.annotate(label.text, label.origin, fontsize=6, color="black",
                          ha="left", va="center")
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.12),
                fontsize=7, ncol=5, frameon=False)
    figure.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    print(f"plot_layout: wrote {out} ({out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
