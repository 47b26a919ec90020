import os
import sys

import pya

# Generator of doc/layout_core.png (make plot-layout), which is committed.

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_core.png"
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# the kit's device texts hide the port labels
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.layer_index() >= 0:
        info = view.cellview(0).layout().get_info(node.layer_index())
        node.visible = (info.layer, info.datatype) not in ((40, 0), (51, 0), (52, 0), (63, 0))
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, size, size)
print(f"wrote {png}")
