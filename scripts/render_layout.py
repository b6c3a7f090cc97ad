import argparse
import os
import sys

import klayout.db as kdb
import klayout.lay as klay

# layers that only mark or carry text are hidden, so that the drawing shows the devices and wiring
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (31, 0),
         (14, 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="a GDS drawn to a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="the window in um, by default the whole top cell")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"{args.gds}: no such file", file=sys.stderr)
        return 2

    view = klay.LayoutView()
    view.load_layout(args.gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = kdb.DBox(*args.box) if args.box else view.cellview(0).cell.dbbox()
    view.zoom_box(box)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
