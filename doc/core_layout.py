# renders the core's layout to doc/core_layout.png: $PYTHON_EXE doc/core_layout.py GDS PNG
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): fill colour, stipple
SHOWN = {
    (64, 20): (0x9fd89f, 5),   # nwell
    (65, 20): (0x2e8b2e, 1),   # diffusion
    (66, 20): (0xd03030, 1),   # poly
    (67, 20): (0x40b0f0, 1),   # li
    (68, 20): (0x3050f0, 1),   # metal1
    (69, 20): (0xe040e0, 1),   # metal2
    (70, 20): (0xffa000, 5),   # metal3
    (71, 20): (0x00d0d0, 5),   # metal4
    (89, 44): (0x909090, 5),   # mim
}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in SHOWN
    if key in SHOWN:
        colour, stipple = SHOWN[key]
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
    view.set_layer_properties(layers, properties)
    layers.next()
view.zoom_fit()
view.save_image(png, 1200, 580)
