#!/usr/bin/env python3
"""Generates the datasheet's PNG pictures of the drawn core and macro from their GDS."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
LAYERS = {  # drawn layers shown, the rest hidden
    (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py GDS PNG")
    gds, png = sys.argv[1:]

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in LAYERS
        view.set_layer_properties(layer, node)
        layer.next()

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
