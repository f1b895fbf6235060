# PNG of a GDS with the kit's layer colours, run by: klayout -zz -r scripts/layout_picture.py -rd gds=IN -rd png=OUT
import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png or not os.path.isfile(gds):
    sys.exit("layout picture: give -rd gds=FILE -rd png=FILE with an existing GDS")

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 700)
