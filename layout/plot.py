# ----------------------------------------------------------------------
# plot.py  picture of the drawn integ1
# ----------------------------------------------------------------------
# Run with a Python that has the klayout module ($PYTHON_EXE), after make layout.
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integ1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/integ1_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# tall block: keep the aspect ratio, 900 px high
box = view.active_cellview().cell.dbbox()
height = 900
width = max(200, int(height * box.width() / box.height()))
view.resize(width, height)
view.zoom_fit()
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, width, height)
print(f"wrote {png} ({os.path.getsize(png)} bytes)")
