"""Draw a small PNG of the core layout from its GDS with KLayout's own renderer and the kit's
layer colours. Run with $PYTHON_EXE:  $PYTHON_EXE layout/plot.py [in.gds] [out.png]"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cp_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/cp_core_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 1200)
print(f"wrote {png}")
