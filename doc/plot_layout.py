import os
import sys

import pya

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_core.png"
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, size, size)
print(f"wrote {png}")
