"""Draw the core's GDS into a small PNG for the README (doc/huia_core_layout.png).

Run with the klayout module of $PYTHON_EXE:
    $PYTHON_EXE layout/plot.py build/lay/huia_core.gds doc/huia_core_layout.png
The picture uses the kit's layer colours and shows every layer of the top
cell and its children, seen from above.
"""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args(argv)
    gds = pathlib.Path(arguments.gds)
    if not gds.is_file():
        print(f"error: {gds} is missing")
        return 1
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not kit.is_file():
        print(f"error: {kit} is missing")
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        print(f"error: {gds} has an empty top cell")
        return 1
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)
    print(f"{arguments.png}: {box.width():.1f} x {box.height():.1f} um, {arguments.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
