import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
DRAWINGS = [("outskew_slice.gds", "slice-layout.png"), ("outskew_bias.gds", "bias-layout.png")]

for gds, png in DRAWINGS:
    view = pya.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "gds", gds), True)
    view.load_layer_props(PROPS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    path = os.path.join(ROOT, "doc", png)
    view.save_image(path, 900, round(900 * box.height() / box.width()) + 40)
    print(f"wrote {path}")
