import pya

# run by klayout -zz with -rd gds=... -rd png=...
COLOURS = {(64, 20): 0x60c060, (65, 20): 0x009000, (65, 44): 0x008080, (66, 20): 0xe00000, (86, 20): 0xffb0b0,
           (68, 20): 0x2040ff, (69, 20): 0xe000e0, (70, 20): 0x00b0b0, (71, 20): 0xc08000, (89, 44): 0x909090}

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    colour = COLOURS.get((properties.source_layer, properties.source_datatype))
    properties.visible = colour is not None
    if colour is not None:
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 2 if colour in (0x60c060, 0x909090) else 1
    view.set_layer_properties(layers, properties)
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
view.save_image(png, 560, round(560 * extent.height() / extent.width()))
