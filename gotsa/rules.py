"""Guard-ring and latch-up checks that the kit's DRC deck does not make."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from gotsa.kit import layer

LATCHUP_LIMIT_UM = 20.0

GDS_FOLDER = Path("build/gds")

# cell -> whether it needs a closed guard ring
DEFAULT_CELLS = {
    "csa_input": True,
    "csa_feedback": False,
}


class RulesError(RuntimeError):
    """A cell that can't be checked."""


@dataclass(frozen=True)
class Violation:
    rule: str
    cell: str
    x_um: float
    y_um: float
    message: str

    def __str__(self):
        return f"{self.cell}: {self.rule}: {self.message}"


def place(point, dbu):
    return point.x * dbu, point.y * dbu


def by_place(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def where(x, y):
    """Place in um for a message; adding 0.0 turns -0.0 into 0.0."""
    return f"({round(x, 2) + 0.0:.2f}, {round(y, 2) + 0.0:.2f}) um"


# The HEADER record that every GDS stream starts with
GDS_HEADER = bytes((0, 6, 0, 2))


def read_layout(gds_path):
    path = Path(gds_path)
    if not path.exists():
        raise RulesError(f"GDS file {path} does not exist")

    # KLayout reads OASIS and other formats whatever the file is called
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RulesError(f"{path} can't be read as GDS (it doesn't start with a GDS HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split("\n")[0]
        raise RulesError(f"{path} can't be read as GDS ({reason})") from error
    return layout


def disk(radius):
    """Polygon inscribed in a circle of the given radius in database units.

    The sagitta stays under half a unit and truncating the vertices toward the
    centre costs under 1.5 units more, so the disk is never larger than the
    circle and less than 2 nm smaller on the kit's 1 nm grid. A vertex count
    divisible by four keeps the axis-parallel reach exact.
    """
    sagitta = 0.5
    count = 4 * math.ceil(math.pi / math.acos(1 - sagitta / radius) / 4)
    points = []
    for k in range(count):
        angle = 2 * math.pi * k / count
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(region, radius):
    """Region Minkowski-summed with a disk of the given radius.

    Summing convex pieces one by one is some twenty times faster than
    Region.minkowski_sum on a guard ring, whose hole klayout handles slowly.
    """
    shape = disk(radius)
    result = db.Region()
    for polygon in region.each():
        for part in polygon.decompose_convex():
            result.insert(db.Polygon(part).minkowski_sum(shape, False))
    return result


def uncovered(piece, tie, radius):
    """Part of a polygon farther than radius from every tie."""
    # only ties inside the piece's box grown by radius can reach the piece
    window = db.Region(piece.bbox().enlarged(math.ceil(radius) + 1))
    return db.Region(piece) - grown(tie & window, radius)


def farthest(piece, tie, limit):
    """Distance from the piece's farthest point to the nearest tie, and that point.

    The piece is known to reach farther than limit. Bisection on the grow
    radius, so the distance is good to a few database units.
    """
    low, high = limit, 2 * limit
    rest = db.Region(piece)

    # bracket
    while True:
        left = uncovered(piece, tie, high)
        if left.is_empty():
            break
        low, rest = high, left
        high *= 2

    # bisect
    while high - low > 2:
        middle = (low + high) / 2
        left = uncovered(piece, tie, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left

    return (low + high) / 2, by_place(rest)[0].bbox().center()


def latchup(cell_name, nplus, tie, dbu):
    """LU.b: N+ outside a well within 20 um of a substrate tie."""
    violations = []
    limit = round(LATCHUP_LIMIT_UM / dbu)

    # no tie at all
    if tie.is_empty():
        for polygon in by_place(nplus):
            x, y = place(polygon.bbox().center(), dbu)
            message = f"N+ at {where(x, y)} has no substrate tie in the cell (limit {LATCHUP_LIMIT_UM:g} um)"
            violations.append(Violation("LU.b", cell_name, x, y, message))
        return violations

    # pieces out of reach
    reach = grown(tie, limit)
    for piece in by_place(nplus - reach):
        distance, point = farthest(piece, tie, limit)
        x, y = place(point, dbu)
        message = (f"N+ at {where(x, y)} lies {distance * dbu:.2f} um from the nearest"
                   f" substrate tie (limit {LATCHUP_LIMIT_UM:g} um)")
        violations.append(Violation("LU.b", cell_name, x, y, message))
    return violations


def guard_ring(cell_name, device, tie, cell_box, dbu):
    """The device active sits in a hole of one merged tie polygon."""
    if device.is_empty():
        x, y = place(cell_box.center(), dbu)
        message = "no device active (N+ active crossed by GatPoly) to guard"
        return [Violation("guard ring", cell_name, x, y, message)]

    for polygon in tie.each_merged():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (device - inside).is_empty():
                return []

    x, y = place(device.bbox().center(), dbu)
    message = f"no closed substrate-tie ring around the device active area at {where(x, y)}"
    return [Violation("guard ring", cell_name, x, y, message)]


def check(gds_path, cell_name, ring=False):
    """Violations of the guard ring (if asked) and LU.b in one cell."""
    layout = read_layout(gds_path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise RulesError(f"no cell {cell_name} in {gds_path}")

    def drawn(name):
        return db.Region(cell.begin_shapes_rec(layer(layout, name)))

    activ, psd, nwell, gatpoly = drawn("Activ"), drawn("pSD"), drawn("NWell"), drawn("GatPoly")

    # A boolean with an empty operand hands back the other operand as drawn,
    # overlapping shapes and all, so merge explicitly.
    tie = ((activ & psd) - nwell).merged()
    nplus = ((activ - psd) - nwell).merged()
    device = nplus.overlapping(gatpoly)

    # Maximum coherence would join two tie pieces that only touch at a corner
    # into one polygon with a hole, and pass a ring with a zero-width gap.
    tie.min_coherence = True

    violations = []
    if ring:
        violations += guard_ring(cell_name, device, tie, cell.bbox(), layout.dbu)
    violations += latchup(cell_name, nplus, tie, layout.dbu)
    return violations


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gotsa rules", description="Check the guard ring and LU.b on the CSA cells.")
    parser.add_argument("--gds", type=Path, help="GDS file to check instead of the default cells")
    parser.add_argument("--cell", help="cell in --gds to check")
    parser.add_argument("--ring", action="store_true", help="require a closed substrate-tie ring around the device")
    args = parser.parse_args(argv)

    # cells to check
    if args.gds is None:
        if args.cell or args.ring:
            parser.error("--cell and --ring need --gds")
        targets = [(GDS_FOLDER / f"{cell}.gds", cell, ring) for cell, ring in DEFAULT_CELLS.items()]
    else:
        if not args.cell:
            parser.error("--gds needs --cell")
        targets = [(args.gds, args.cell, args.ring)]

    # check
    violations = []
    dirty = set()
    unchecked = 0
    for gds_path, cell, ring in targets:
        try:
            found = check(gds_path, cell, ring)
        except RulesError as error:
            print(f"rules: {error}", file=sys.stderr)
            unchecked += 1
            continue
        for violation in found:
            print(violation)
            dirty.add(cell)
        violations += found

    # summary
    parts = []
    if violations:
        parts.append(f"{plural(len(violations), 'violation')} in {plural(len(dirty), 'cell')}")
    if unchecked:
        parts.append(f"{plural(unchecked, 'cell')} not checked")
    if not parts:
        parts.append(f"clean, {plural(len(targets), 'cell')}")
    print(f"rules: {'; '.join(parts)}")

    if unchecked:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
