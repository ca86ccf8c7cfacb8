import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"

# LAYER COLOURS
STYLE = [
    ("nwell", 64, 20, 0xc8c8c8, 0, 1),
    ("diff", 65, 20, 0x20a020, 5, 2),
    ("tap", 65, 44, 0x107010, 5, 2),
    ("poly", 66, 20, 0xd03030, 5, 2),
    ("li", 67, 20, 0x8040c0, 9, 1),
    ("met1", 68, 20, 0x3070f0, 9, 1),
    ("met2", 69, 20, 0xe0a000, 9, 1),
    ("met3", 70, 20, 0x00b0b0, 5, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, False)
view.clear_layers()
for name, layer, datatype, colour, pattern, width in STYLE:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.width = width
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1200, 680)
