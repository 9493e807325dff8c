"""Writes doc/CELL_layout.png, a picture of a drawn block, from build/layout/CELL.gds.

Run from the project root after `make layout`:
    $PYTHON_EXE tools/layout_picture.py tw_ota
The colours are the kit's KLayout layer properties. Implants and markers are hidden so
that the diffusion, poly and metals stay readable.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (66, 44), (67, 44), (68, 44), (69, 44)}
WIDTH = 900


def main(cell):
    gds = Path(f"build/layout/{cell}.gds")
    png = Path(f"doc/{cell}_layout.png")
    if not gds.is_file():
        sys.exit(f"{gds}: no such file; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        layer = node.current()
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
        node.next()
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(png), WIDTH, height)
    print(f"wrote {png}, {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_picture.py CELL")
    main(sys.argv[1])
