#!/usr/bin/env python3
"""Draws the routed lane logic from the flow's final GDS into a PNG for the datasheet."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py FLOW_FOLDER OUTPUT.png")
    flow, output = sys.argv[1:]
    gds = os.path.join(flow, "results/asap7/lane_logic/base/6_final.gds")
    properties = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/asap7/KLayout/asap7.lyp")
    for path in (gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"missing {path}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # metadata stays out of the image
    view.save_image_with_options(output, 640, 640, 0, 0, 0, db.DBox(), False)
    size = os.path.getsize(output)
    print(f"{output}: {size} bytes")


if __name__ == "__main__":
    main()
