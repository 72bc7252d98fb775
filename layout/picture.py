import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# labels, pins and cuts clutter a picture of the whole core
cut_layers = {66, 67, 68, 69, 70, 71}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    if node.source_datatype in (5, 16) or (node.source_datatype == 44 and node.source_layer in cut_layers):
        node.visible = False
    layers.current_layer_properties = node
    view.set_layer_properties(layers, node)
    layers.next()
view.save_image(png, 1200, 1000)
