import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# kit layer numbers: Activ, GatPoly, Metal1 to Metal5, MIM, TopMetal1, NWell
colors = {
    (1, 0): 0x00CC66, (5, 0): 0xCC0000, (8, 0): 0x3366FF, (10, 0): 0xCC33CC, (30, 0): 0x00AAAA,
    (50, 0): 0xDDAA00, (67, 0): 0x996633, (36, 0): 0xFF6600, (126, 0): 0x888888, (31, 0): 0x99CC99,
}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in colors
    if key in colors:
        node.fill_color = colors[key]
        node.frame_color = colors[key]
        node.dither_pattern = 5
    layer.next()
view.zoom_fit()
view.save_image(png, 1600, 800)
