"""Layout picture"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Render every level with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.zoom_fit()
box = view.box()
width = 800
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"png: {png} {width} x {height}")
