# klayout -zz -r scripts/render.py -rd gds=FILE -rd png=FILE [-rd box=X0,Y0,X1,Y1 -rd size=W,H]
import pya

COLOURS = {
    (31, 0): 0xb0b0b0, (1, 0): 0x00a000, (14, 0): 0xe8d080, (5, 0): 0xd00000,
    (6, 0): 0x000000, (8, 0): 0x0060ff, (19, 0): 0x00d0d0, (10, 0): 0xff00ff,
    (189, 4): 0x404040, (30, 0): 0xff8000, (50, 0): 0x00b060, (67, 0): 0x8040c0,
    (126, 0): 0x606060, (134, 0): 0x909090,
}
# power straps outlined only, so the signal routing shows through
OUTLINED = {(126, 0), (134, 0), (189, 4)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()
for (layer, datatype), colour in COLOURS.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if (layer, datatype) in ((6, 0), (19, 0)) else 5
    if (layer, datatype) in OUTLINED:
        node.dither_pattern = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
if globals().get("box"):
    x0, y0, x1, y1 = (float(v) for v in box.split(","))
    view.zoom_box(pya.DBox(x0, y0, x1, y1))
else:
    view.zoom_fit()
width, height = (int(v) for v in globals().get("size", "900,1200").split(","))
view.save_image(png, width, height)
