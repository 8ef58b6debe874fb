"""Draws a layout's GDS as a PNG with the kit's layer colours."""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)
    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        print(f"no layout {gds}", file=sys.stderr)
        return 1
    colours = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if colours.is_file():
        view.load_layer_props(str(colours))
    box = view.cellview(0).layout().top_cell().dbbox()
    if box.empty() or box.width() <= 0:
        print(f"{gds} draws nothing", file=sys.stderr)
        return 1
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
