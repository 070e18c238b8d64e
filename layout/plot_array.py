#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_array.py  Generates the PNG view of the drawn array
# ---------------------------------------------------------------------------
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cindr_array.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/cindr_array.png"
WIDTH, HEIGHT = 1000, 620

# The planes on met4 and met5 cover the whole array, so only diffusion,
# poly and the stripes up to met3 are shown, the metals as outlines.
SOLID, HOLLOW = 0, 1
SHOWN = [
    ("diff",  65, 20, 0x60c060, SOLID),
    ("tap",   65, 44, 0xa08040, SOLID),
    ("poly",  66, 20, 0xe06060, SOLID),
    ("met1",  68, 20, 0x3050d0, HOLLOW),
    ("met2",  69, 20, 0xd09000, HOLLOW),
    ("met3",  70, 20, 0x008080, HOLLOW),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(GDS, False)
view.clear_layers()
for name, layer, datatype, color, pattern in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"{PNG}: {WIDTH} x {HEIGHT}")
