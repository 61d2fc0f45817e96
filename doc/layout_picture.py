# Layout picture for the datasheets: klayout -zz -rd gds=GDS -rd png=PNG -r doc/layout_picture.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1100)
