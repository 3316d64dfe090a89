"""Unit array layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/unit_array.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/unit_array_layout.png"

# Drawn layers of the kit and their colours, bottom to top
layers = [
    ("diff", 65, 20, 0x2e9e3e),
    ("tap", 65, 44, 0x7fbf5f),
    ("poly", 66, 20, 0xd03030),
    ("li1", 67, 20, 0x8a6cc8),
    ("met1", 68, 20, 0x3a6fd8),
    ("met2", 69, 20, 0xd86fb0),
    ("met3", 70, 20, 0x2ab5c0),
    ("met4", 71, 20, 0xe09a2a),
]

# Load the layout and show only the drawn layers
print(f"reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for name, layer, datatype, colour in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if name in ("diff", "tap") else 2
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

# Write a small picture of the whole cell
view.zoom_fit()
view.save_image_with_options(png, 800, 900, 0, 0, 0, db.DBox(), False)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
