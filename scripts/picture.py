# Run as: klayout -zz -r scripts/picture.py -rd gds=CELL.gds -rd png=CELL.png
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image_with_options(png, 1400, 900, 0, 0, 0, pya.DBox(), False)
