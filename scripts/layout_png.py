# Picture of a drawn block for the docs: klayout -zz -r scripts/layout_png.py -rd gds=... -rd png=...
import os

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH_PX = 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()

cell = view.active_cellview().cell
box = cell.dbbox()
height_px = int(WIDTH_PX * box.height() / box.width()) + 1
margin = 0.5
picture = view.get_pixels_with_options(
    WIDTH_PX, height_px, 0, 0, 0, db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
)
picture.write_png(png)
