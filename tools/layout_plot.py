#!/usr/bin/env python3
"""Draws the routed lane logic from the flow's final GDS into a PNG for the datasheet."""
import os
import struct
import sys

import klayout.db as db
import klayout.lay as lay


def strip_text(path):
    with open(path, "rb") as image:
        data = image.read()
    kept = [data[:8]]
    offset = 8
    while offset < len(data):
        (length,) = struct.unpack(">I", data[offset:offset + 4])
        kind = data[offset + 4:offset + 8]
        end = offset + 12 + length
        if kind not in (b"tEXt", b"iTXt", b"zTXt"):
            kept.append(data[offset:end])
        offset = end
    with open(path, "wb") as image:
        image.write(b"".join(kept))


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

    # routing metals only, solid, lower layers drawn first
    colours = {20: 0x3060c0, 30: 0x30a050, 40: 0xc04040, 50: 0xd09020, 60: 0x8040b0, 70: 0x208090}
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        routed = properties.source_layer in colours and properties.source_datatype == 0
        properties.visible = routed
        if routed:
            properties.fill_color = colours[properties.source_layer]
            properties.frame_color = colours[properties.source_layer]
            properties.dither_pattern = 0
            properties.transparent = False
        view.set_layer_properties(layers, properties)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # KLayout writes the cell and view box as text chunks, which are dropped
    view.save_image_with_options(output, 640, 640, 0, 0, 0, db.DBox(), False)
    strip_text(output)
    size = os.path.getsize(output)
    print(f"{output}: {size} bytes")


if __name__ == "__main__":
    main()
