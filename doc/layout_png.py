#!/usr/bin/env python3
import argparse
import os
import pathlib

import pya

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers only, so that pins, labels and the PCells' text markers stay out of the picture
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}


def main():
    parser = argparse.ArgumentParser(description="Picture of a built cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    view = pya.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = round(arguments.width * box.height() / box.width())
    view.save_image_with_options(arguments.png, arguments.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
