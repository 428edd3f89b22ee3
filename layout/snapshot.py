import os

import pya

PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout("build/layout/nc_membrane.gds", True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image("doc/nc_membrane.png", 1600, 600)
