# ============================================================================
# layout_png.py   PNG views of the drawn cells' GDS
# ============================================================================

import os
import sys

import klayout.lay as lay

cells = sys.argv[1:] or ["div_balun", "shm", "ring_div"]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for cell in cells:
    gds = f"build/layout/{cell}.gds"
    png = f"doc/plots/{cell}.png"
    if not os.path.isfile(gds):
        sys.exit(f"no {gds}: run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 560)
    print(f"wrote {png}")
