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


def wide_pair_case(path, layer, width, run, space, piece=None):
    """Two lines of the given width side by side, each drawn in pieces piece um long if given."""
    step = piece or run
    starts = [index * step for index in range(round(run / step))]
    shapes = []
    for x0 in (0.0, width + space):
        shapes += [(layer, x0, y0, x0 + width, min(y0 + step, run)) for y0 in starts]
    return write(path, shapes)


def u_case(path, layer, width, run, space):
    """A U-shaped polygon whose arms, one of the given width and one of 0.3 um, run space um apart."""
    right = width + space + 0.3
    return write(path, [(layer, 0.0, 0.0, width, run), (layer, width + space, 0.0, right, run),
                        (layer, 0.0, -0.3, right, 0.0)])
