import os
import sys

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(KIT + "/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide implants and markers so the wiring stays readable
for node in view.each_layer():
    if node.source_layer in (7, 14, 40, 28, 52, 128, 111, 32):
        node.visible = False

box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(target, width, height)
