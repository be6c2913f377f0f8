# Picture of the routed controller for doc/ (make flow-png), run by klayout -zz
import os

import pya

# li1, met1 to met5 and their vias
SHOWN = {(67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44),
         (71, 20), (71, 44), (72, 20)}

view = pya.LayoutView()
view.load_layout(os.environ["LAYOUT"], False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(os.environ["PNG"], 800, 800)
