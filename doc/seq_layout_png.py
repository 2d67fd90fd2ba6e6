import os

import klayout.lay as lay

LAYERS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
FINAL = "build/flow/results/ihp-sg13g2/lismon_seq/base/6_final.gds"

view = lay.LayoutView()
view.load_layout(FINAL, False)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image("doc/lismon_seq.png", 600, 600)
