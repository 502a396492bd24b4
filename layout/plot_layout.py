"""docs/plots/layout_rlg_core.png: a picture of build/rlg_core.gds (make layout first).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_layout.py
"""
import os
import pya

gds = os.environ.get("GDS", "build/rlg_core.gds")
png = os.environ.get("PNG", "docs/plots/layout_rlg_core.png")
view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 720, 540)
print(f"wrote {png}")
