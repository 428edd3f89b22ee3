import glob
import os

import pya

PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

for path in sorted(glob.glob("build/layout/*.gds")):
    name = os.path.splitext(os.path.basename(path))[0]
    view = pya.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = max(300, min(1200, int(1600 * box.height() / box.width())))
    view.save_image(f"doc/{name}.png", 1600, height)
