"""Writes a picture of the drawn core: python3 layout/png.py GDS PNG."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# implants, markers and cut layers only clutter a picture at this scale
hidden = {(93, 44), (94, 20), (95, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44), (235, 4), (81, 4), (86, 20), (66, 13)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

view.zoom_fit()
view.save_image(png, 1400, 1000)
