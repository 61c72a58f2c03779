# ============================================================================
# plot_layout.py    PNG of the lna_core GDS for the datasheet
# ============================================================================
#
# klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG [-rd width=PX]

import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds") or os.environ.get("GDS")
png = globals().get("png") or os.environ.get("PNG")
width = int(globals().get("width") or 1200)
if not gds or not png:
    raise SystemExit("plot_layout: gds and png must be given")

# Drawn layers only, lowest first, so that the MIM plates do not hide the array
LAYERS = [
    ("31/0", "#b0d0b0", 1), ("1/0", "#40a040", 2), ("5/0", "#d04040", 3),
    ("8/0", "#4060d0", 4), ("10/0", "#c0a020", 5), ("30/0", "#20b0b0", 6),
    ("50/0", "#a040c0", 7), ("67/0", "#808080", 8), ("36/0", "#e08020", 9),
    ("126/0", "#606060", 10), ("28/0", "#f0f0a0", 11),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for spec, colour, order in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = spec
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 5 if spec in ("67/0", "126/0", "36/0", "31/0") else 0
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = int(width * box.height() / box.width()) + 1
view.save_image(png, width, height)
