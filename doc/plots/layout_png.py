"""PNG pictures of the drawn blocks for the datasheet, run by klayout -zz.

klayout -zz -r doc/plots/layout_png.py -rd gds=build/layout/lna_core.gds -rd png=doc/images/lna_core.png
"""

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH_PX = 600

# Only the layers a reader needs to see the devices and their wiring
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (75, 20), (81, 20)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    info = layer.source_layer, layer.source_datatype
    layer.visible = info in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.cellview(0).cell.dbbox()
height = max(1, int(WIDTH_PX * box.height() / box.width()))
view.resize(WIDTH_PX, height)
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, WIDTH_PX, height)
