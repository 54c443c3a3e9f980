# Layout picture

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# draw every layer with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# write a small picture on white
view.set_config("background-color", "#ffffff")
view.save_image_with_options(png, 900, 700, 0, 0, 0, view.box(), False)
print(f"wrote {png}")
