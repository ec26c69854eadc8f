#!/usr/bin/env python3
# Layout picture for the datasheet

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800
MAX_HEIGHT = 1200
MAX_KILOBYTES = 200

# Build the path from PDK_ROOT alone because a shell may still carry PDK for another kit
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def pick_cell(layout, name, path):
    if name:
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"{path}: no cell {name}")
        return cell
    tops = list(layout.top_cells())
    if not tops:
        sys.exit(f"{path}: no top cell")
    if len(tops) > 1:
        sys.exit(f"{path}: {len(tops)} top cells, name one with --cell")
    return tops[0]


def main():
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS as a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="cell to draw instead of the single top cell")
    arguments = parser.parse_args()

    # Load the layout into a view without a window
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(arguments.gds), True)
    except RuntimeError as error:
        sys.exit(f"{arguments.gds}: {str(error).splitlines()[0]}")
    cellview = view.cellview(index)
    cell = pick_cell(cellview.layout(), arguments.cell, arguments.gds)
    if cell.bbox().empty():
        sys.exit(f"{arguments.gds}: cell {cell.name} is empty")
    cellview.cell = cell
    print(f"{arguments.gds}: cell {cell.name}, {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")

    # Apply the kit colours and keep any layer the kit file does not list
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES), True)
        print(f"layer colours from {LAYER_PROPERTIES}")
    else:
        print("kit layer properties not found, using default colours")

    # Show every level and frame the cell with a small margin
    view.max_hier()
    box = cell.dbbox().enlarged(cell.dbbox().width() * 0.02, cell.dbbox().height() * 0.02)
    height = max(1, min(MAX_HEIGHT, round(WIDTH * box.height() / box.width())))

    # Write the picture
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(arguments.png), WIDTH, height, 0, 2, 0, box, False)
    size = arguments.png.stat().st_size // 1024
    print(f"wrote {arguments.png} ({WIDTH} x {height} px, {size} kB)")
    if size > MAX_KILOBYTES:
        print(f"warning: the picture is over {MAX_KILOBYTES} kB")


if __name__ == "__main__":
    main()
