# ============================================================================
# layout_png.py   Renders a GDS cell to a small PNG
# ============================================================================
# Usage: $PYTHON_EXE scripts/layout_png.py GDS PNG WIDTH

import sys

import klayout.lay as lay

gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])

# GDS layer, fill colour and stipple, lowest first
LAYERS = [
    ("31/0", 0xe8e0c0, 0),   # NWell
    ("1/0",  0x40a040, 0),   # Activ
    ("5/0",  0xd03030, 0),   # GatPoly
    ("8/0",  0x3060d0, 5),   # Metal1
    ("10/0", 0xc0a000, 9),   # Metal2
    ("30/0", 0x00a0a0, 9),   # Metal3
    ("50/0", 0x8040c0, 5),   # Metal4
    ("67/0", 0x808080, 13),  # Metal5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
view.clear_layers()
for source, colour, stipple in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = source
    node.fill_color = 0xff000000 | colour
    node.frame_color = 0xff000000 | colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.max_hier()

layout = view.cellview(index).layout()
box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
height = max(1, round(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
