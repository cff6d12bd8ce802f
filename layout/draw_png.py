# ======================================================================================================================
# draw_png.py: picture of a drawn block, the kit's layer colours
# ======================================================================================================================
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 440, 1100    # pixels: the core is about 87 x 221 um; another block gives its own size

gds, png = sys.argv[1], sys.argv[2]
if len(sys.argv) > 4:
    WIDTH, HEIGHT = int(sys.argv[3]), int(sys.argv[4])
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():           # the PCells' own name texts (layer 63) would cover the units
    props = it.current()
    if props.source_layer == 63:
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, WIDTH, HEIGHT)
print(f"wrote {png}")
