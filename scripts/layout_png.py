#!/usr/bin/env python3
"""Picture of a GDS layout in the kit's layer colours."""
import argparse
import os
import sys

import klayout.lay as lay

# Layers drawn, as GDS layer/datatype; implants, markers and cuts below metal 1 are left out
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (89, 44)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=560)
    parser.add_argument("--height", type=int, default=1100)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"no layout {args.gds}", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    print(f"reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    # Hide what clutters a small picture
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN

    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"wrote {args.png}, {os.path.getsize(args.png) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
