# ============================================================================
# plot_layout.py    Labelled PNG of the lna_core GDS
# ============================================================================
#
# klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG [-rd width=PX]

import os
import re

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds") or os.environ.get("GDS")
png = globals().get("png") or os.environ.get("PNG")
width = int(globals().get("width") or 1200)
if not gds or not png:
    raise SystemExit("plot_layout: gds and png must be given")

# The layout script writes the region boxes beside the GDS
regions_path = os.path.splitext(gds)[0] + ".regions"
if not os.path.exists(regions_path):
    raise SystemExit(f"plot_layout: no region file {regions_path}")
regions = []
with open(regions_path) as handle:
    for line in handle:
        words = line.split()
        if len(words) != 5:
            raise SystemExit(f"plot_layout: cannot read '{line.strip()}' in {regions_path}")
        regions.append((re.sub(r"_(?=[a-z])", " ", words[0]), *map(float, words[1:])))

# ---------------------------------------------------------------- layers
# Lowest first, so that the MIM plates do not hide the devices. TopMetal1
# comes last in a light hatch, so the straps show over the capacitors.
LAYERS = [
    ("31/0",  "#b0d0b0", "NWell"),
    ("1/0",   "#40a040", "Activ"),
    ("5/0",   "#d04040", "GatPoly"),
    ("8/0",   "#4060d0", "Metal1"),
    ("10/0",  "#c0a020", "Metal2"),
    ("30/0",  "#20b0b0", "Metal3"),
    ("50/0",  "#a040c0", "Metal4"),
    ("67/0",  "#909090", "Metal5"),
    ("36/0",  "#e08020", "MIM"),
    ("126/0", "#202020", "TopMetal1"),
]
DITHERED = {"31/0": 5, "67/0": 5, "36/0": 5, "126/0": 9}
FRAME = (250, 0)
TEXT = (251, 0)

# ---------------------------------------------------------------- annotations
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu
box = top.dbbox()
frame = layout.layer(*FRAME)
text = layout.layer(*TEXT)
size = box.height() / 40.0


def um(value):
    return int(round(value / dbu))


def label(string, x, y):
    shape = db.Text(string, db.Trans(um(x), um(y)))
    shape.size = um(size)
    top.shapes(text).insert(shape)


# Regions as open frames, each marked by its number at its top left corner
# and named in the key beside the legend, so that no two names overlap
for number, (name, x1, y1, x2, y2) in enumerate(regions, 1):
    outer = db.Box(um(x1), um(y1), um(x2), um(y2))
    top.shapes(frame).insert(db.Region(outer) - db.Region(outer.enlarged(-um(0.4), -um(0.4))))
    label(str(number), x1 + 0.8, y2 - 0.8 - size)

# Legend of the layers and key of the regions to the east of the core
legend_x = box.right + 6.0
entries = len(LAYERS) + len(regions) + 1
step = box.height() / (entries + 1)
swatch = step * 0.6
for index, (spec, colour, name) in enumerate(LAYERS):
    y = box.top - (index + 1) * step
    number, datatype = map(int, spec.split("/"))
    top.shapes(layout.layer(number, datatype)).insert(
        db.Box(um(legend_x), um(y), um(legend_x + swatch), um(y + swatch)))
    label(name, legend_x + swatch + 2.0, y)
for index, (name, *_) in enumerate(regions, 1):
    y = box.top - (len(LAYERS) + 1 + index) * step
    label(f"{index} {name}", legend_x, y)

# ---------------------------------------------------------------- picture
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", str(size))
index = view.create_layout(True)
view.active_cellview().layout().assign(layout)
view.active_cellview().cell_name = top.name
view.clear_layers()
for spec, colour, name in LAYERS + [("250/0", "#000000", "frame"), ("251/0", "#000000", "text")]:
    node = lay.LayerPropertiesNode()
    node.source = spec
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = DITHERED.get(spec, 0)
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()
extent = db.DBox(box.left - 2.0, box.bottom - 2.0, legend_x + swatch + 4.0 + 10.0 * size, box.top + 2.0)
view.zoom_box(extent)
height = int(width * extent.height() / extent.width()) + 1
view.save_image(png, width, height)
