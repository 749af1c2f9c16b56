# Layout image of one drawn block: klayout -zz -rd cell=NAME -r layout/block_image.py

import os
import pya

# Image size in pixels, near each block's aspect ratio
sizes = {"detector": (900, 360), "vtc_core": (900, 510), "bias": (760, 810)}

name = globals().get("cell")
if name not in sizes:
    raise RuntimeError(f"block_image: give -rd cell= one of {', '.join(sorted(sizes))}, not {name}")
gds = os.environ.get("LAYOUT_GDS", f"build/layout/{name}.gds")
png = os.environ.get("LAYOUT_PNG", f"doc/img/{name}_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(gds):
    raise RuntimeError(f"block_image: no layout at {gds}; run make layout first")

# Draw every level flat with the kit's colours
view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

print(f"block_image: writing {png}")
view.save_image(png, *sizes[name])
