# Picture of a layout for doc/, run by klayout -zz with LAYOUT, PNG, SIZE (WIDTHxHEIGHT) and
# LAYERS (layer/datatype pairs to show, space-separated)
import os

import pya

shown = {tuple(int(number) for number in pair.split("/")) for pair in os.environ["LAYERS"].split()}
width, height = (int(number) for number in os.environ["SIZE"].split("x"))

view = pya.LayoutView()
view.load_layout(os.environ["LAYOUT"], False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(os.environ["PNG"], width, height)
