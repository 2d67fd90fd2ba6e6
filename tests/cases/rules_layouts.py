import klayout.db as db

from lismon.rules import layer_numbers

DBU = 0.001


def write(path, shapes):
    """Write (layer name, x0, y0, x1, y1) boxes in um to a one-cell GDS."""
    layers = layer_numbers()
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("case")
    for name, x0, y0, x1, y1 in shapes:
        index = layout.layer(*layers[name])
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def tie_case(path, distance, tie_left=True):
    """An N+ area whose far side lies distance um from a substrate tie."""
    n_plus = ("Activ", 0.0, 0.0, 0.5, 1.0)
    offset = 0.5 - distance - 1.0 if tie_left else distance
    tie = [("Activ", offset, 0.0, offset + 1.0, 1.0), ("pSD", offset - 0.03, -0.03, offset + 1.03, 1.03)]
    return write(path, [n_plus, *tie])


def spacing_case(path, layer, width, run, space, wide_left=True):
    """A line of the given width beside a 0.3 um line, run um side by side with space um between."""
    wide = (0.0, width)
    narrow = (width + space, width + space + 0.3)
    if not wide_left:
        narrow, wide = (0.0, 0.3), (0.3 + space, 0.3 + space + width)
    return write(path, [(layer, *wide[:1], 0.0, wide[1], run), (layer, narrow[0], 0.0, narrow[1], run)])
