import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/sq_array.gds"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# Drawn layers only. Pins and text would hide the cell at this scale.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (14, 0), (31, 0)}


def plot(cell_name, path, width, margin):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.cellview(index).cell_name = cell_name
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    box = view.cellview(index).cell.dbbox().enlarged(margin)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(path, width, height, 0, 0, 0, box, False)


os.makedirs("doc", exist_ok=True)
plot("sq_array", "doc/sq_array.png", 640, 0.5)
plot("sq_cell8t", "doc/sq_cell8t.png", 500, 0.1)
