"""Draw a GDS top cell to a PNG with the KLayout module; generates doc/plots/ctle_layout.png (make layout) and doc/plots/logic_routed.png (make flow-plot)."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers shown, as layer/datatype
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{args.gds}: expected one top cell, found {len(tops)}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        source = (props.source_layer, props.source_datatype)
        props.visible = source in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()

    box = tops[0].dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
