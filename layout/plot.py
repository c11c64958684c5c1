"""Writes a picture of a GDS cell with the kit's KLayout layer colours.

Run with the Python that carries the klayout module:
    $PYTHON_EXE layout/plot.py build/gds/ota.gds doc/ota_layout.png [WIDTH]
"""

import os
import sys

import klayout.lay as lay


def plot(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot.py CELL.gds OUT.png [WIDTH]")
    plot(sys.argv[1], sys.argv[2], *[int(width) for width in sys.argv[3:]])
