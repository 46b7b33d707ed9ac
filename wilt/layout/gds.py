import gdstk

from wilt import tech


def write_gds(slice_, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(slice_.name)
    for shape in slice_.shapes:
        layer, datatype = shape.layer
        cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                                 layer=layer, datatype=datatype))
    for label in slice_.labels:
        layer, texttype = label.layer
        cell.add(gdstk.Label(label.text, (label.x, label.y), layer=layer, texttype=texttype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path
