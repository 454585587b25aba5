import os
import sys

import klayout.lay as lay

# Picture of the drawn core for the datasheet, from the GDS that make layout writes:
#   python3 doc/sahwo_core_layout.py build/layout/sahwo_core.gds doc/sahwo_core_layout.png
gds, png = sys.argv[1:3]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 800)
