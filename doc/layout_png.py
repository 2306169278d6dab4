# ============================================================================
# layout_png.py         PNG of the drawn maira_tc layout
# ============================================================================
# Writes doc/maira_tc_layout.png from build/gds/maira_tc.gds (make gds first),
# with the kit's layer colours.
import os
import sys

import klayout.lay as lay

GDS = "build/gds/maira_tc.gds"
PNG = "doc/maira_tc_layout.png"
LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

if not os.path.isfile(GDS):
    sys.exit(f"layout_png.py: {GDS} is missing, run make gds")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 640)
print(f"wrote {PNG}")
