import os

import pya

LAYERS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout("build/gds/lismon_core.gds", False)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image("doc/lismon_core.png", 1310, 600)
