# ============================================================================
# picture.py  picture of one drawn block
# ============================================================================
# Generates doc/BLOCK_layout.png from the GDS that layout/boglpf_BLOCK.py
# writes. Run as: klayout -zz -r layout/picture.py -rd gds=FILE -rd png=FILE

import os
import pya

GDS = globals().get("gds", "build/layout/boglpf_ladder.gds")
PNG = globals().get("png", "doc/ladder_layout.png")
# layer, colour, fill pattern (0 solid, 1 hollow, 5 and 9 hatched), in drawing order
STYLE = [
    ((31, 0),  "#d8ecd0", 0),    # NWell
    ((1, 0),   "#3caa3c", 0),    # Activ
    ((5, 0),   "#d03030", 0),    # GatPoly
    ((8, 0),   "#3060d0", 5),    # Metal1
    ((10, 0),  "#c0a000", 9),    # Metal2
    ((30, 0),  "#e07020", 9),    # Metal3
    ((50, 0),  "#a040c0", 5),    # Metal4
    ((67, 0),  "#20a0a0", 9),    # Metal5
    ((36, 0),  "#606060", 0),    # MIM
    ((126, 0), "#404040", 1),    # TopMetal1
]

view = pya.LayoutView()
index = view.load_layout(GDS)
for (layer, datatype), colour, pattern in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image_with_options(PNG, 1100, 900, 0, 0, 0, pya.DBox(), False)
print(f"wrote {PNG}")
