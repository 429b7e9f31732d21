# ----------------------------------------------------------------------------
# plot.py   renders a drawn block to a small PNG
# ----------------------------------------------------------------------------
# klayout -zz -r layout/plot.py -rd out=doc/plots/tia_pair.png [-rd gds=...] [-rd size=WxH]
import pya

gds = globals().get("gds", "build/gds/tia_pair.gds")
out = globals().get("out", "doc/plots/tia_pair.png")
width, height = (int(value) for value in globals().get("size", "800x1060").split("x"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()

# ---- layers shown ----------------------------------------------------------
# name        layer  colour
shown = [
    ("activ",     1,  0x30c030),
    ("gatpoly",   5,  0xd04040),
    ("nwell",     31, 0xc0c0ff),
    ("metal1",    8,  0x4060ff),
    ("metal2",    10, 0xb040e0),
    ("metal3",    30, 0x20b0b0),
    ("metal4",    50, 0xe08020),
    ("metal5",    67, 0xa0a000),
    ("topmetal1", 126, 0x808080),
]
view.clear_layers()
for name, layer, colour in shown:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/0@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5 if layer in (31, 67, 126) else 1
    view.insert_layer(view.end_layers(), properties)

view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(out, width, height)
