# Picture of a drawn block for the docs: klayout -zz -r scripts/layout_png.py -rd gds=... -rd png=...
import os

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
STRIPS = 3
WIDTH_PX = 1600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()

# The column is long and low, so it is drawn as strips stacked in one picture.
cell = view.active_cellview().cell
box = cell.dbbox()
strip_width = box.width() / STRIPS
strip_height_px = int(WIDTH_PX * box.height() / strip_width) + 8
picture = lay.PixelBuffer(WIDTH_PX, strip_height_px * STRIPS)
picture.fill(0xffffffff)
for index in range(STRIPS):
    left = box.left + index * strip_width
    strip = view.get_pixels_with_options(
        WIDTH_PX, strip_height_px, 0, 0, 0, db.DBox(left, box.bottom - 1, left + strip_width, box.top + 1)
    )
    for y in range(strip_height_px):
        for x in range(WIDTH_PX):
            picture.set_pixel(x, index * strip_height_px + y, strip.pixel(x, y))
picture.write_png(png)
