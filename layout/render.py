# ============================================================================
# render.py   generates doc/core_layout.png from the core GDS
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

# run from the project root
GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
WIDTH = 900
MARGIN = 2.0

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

box = view.cellview(0).cell.dbbox().enlarged(MARGIN, MARGIN)
height = round(WIDTH * box.height() / box.width())
view.zoom_box(box)
view.save_image(PNG, WIDTH, height)
print(f"{PNG}: {WIDTH} x {height} px, {os.path.getsize(PNG) // 1024} kB")
