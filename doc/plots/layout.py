"""Draws doc/plots/layout_array.png, the datasheet's picture of the drawn array, from the GDS that make layout writes."""

import os
import pya

here = os.path.dirname(os.path.abspath(__file__))
gds = os.environ.get("BRAMP_ARRAY_GDS", "build/layout/bramp_array.gds")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# diffusion, poly and the first three metals only, so the straps stay readable
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image(os.path.join(here, "layout_array.png"), 1100, 660)
