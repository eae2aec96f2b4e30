#!/usr/bin/env python3
"""Draw a GDS to a PNG with the kit's layer colours, without a display."""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=560)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"no such layout: {args.gds}", file=sys.stderr)
        return 2
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
