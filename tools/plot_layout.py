import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="array")
    parser.add_argument("--width", type=int, default=2000, help="image width in pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="region in um; the whole cell by default")
    parser.add_argument("--hide", default="", help="comma-separated layer/datatype pairs left out")
    args = parser.parse_args()

    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds)
    view.load_layer_props(layers)
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"no cell {args.cell} in {args.gds}")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()

    hidden = {tuple(int(v) for v in pair.split("/")) for pair in args.hide.split(",") if pair}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        it.next()

    if args.window:
        box = db.DBox(*args.window)
    else:
        box = cell.dbbox()
    view.zoom_box(box)
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
