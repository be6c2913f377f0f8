# Picture of the drawn trim array for doc/ (make layout-png), run by klayout -zz
import os

import pya

SHOWN = {(65, 20), (65, 44), (66, 20), (69, 20), (70, 20), (72, 20)}

view = pya.LayoutView()
view.load_layout(os.environ["LAYOUT"], False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(os.environ["PNG"], 900, 1000)
