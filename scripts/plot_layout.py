#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
LAYER_PROPERTIES = os.path.join(KIT, "tech", "sg13g2.lyp")
CELLS = ["comparator", "ladder", "summer"]

# Marker and text layers of the PCells only clutter the picture.
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (111, 0), (28, 0), (128, 0), (32, 0)}


def plot(name, folder, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(os.path.join(ROOT, "build", "gds", name + ".gds"), True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype not in (0, 25):
            node.visible = False
        layers.next()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    path = os.path.join(folder, name + ".png")
    view.save_image_with_options(path, width, height, 0, 1, 0, box, False)
    return path


def main():
    folder = os.path.join(ROOT, "doc", "img")
    os.makedirs(folder, exist_ok=True)
    for name in sys.argv[1:] or CELLS:
        path = plot(name, folder)
        print("wrote", path, os.path.getsize(path), "bytes")


if __name__ == "__main__":
    main()
