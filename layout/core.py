#!/usr/bin/env python3
import argparse
import pathlib

import gdstk

from bias import draw_bias
from cb import draw_cb
from draw import Kit
from ota1 import draw_ota1

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELLS = {
    "nicbuf_ota1": (draw_ota1, "circuits/ota1.sp"),
    "nicbuf_cb": (draw_cb, "circuits/cb.sp"),
    "nicbuf_bias": (draw_bias, "circuits/bias.sp"),
}


def main():
    parser = argparse.ArgumentParser(description="Draws the analog core cells into GDS")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to draw (default: all)")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    arguments = parser.parse_args()

    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        draw, schematic = CELLS[name]
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = draw(Kit(library), library, ROOT / schematic)
        library.write_gds(out / f"{name}.gds")
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {out / f'{name}.gds'}")


if __name__ == "__main__":
    main()
