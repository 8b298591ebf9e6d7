import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech"
SOURCE = ROOT / "build/layout/preamp.gds"
IMAGE = Path(os.environ.get("IMAGE", ROOT / "doc/preamp_layout.png"))

view = pya.LayoutView()
view.load_layout(str(SOURCE), True)
view.load_layer_props(str(TECH / "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# the routing metals hide the devices, so they are shown as outlines only
for layer in view.each_layer():
    if layer.source_layer in (30, 50, 67, 126) and layer.source_datatype == 0:
        layer.dither_pattern = 1
        layer.transparent = True
    elif layer.source_datatype != 0 or layer.source_layer == 63:
        layer.visible = False

view.zoom_fit()
view.save_image(str(IMAGE), 900, 900)
print(IMAGE, IMAGE.stat().st_size, "bytes")
