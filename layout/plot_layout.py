# Renders build/layout/sha.gds to doc/sha_layout.png for the documents.
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sha.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/sha_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# 1200 px keeps the PNG near 100 kB
view.save_image(png, 1200, 600)
