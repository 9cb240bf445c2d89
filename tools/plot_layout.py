import os

import pya

GDS = os.environ.get("DAC_ARRAY_GDS", "build/layout/dac_array.gds")
PNG = os.environ.get("DAC_ARRAY_PNG", "doc/dac_array_layout.png")
HIDDEN = {(67, 0), (126, 0), (125, 0)}  # the tail_rtn planes would hide everything under them

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

properties = view.begin_layers()
while not properties.at_end():
    layer = properties.current()
    layer.visible = (layer.source_layer, layer.source_datatype) not in HIDDEN
    view.set_layer_properties(properties, layer)
    properties.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1600, 460)
print(f"wrote {PNG}")
