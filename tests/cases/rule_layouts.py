"""Small layouts for the project's own rule script, each a few shapes in um."""

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL3, METAL4, TOPMETAL2 = (8, 0), (30, 0), (50, 0), (134, 0)


def write(path, shapes):
    """Write shapes, a list of (layer, x1, y1, x2, y2), as the top cell of path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for pair, *box in shapes:
        top.shapes(layout.layer(*pair)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    """A contacted p+ substrate tie, 1 um square, at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus_from_tie(distance, length=1.0, contacted=True, well=False):
    """An N+ strip starting distance um right of a tie's edge."""
    shapes = tie(0, 0) if contacted else [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2)]
    shapes.append((ACTIV, 1 + distance, 0, 1 + distance + length, 1))
    if well:
        shapes.append((NWELL, distance, -1, 2 + distance + length, 2))
    return shapes


def lines(layer, width, other_width, space, run):
    """Two parallel lines, width and other_width wide, space apart along run."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other_width)]
