# ==============================================================================
# picture.py : PNG of a drawn cell or routed block
# ==============================================================================

# Run as: klayout -zz -r layout/picture.py -rd gds=build/gds/ring.gds -rd png=doc/plots/ring_layout.png
# and add -rd style=routed for the routed logic.

import pya

# layer, colour, stipple (0 solid, 1 hollow, 5 sparse dots)
STYLES = {
    "drawn": ([
        ((31, 0), 0xb0d8b0, 1),
        ((14, 0), 0xe8c890, 1),
        ((1, 0),  0x30a030, 0),
        ((5, 0),  0xd03030, 0),
        ((8, 0),  0x3060d0, 5),
        ((10, 0), 0xa040c0, 5),
        ((30, 0), 0xe08020, 5),
        ((50, 0), 0x20a0a0, 5),
    ], (1200, 800)),
    "routed": ([
        ((1, 0),   0xb0d8b0, 1),
        ((5, 0),   0xe0a0a0, 0),
        ((8, 0),   0x3060d0, 5),
        ((10, 0),  0xd03030, 5),
        ((30, 0),  0x30a030, 5),
        ((50, 0),  0xe08020, 5),
        ((67, 0),  0xa040c0, 5),
        ((126, 0), 0x808080, 1),
        ((134, 0), 0x404040, 1),
    ], (1000, 1000)),
}

layers, (width, height) = STYLES[globals().get("style", "drawn")]

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.clear_layers()
for (layer, datatype), colour, stipple in layers:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)  # noqa: F821
