#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS to a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    # Fail early on a missing input
    if not os.path.isfile(args.gds):
        sys.exit(f"render: no such layout {args.gds}")
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(props):
        sys.exit(f"render: no layer properties at {props}")

    # Load on white, every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, props, True)
    view.max_hier()

    # Frame the top cell with 1 um to spare
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    if box.width() <= 0:
        sys.exit(f"render: {args.gds} is empty")
    view.zoom_box(box)
    height = int(round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"render: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
