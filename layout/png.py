# ==============================================================================
# png.py  Picture of a drawn block from its GDS
# ==============================================================================
# Run by `make layout-png`, which writes doc/lna_core_layout.png,
# doc/out_buffer_layout.png and doc/det_pair_layout.png.

import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
LAYER_PROPERTIES = os.path.join(KIT, "tech", "sg13g2.lyp")

# text and marker layers that only clutter the picture
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (111, 0), (28, 0), (32, 0), (129, 0)}

gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    raise SystemExit(f"{gds} does not exist, run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

for node in view.each_layer():
    source = (node.source_layer, node.source_datatype)
    if source in HIDDEN or source[1] not in (0, 2, 25):
        node.visible = False
view.zoom_fit()

# the block's own aspect, 560 pixels high and at most 1000 wide
layout = db.Layout()
layout.read(gds)
extent = layout.top_cell().dbbox()
width = min(1000, round(560 * extent.width() / extent.height()))

os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, 560)
print(f"{png}: {os.path.getsize(png) // 1024} kB")
