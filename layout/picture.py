# ==============================================================================
# picture.py : PNG of a drawn cell for the documents
# ==============================================================================

# Run as: klayout -zz -r layout/picture.py -rd gds=build/gds/ring.gds -rd png=doc/plots/ring_layout.png

import pya

# layer, colour, stipple (0 solid, 1 hollow, 5 sparse dots)
STYLE = [
    ((31, 0), 0xb0d8b0, 1),
    ((14, 0), 0xe8c890, 1),
    ((1, 0),  0x30a030, 0),
    ((5, 0),  0xd03030, 0),
    ((8, 0),  0x3060d0, 5),
    ((10, 0), 0xa040c0, 5),
    ((30, 0), 0xe08020, 5),
    ((50, 0), 0x20a0a0, 5),
]

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.clear_layers()
for (layer, datatype), colour, stipple in STYLE:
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
view.save_image_with_options(png, 1200, 800, 0, 0, 0, pya.DBox(), False)  # noqa: F821
