# =============================================================================
# rules.py    latch-up tie distance and wide-metal spacing
# =============================================================================
"""python3 layout/rules.py GDS [GDS ...]

Measures two of the kit's rules on drawn cells, apart from its DRC deck.
LU.b asks that every part of an N+ area outside an NWell lie within
20 um of a substrate tie, and the wide-metal rules set the space beside
wide lines. Each cell prints its largest distance to a tie and, for each
wide-metal rule, the least space found beside such a line. Exit 1 where
a rule is broken, 2 where a file can't be read."""

import math
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------

ACTIV, NSD, PSD, NWELL, GATPOLY = (1, 0), (7, 0), (14, 0), (31, 0), (5, 0)
TIE_DISTANCE_UM = 20.0

# name, layer, width above, run above, least space (um)
SPACING = [
    ("M1.e", "Metal1",    (8, 0),   0.30,  1.0, 0.22),
    ("M1.f", "Metal1",    (8, 0),  10.0,  10.0, 0.60),
    ("M2.e", "Metal2",    (10, 0),  0.39,  1.0, 0.24),
    ("M2.f", "Metal2",    (10, 0), 10.0,  10.0, 0.60),
    ("M3.e", "Metal3",    (30, 0),  0.39,  1.0, 0.24),
    ("M3.f", "Metal3",    (30, 0), 10.0,  10.0, 0.60),
    ("M4.e", "Metal4",    (50, 0),  0.39,  1.0, 0.24),
    ("M4.f", "Metal4",    (50, 0), 10.0,  10.0, 0.60),
    ("M5.e", "Metal5",    (67, 0),  0.39,  1.0, 0.24),
    ("M5.f", "Metal5",    (67, 0), 10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.00),
]

CIRCLE_POINTS = 256
DISTANCE_STEP_UM = 0.01


class LayoutError(Exception):
    """A layout that can't be read or measured."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read(path):
    """The layout and its one top cell."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# -----------------------------------------------------------------------------
# Tie distance
# -----------------------------------------------------------------------------

def disk(radius, dbu):
    """A polygon inside the disk of this radius (um), in database units.
    Its vertices sit on the circle, so a grown tie never reaches further
    than the true distance and the distance found is never too small."""
    scale = radius / dbu
    points = [db.Point(math.floor(scale * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       math.floor(scale * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(area, ties, radius, dbu):
    grown = ties.minkowski_sum(disk(radius, dbu)) + ties
    return (area - grown).is_empty()


def tie_distance(layout, cell):
    """Largest distance (um) from any part of an N+ area outside an
    NWell to a substrate tie, or None where there is no such area."""
    activ = region(layout, cell, ACTIV)
    well = region(layout, cell, NWELL)
    pplus = region(layout, cell, PSD)
    gate = region(layout, cell, GATPOLY)
    nplus = activ - pplus - well - gate
    if nplus.is_empty():
        return None
    ties = (activ & pplus) - well
    if ties.is_empty():
        return math.inf

    dbu = layout.dbu
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    if covered(nplus, ties, 0.0, dbu):
        return 0.0
    while high - low > DISTANCE_STEP_UM:
        middle = (low + high) / 2
        if covered(nplus, ties, middle, dbu):
            high = middle
        else:
            low = middle
    return high


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

def least_space(layout, cell, layer, width, run, probe):
    """Least space (um) between a line wider than width and any other
    edge of the same layer that faces it over more than run, looked for
    up to probe. None where there is no such pair."""
    metal = region(layout, cell, layer)
    half = round(width / 2 / layout.dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    limit = round(probe / layout.dbu)

    # Unshielded, because the wide lines are a copy of part of the layer
    # and their own edges would otherwise hide every pair.
    pairs = metal.separation_check(
        wide, limit, False, db.Region.Euclidian, None,
        round(run / layout.dbu) + 1, None, False)
    if pairs.is_empty():
        return None
    return min(pair.distance() for pair in pairs.each()) * layout.dbu


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def measure(path):
    """Lines of the report for one GDS, and whether every rule holds."""
    layout, cell = read(path)
    lines, holds = [], True

    distance = tie_distance(layout, cell)
    if distance is None:
        lines.append(f"{cell.name} LU.b no N+ area outside an NWell")
    else:
        ok = distance <= TIE_DISTANCE_UM
        holds &= ok
        shown = "no substrate tie" if math.isinf(distance) else f"{distance:.2f} um"
        lines.append(f"{cell.name} LU.b largest distance to a tie {shown}, "
                     f"at most {TIE_DISTANCE_UM:g} um: {'pass' if ok else 'FAIL'}")

    for rule, metal, layer, width, run, space in SPACING:
        found = least_space(layout, cell, layer, width, run, 4 * space)
        if found is None:
            lines.append(f"{cell.name} {rule} {metal} no space under {4 * space:g} um "
                         f"beside a line wider than {width:g} um")
            continue
        ok = found >= space - 1e-6
        holds &= ok
        lines.append(f"{cell.name} {rule} {metal} least space {found:.3f} um beside a line "
                     f"wider than {width:g} um, at least {space:g} um: {'pass' if ok else 'FAIL'}")
    return lines, holds


def main(argv):
    if len(argv) < 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    status = 0
    for path in argv[1:]:
        try:
            lines, holds = measure(path)
        except LayoutError as error:
            print(f"rules.py: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        if not holds:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
