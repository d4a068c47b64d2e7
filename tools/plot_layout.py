#!/usr/bin/env python3
"""Draw a GDS cell to a PNG with KLayout in batch and print its size.

    python3 tools/plot_layout.py build/gds/pfdcp.gds doc/img/pfdcp_layout.png [--cell pfdcp] [--width 800]

KLayout's Python module lives in $PYTHON_EXE (/opt/eda/bin/python3); under another interpreter
the script runs itself again there.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def plot(gds, png, cell_name, width):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise SystemExit(f"{gds}: no cell {cell_name}")
    view.cellview(index).cell = cell
    view.max_hier()
    box = cell.dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: cell {cell.name} is empty")

    # a margin of 2 % all round, and the height from the cell's aspect ratio
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    height = max(1, round(width * (box.height() + 2 * margin) / (box.width() + 2 * margin)))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"cell = {cell.name}")
    print(f"width_um = {box.width():.2f}")
    print(f"height_um = {box.height():.2f}")
    print(f"area_um2 = {box.width() * box.height():.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()
    if not args.gds.exists():
        raise SystemExit(f"{args.gds}: no such file")
    try:
        import klayout.lay  # noqa: F401
    except ImportError:
        command = [KLAYOUT_PYTHON, __file__, str(args.gds), str(args.png), "--width", str(args.width)]
        if args.cell:
            command += ["--cell", args.cell]
        sys.exit(subprocess.run(command).returncode)
    plot(args.gds, args.png, args.cell, args.width)


if __name__ == "__main__":
    main()
