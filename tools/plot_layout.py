import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)}


def main():
    parser = argparse.ArgumentParser(description="draw a GDS cell to a PNG in the PDK's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"plot_layout: no GDS at {args.gds}")
    layout = db.Layout()
    layout.read(str(args.gds))
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None or cell.bbox().empty():
        sys.exit(f"plot_layout: no cell {args.cell or '(top)'} with shapes in {args.gds}")

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    view.active_cellview().cell_name = cell.name
    properties = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()

    # The PDK's layer list also holds marker and label layers, which would hide the drawing.
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN and node.cellview() == index
        layers.next()
    view.zoom_box(cell.dbbox().enlarged(2.0, 2.0))

    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    main()
