# Picture of a drawn block for the documents, run by KLayout:
#   klayout -zz -r layout/picture.py -rd gds=build/gds/glecor_gm.gds -rd png=doc/glecor_gm_layout.png
import os

import pya

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH, HEIGHT = 800, 600

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
