# VTC core layout image

import os
import pya

gds = os.environ.get("LAYOUT_GDS", "build/layout/vtc_core.gds")
png = os.environ.get("LAYOUT_PNG", "doc/img/vtc_core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Draw every level flat with the kit's colours
view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

print(f"vtc_core_image: writing {png}")
view.save_image(png, 900, 510)
