import pya

view = pya.LayoutView()
view.load_layout("build/layout/ota_core.gds", 0)
view.max_hier()

# DRAWN LAYERS
# diffusion, poly, li, m1 to m4 and the MIM plate, each in its own colour
shown = {
    (65, 20): 0x2e7d32, (66, 20): 0xc62828, (67, 20): 0x8e24aa, (68, 20): 0x1565c0,
    (69, 20): 0x00838f, (70, 20): 0xef6c00, (71, 20): 0x6d4c41, (89, 44): 0x37474f,
}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in shown
    if key in shown:
        node.fill_color = shown[key]
        node.frame_color = shown[key]
        node.dither_pattern = 5
    view.set_layer_properties(layers, node)
    layers.next()

view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image("doc/ota_core_layout.png", 640, 640)
