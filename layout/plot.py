"""integrator1 layout plot"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/integrator1_layout.png"
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

print(f"plot: {gds} -> {png}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()

# Render at 800 px wide, keeping the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
width = 800
height = max(200, round(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"plot: {os.path.getsize(png) // 1024} kB, {width} x {height} px")
