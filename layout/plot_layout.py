#!/usr/bin/env python3
# cw_core layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/cw_core.gds"
PICTURE = sys.argv[1] if len(sys.argv) > 1 else "doc/cw_core_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Render the top cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PICTURE, 640, 780)
print(f"wrote {PICTURE}")
