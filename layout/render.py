# Picture of the four cores

import os
import sys

import klayout.lay as lay

GDS = "build/layout/core4.gds"
PNG = sys.argv[1] if len(sys.argv) > 1 else "doc/core4_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# render the top cell with every level shown
view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
cell = view.active_cellview().layout().top_cell()
view.select_cell(cell.cell_index(), 0)
view.max_hier()
view.zoom_fit()

# keep the picture's aspect to the block's
box = cell.dbbox()
view.save_image(PNG, 800, round(800 * box.height() / box.width()) + 20)
print(f"render: wrote {PNG}")
