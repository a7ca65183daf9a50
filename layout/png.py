# -----------------------------------------------------------------------------
# png.py : layout picture of stage_core from its GDS
# -----------------------------------------------------------------------------

import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# layer: (colour, dither pattern index); drawn bottom to top
STYLE = {
    (64, 20): ("#c8e6c9", 2),   # nwell
    (65, 20): ("#2e7d32", 0),   # diff
    (66, 20): ("#d32f2f", 0),   # poly
    (67, 20): ("#8e24aa", 5),   # li
    (68, 20): ("#1e88e5", 5),   # met1
    (69, 20): ("#f9a825", 5),   # met2
    (70, 20): ("#00897b", 7),   # met3
    (89, 44): ("#6d4c41", 9),   # capm
    (71, 20): ("#ef6c00", 9),   # met4
    (72, 20): ("#5e35b1", 11),  # met5
}
layout = view.cellview(0).layout()
view.clear_layers()
for (l, d), (col, dither) in STYLE.items():
    idx = layout.find_layer(l, d)
    if idx is None:
        continue
    p = lay.LayerPropertiesNode()
    p.source = f"{l}/{d}@1"
    p.fill_color = int(col[1:], 16)
    p.frame_color = int(col[1:], 16)
    p.dither_pattern = dither
    view.insert_layer(view.end_layers(), p)
view.zoom_fit()
bbox = view.cellview(0).cell.dbbox()
height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-9)))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, cell {bbox.width():.1f} x {bbox.height():.1f} um")
