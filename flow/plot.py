#!/usr/bin/env python3
"""Draw the routed rx_logic from the flow's final GDS as a PNG, with KLayout."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.lay as lay

# drawn metal and vias; devices and labels hidden
COLOURS = {
    "M1": 0x6080ff, "M2": 0xe04040, "M3": 0x30b030, "M4": 0xf0a000, "M5": 0xb050f0, "M6": 0x00b0c0,
    "V1": 0x404040, "V2": 0x404040, "V3": 0x404040, "V4": 0x404040, "V5": 0x404040,
}
# the kit's entries read "19   / 0     M1 drawing"
ENTRY = re.compile(r"^\s*\d+\s*/\s*\d+\s+(\w+)\s+(\w+)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=800, help="width and height in pixels")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        print(f"flow plot: no GDS {arguments.gds}")
        return 1
    properties = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not properties.is_file():
        print(f"flow plot: no layer properties {properties}")
        return 1

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    shown = 0
    for layer in view.each_layer():
        entry = ENTRY.match(layer.name)
        layer.visible = bool(entry) and entry[1] in COLOURS and entry[2] == "drawing"
        if layer.visible:
            layer.fill_color = layer.frame_color = COLOURS[entry[1]]
            layer.dither_pattern = 0
            shown += 1
    if shown == 0:
        print("flow plot: none of the routing layers is in the layer properties")
        return 1
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(arguments.png), arguments.size, arguments.size, 0, 0, 0, view.box(), False)
    print(f"flow plot: {arguments.png} ({arguments.png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
