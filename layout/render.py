import sys

import klayout.lay as lay

# LAYERS SHOWN
# Wells, diffusion, poly, the three routing metals and the MIM plates; cuts and
# implants are left out so that the floorplan reads at a small size.
SHOWN = [
    ("64/18", "#404040", 4), ("64/20", "#2060c0", 2), ("65/20", "#20a020", 0), ("65/44", "#a0a020", 0),
    ("66/20", "#d02020", 0), ("68/20", "#6060ff", 1), ("69/20", "#d060d0", 1), ("70/20", "#20c0c0", 1),
    ("89/44", "#e09020", 0),
]

# The assembly's own routes, met4 and met5, shown with --routes
ROUTES = [("71/20", "#808000", 1), ("72/20", "#ff2020", 0)]

gds, png = sys.argv[1], sys.argv[2]
if "--routes" in sys.argv[3:]:
    SHOWN += ROUTES
view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for source, colour, pattern in SHOWN:
    properties = lay.LayerPropertiesNode()
    properties.source = source
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 860)
