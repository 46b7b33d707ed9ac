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

# PIN NAMES
# The labels on purpose 25 are drawn as polygons of KLayout's stroke font on a
# white halo, since its screen font stays a few pixels high at any zoom.
LABEL_PURPOSE = 25
# um
LABEL_HEIGHT = 0.2
HALO = 0.04
# layers of this render only, never written back
LABEL_LAYER = pya.LayerInfo(1025, 0)
HALO_LAYER = pya.LayerInfo(1025, 1)

# FRAME
# um
MARGIN = 0.3
PIXELS_PER_UM = 200
LARGEST = 4000


def draw_labels(layout, cell):
    generator = pya.TextGenerator.default_generator()
    capital = generator.text("X", layout.dbu).bbox().height() * layout.dbu
    texts = pya.Region()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_PURPOSE:
            continue
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = pya.Shapes.STexts
        while not shapes.at_end():
            label = shapes.shape().text.transformed(shapes.trans())
            glyphs = generator.text(label.string, layout.dbu, LABEL_HEIGHT / capital)
            centre = glyphs.bbox().center()
            texts += glyphs.moved(label.x - centre.x, label.y - centre.y)
            shapes.next()
    texts.merge()
    halo = int(round(HALO / layout.dbu))
    cell.shapes(layout.layer(HALO_LAYER)).insert(texts.sized(halo))
    cell.shapes(layout.layer(LABEL_LAYER)).insert(texts)


def add_layer(view, index, layer, colour, dither):
    node = pya.LayerPropertiesNode()
    node.source = f"{layer.layer}/{layer.datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)


view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()
top = view.cellview(index).cell
draw_labels(layout, top)
for (layer, datatype), colour in COLOURS.items():
    dither = 0 if (layer, datatype) in ((6, 0), (19, 0)) else 5
    if (layer, datatype) in OUTLINED:
        dither = 1
    add_layer(view, index, pya.LayerInfo(layer, datatype), colour, dither)
# the last layer of the list is drawn on top
add_layer(view, index, HALO_LAYER, 0xffffff, 0)
add_layer(view, index, LABEL_LAYER, 0x000000, 0)
view.max_hier()

if globals().get("box"):
    frame = pya.DBox(*(float(v) for v in box.split(",")))
else:
    frame = top.dbbox().enlarged(MARGIN, MARGIN)
if globals().get("size"):
    width, height = (int(v) for v in size.split(","))
else:
    scale = min(PIXELS_PER_UM, LARGEST / frame.width(), LARGEST / frame.height())
    width, height = round(frame.width() * scale), round(frame.height() * scale)
view.save_image_with_options(png, width, height, 0, 1, 0, frame, False)
