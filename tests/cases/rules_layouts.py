# Generates the rules test layouts: plain rectangles, one cell per file, named after the file.

import sys
from pathlib import Path

import klayout.db as db

from gotsa.kit import layer_number


def write(folder, name, shapes):
    """Write (layer name, x1, y1, x2, y2 in um) rectangles in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer_name, *corners in shapes:
        box = db.DBox(*corners)
        cell.shapes(layout.layer(*layer_number(layer_name))).insert(box)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def nplus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def tie_at(folder, distance):
    """A 0.5 um wide N+ strip whose far edge is distance um from the near edge of a tie."""
    shapes = nplus(-0.5, 0, 0, 10) + tie(-distance - 2, 0, -distance, 10)
    return write(folder, f"tie_at_{round(distance * 1000)}nm", shapes)


def no_tie(folder):
    """N+ drawn as two overlapping rectangles, and no tie."""
    return write(folder, "no_tie", nplus(0, 0, 10, 10) + nplus(5, 0, 15, 10))


def transistor(x=0):
    return [("Activ", x - 2, -1, x + 2, 1), ("GatPoly", x - 0.25, -1.5, x + 0.25, 1.5)]


def ring(gap):
    """Tie ring with a 1 um wide bar and a 12 um square hole; a gap in the right bar if gap > 0."""
    shapes = tie(-7, -7, 7, -6) + tie(-7, 6, 7, 7) + tie(-7, -6, -6, 6)
    if gap > 0:
        return shapes + tie(6, -6, 7, -gap / 2) + tie(6, gap / 2, 7, 6)
    return shapes + tie(6, -6, 7, 6)


def ring_closed(folder):
    return write(folder, "ring_closed", transistor() + ring(0))


def ring_gap(folder):
    return write(folder, "ring_gap", transistor() + ring(0.5))


def ring_beside(folder):
    """A closed ring with the transistor just outside it."""
    return write(folder, "ring_beside", transistor(10) + ring(0))


def ring_empty(folder):
    return write(folder, "ring_empty", ring(0))


def ring_corner(folder):
    """The top bar ends where the right bar starts: the ring closes only at the point (6, 6)."""
    shapes = tie(-7, -7, 7, -6) + tie(-7, 6, 6, 7) + tie(-7, -6, -6, 6) + tie(6, -6, 7, 6)
    return write(folder, "ring_corner", transistor() + shapes)


def two_nplus(folder, far_first):
    """One tie, N+ 10 um away on its right and 25 um away on its left."""
    shapes = tie(0, 0, 2, 10) + nplus(12, 0, 16, 10) + nplus(-29, 0, -25, 10)
    if far_first:
        shapes.reverse()
    return write(folder, f"two_nplus_{'far' if far_first else 'near'}_first", shapes)


def two_ties(folder, far_first):
    """One N+ with a tie 15 um away on its right and 25 um away on its left."""
    shapes = tie(-27, 0, -25, 10) + nplus(0, 0, 4, 10) + tie(19, 0, 21, 10)
    if not far_first:
        shapes.reverse()
    return write(folder, f"two_ties_{'far' if far_first else 'near'}_first", shapes)


def diagonal(folder, offset):
    """A 0.3 um N+ square beyond the corner of a tie, offset um away in x and in y."""
    corner = 2 + offset
    shapes = tie(0, 0, 2, 2) + nplus(corner, corner, corner + 0.3, corner + 0.3)
    return write(folder, f"diagonal_{round(offset * 1000)}nm", shapes)


CASES = [
    lambda folder: tie_at(folder, 19.9),
    lambda folder: tie_at(folder, 20.1),
    no_tie,
    ring_closed,
    ring_gap,
    ring_beside,
    ring_empty,
    ring_corner,
    lambda folder: two_nplus(folder, False),
    lambda folder: two_nplus(folder, True),
    lambda folder: two_ties(folder, False),
    lambda folder: two_ties(folder, True),
    lambda folder: diagonal(folder, 13.8),
    lambda folder: diagonal(folder, 14.5),
]


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        print(case(folder))
