# Generates doc/dabra_ctrl.png from the routed GDS that the flow bench leaves in its run folder:
#   $PYTHON_EXE flow/snapshot.py RUN_FOLDER/results/ihp-sg13g2/dabra_ctrl/base/6_final.gds doc/dabra_ctrl.png
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")


def snapshot(gds, png, width=600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: snapshot.py GDS PNG")
    snapshot(sys.argv[1], sys.argv[2])
