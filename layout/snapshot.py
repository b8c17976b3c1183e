# klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# kit layer numbers: Activ, GatPoly, NWell, Metal1 to Metal5, MIM, TopMetal1
colors = {
    (1, 0): 0x00CC66, (5, 0): 0xCC0000, (31, 0): 0x99CC99, (8, 0): 0x3366FF, (10, 0): 0xCC33CC,
    (30, 0): 0x00AAAA, (50, 0): 0xDDAA00, (67, 0): 0x996633, (36, 0): 0xFF6600, (126, 0): 0x888888,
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
view.save_image(png, 1600, 740)
