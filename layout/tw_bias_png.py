# ----------------------------------------------------------------------------
# tw_bias_png.py   picture of the bias layout for the documents
# ----------------------------------------------------------------------------
# klayout -zz -r layout/tw_bias_png.py, after layout/tw_bias.py

import os
import pya

GDS     = "build/gds/tw_bias.gds"
PICTURE = "doc/tw_bias_layout.png"
WIDTH   = 900
HEIGHT  = 170

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PICTURE, WIDTH, HEIGHT)
