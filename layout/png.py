# =============================================================================
# png.py - picture of a drawn block for the documents
# =============================================================================
"""Draws build/gds/CELL.gds into doc/img/CELL.png with the kit's layer colours.

    $PYTHON_EXE layout/png.py CELL

Run by `make layout-png` (after `make layout`). Only diffusion, poly, the
n-wells, the metals, MIM and the poly-resistor marker are shown, so that
devices and wiring stand out.
"""
import os
import sys

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
if len(sys.argv) != 2:
    sys.exit("usage: $PYTHON_EXE layout/png.py CELL")
GDS = os.path.join(ROOT, "build", "gds", sys.argv[1] + ".gds")
PNG = os.path.join(ROOT, "doc", "img", sys.argv[1] + ".png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                   "tech", "sg13g2.lyp")

# ---- layers shown -----------------------------------------------------------
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0),
         (31, 0), (128, 0)}
HEIGHT = 1100                    # pixels; the width follows the cell's aspect

if not os.path.exists(GDS):
    sys.exit(f"png.py: {GDS} is missing; run `make layout` first")
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, int(HEIGHT * box.width() / box.height()) + 20, HEIGHT)
print(f"png.py: wrote {os.path.normpath(PNG)}, {os.path.getsize(PNG) // 1024} kB")
