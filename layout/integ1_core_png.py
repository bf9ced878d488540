import pya

gds = globals().get("gds", "build/layout/integ1_core.gds")
png = globals().get("png", "doc/integ1_core.png")

# drawn layers and their colours
layers = [
    ("nwell", 64, 20, 0xb0b0b0),
    ("diff", 65, 20, 0x2e8b57),
    ("tap", 65, 44, 0x2e8b57),
    ("poly", 66, 20, 0xd62728),
    ("li", 67, 20, 0x9467bd),
    ("met1", 68, 20, 0x1f77b4),
    ("met2", 69, 20, 0xe377c2),
    ("met3", 70, 20, 0x17becf),
    ("capm", 89, 44, 0x8c564b),
    ("met4", 71, 20, 0xff7f0e),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for name, layer, datatype, colour in layers:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if layer in (64, 65) else 0
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 480)
