#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers worth seeing at cell scale; implants and markers are left out
SHOWN = {
    (64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly", (66, 44): "licon",
    (67, 20): "li", (67, 44): "mcon", (68, 20): "met1", (68, 44): "via", (69, 20): "met2",
    (69, 44): "via2", (70, 20): "met3", (70, 44): "via3", (71, 20): "met4", (89, 44): "capm",
}


def main():
    parser = argparse.ArgumentParser(description="draw a cell's GDS as a PNG")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"plot_layout: no GDS at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    if top is None:
        sys.exit(f"plot_layout: {args.gds} has no top cell")

    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(str(args.png), args.width, height)
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, {args.png}")


if __name__ == "__main__":
    main()
