import datetime

import gdstk

ROTATIONS = {(1, 1): (0.0, False), (1, -1): (0.0, True), (-1, -1): (3.141592653589793, False), (-1, 1): (3.141592653589793, True)}


def library(kit, top):
    """A gdstk library of the drawing and every drawing it references, in micrometres on a 1 nm grid."""
    made = {}
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for drawing in top.cells():
        cell = gdstk.Cell(drawing.name)
        for layer, box in drawing.shapes:
            number, kind = kit.layers[layer]
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000), layer=number, datatype=kind))
        for text, layer, box in drawing.labels:
            number, kind = kit.labels[layer]
            cell.add(gdstk.Label(text, (box.cx / 1000, box.cy / 1000), layer=number, texttype=kind))
        for inner, place in drawing.refs:
            rotation, reflection = ROTATIONS[(place.mx, place.my)]
            cell.add(gdstk.Reference(made[inner.name], (place.dx / 1000, place.dy / 1000), rotation=rotation, x_reflection=reflection))
        made[drawing.name] = cell
        lib.add(cell)
    return lib


def write(kit, top, path):
    # A fixed timestamp makes the same drawing give the same bytes, so a run can name its layout by hash.
    library(kit, top).write_gds(str(path), timestamp=datetime.datetime(2000, 1, 1))
    return path
