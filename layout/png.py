# ============================================================================
# png.py    Picture of the core layout for the documents
# ============================================================================
# Run as: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
import os

import pya

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(tech)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# Hide the fill-like layers so that the devices and wiring stay readable
hidden = {"TopMetal1", "MIM", "Vmim", "TopVia1", "HeatTrans", "HeatRes", "TEXT", "Substrate"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    if any(name in properties.name for name in hidden):
        properties.visible = False
        layer.current().assign(properties)
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 620)
