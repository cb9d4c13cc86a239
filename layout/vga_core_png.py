# ------------------------------------------------------------------------------
# vga_core_png.py  generates the README picture of the drawn core
# ------------------------------------------------------------------------------
# klayout -zz -r layout/vga_core_png.py -rd gds=GDS -rd png=PNG
import os

import pya

# gds and png come in through -rd
LAYER_COLOURS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawing layers that show the placement, by GDS layer and datatype
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diff
    (65, 44),   # tap
    (66, 20),   # poly
    (67, 20),   # li
    (68, 20),   # met1
    (69, 20),   # met2
    (70, 20),   # met3
    (71, 20),   # met4
    (89, 44),   # capm
}

WIDTH  = 1600
HEIGHT = 1400

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_COLOURS)
view.max_hier()

# hide every layer that is not listed
entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(entry, properties)
    entry.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
