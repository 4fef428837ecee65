# klayout -zz -r layout/picture.py -rd gds=build/layout/eadc_ramps.gds -rd png=doc/eadc_ramps_layout.png

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Implants and wells only cloud the picture.
for layer in view.each_layer():
    if layer.source_layer in (93, 94, 95, 125) or (layer.source_layer, layer.source_datatype) == (64, 20):
        layer.visible = False

view.zoom_fit()
view.save_image(png, 900, 760)
