import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
for layer in view.each_layer():
    info = layer.source_layer, layer.source_datatype
    layer.visible = info in {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (128, 0)}
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1400, 1000)
