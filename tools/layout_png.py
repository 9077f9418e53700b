import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1200
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Implants, markers and fill blocks hide the devices at this scale
HIDDEN = {
    (14, 0), (7, 0), (7, 21), (28, 0), (111, 0), (52, 0), (128, 0), (24, 0),
    (189, 4), (44, 0), (99, 31), (40, 0), (63, 0), (46, 21),
}


def render(gds, png, properties):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cells()
    if len(top) != 1:
        raise ValueError(f"{gds}: expected one top cell, found {len(top)}")
    bounds = top[0].dbbox()
    if bounds.empty() or bounds.width() == 0 or bounds.height() == 0:
        raise ValueError(f"{gds}: top cell {top[0].name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        if key in HIDDEN:
            layer.visible = False
    view.zoom_box(bounds.enlarged(bounds.width() * 0.01, bounds.height() * 0.01))
    height = int(WIDTH_PX * bounds.height() / bounds.width())
    view.save_image(png, WIDTH_PX, height)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py IN.gds OUT.png")
    if not os.path.isfile(argv[1]):
        sys.exit(f"{argv[1]}: no such file")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if not os.path.isfile(properties):
        sys.exit(f"{properties}: no such file")
    render(argv[1], argv[2], properties)


if __name__ == "__main__":
    main(sys.argv)
