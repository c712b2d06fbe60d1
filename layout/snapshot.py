# klayout -zz -r layout/snapshot.py, from the project's root after make layout
import os

import pya

view = pya.LayoutView()
view.load_layout("build/layout/sense_slice.gds", True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image("doc/sense_slice_layout.png", 260, round(260 * box.height() / box.width()))
