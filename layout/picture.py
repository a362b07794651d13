# ----------------------------------------------------------------------------
# picture.py   picture of one block's layout for the documents
# ----------------------------------------------------------------------------
# make png runs it for each block after the block's own layout script, with
# the cell and its picture height given as -rd cell=tw_core -rd height=760

import os
import pya

WIDTH = 900

gds     = f"build/gds/{cell}.gds"
picture = f"doc/{cell}_layout.png"

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(picture, WIDTH, int(height))
