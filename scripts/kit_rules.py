#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing of a drawn GDS against the IHP SG13G2 rules."""

import argparse
import gzip
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    db = None

# GDS LAYERS
# Numbers from the layer definitions of the IHP SG13G2 KLayout DRC runset.
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULE VALUES
# In um, from the runset's default rule values. LU.b is in table 7.2 (Latch-up), M1.e and M1.f
# in 5.16 (Metal1), Mn.e and Mn.f in 5.17 (Metaln) and the recommended TM2.bR in 5.25 (TopMetal2).
TIE_DISTANCE = 20.0  # LU.b
SPACING_RULES = [
    # name, layer, width above, run above, minimum space
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]
SEARCH_FACTOR = 2.0      # spaces are looked for out to this multiple of the limit
CANDIDATE_PARTS = 64     # N+ parts measured exactly at the end of the LU.b search
GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


class RuleError(Exception):
    pass


# LAYOUT
def read_layout(path):
    try:
        with open(path, "rb") as handle:
            start = handle.read(4)
        if start[:2] == GZIP_MAGIC:
            with gzip.open(path, "rb") as handle:
                start = handle.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror or error}") from None
    if start != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file")

    # KLayout prints reader warnings on stdout, so they are sent to stderr to keep the report clean.
    layout = db.Layout()
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    finally:
        os.dup2(saved, 1)
        os.close(saved)
    if layout.cells() == 0:
        raise RuleError(f"{path} holds no cell")
    return layout


def pick_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"no cell named {name}")
        return cell

    tops = sorted(cell.name for cell in layout.top_cells())
    if len(tops) != 1:
        shown = ", ".join(tops[:8]) + (", ..." if len(tops) > 8 else "")
        raise RuleError(f"{len(tops)} top cells ({shown}), name one with --cell")
    return layout.cell(tops[0])


class Shapes:
    """Hierarchical regions of one cell, by GDS layer and datatype.

    Hierarchical booleans and space checks run several times faster than flat ones on arrayed
    layouts such as the kit's SRAM macros.
    """

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.indexes = {(info.layer, info.datatype): index
                        for index, info in zip(layout.layer_indexes(), layout.layer_infos())}
        self.store = db.DeepShapeStore()
        self.store.threads = 1
        self.regions = {}
        self.blank = layout.insert_layer(db.LayerInfo())  # stands in for a layer the file lacks

    def __getitem__(self, key):
        if key not in self.regions:
            index = self.indexes.get(key, self.blank)
            self.regions[key] = db.Region(self.cell.begin_shapes_rec(index), self.store)
        return self.regions[key]

    def dbu(self, value):
        return round(value / self.layout.dbu)

    def um(self, value):
        return value * self.layout.dbu


# LU.B DERIVED LAYERS
def latchup_layers(shapes):
    """N+ area outside a well and substrate ties, as in the runset's common derivations.

    PWell is the cell extent less PWell:block, NWell and a 1 nm line along the DigiSub edge.
    The N+ area (the runset's nact_fet) is Activ outside pSD and nSD:block, in PWell. A tie is
    P+ Activ (Activ in pSD) in PWell, as the runset's ptap, and must also carry a Cont. The
    runset does not ask for the Cont, but an uncontacted P+ island ties nothing, and the
    maximal rule deck asks for one on its NWell ties for LU.a.
    """
    digisub = shapes[DIGISUB]
    digisub_edge = digisub - digisub.sized(-max(1, shapes.dbu(0.001)))
    not_pwell = shapes[PWELL_BLOCK] + shapes[NWELL] + digisub_edge

    activ = shapes[ACTIV]
    nplus = flat(activ - shapes[PSD] - shapes[NSD_BLOCK] - not_pwell)
    ptap = flat((activ & shapes[PSD]) - not_pwell)
    return nplus, contacted(shapes, ptap)


def flat(region):
    result = db.Region()
    result.insert(region)
    result.merge()
    return result


def contacted(shapes, region):
    """Polygons of the region with a Cont on them.

    The IO cells carry about a million contacts, so the shape iterator is asked polygon by
    polygon rather than merging Cont into a region.
    """
    ties = db.Region()
    index = shapes.indexes.get(CONT)
    if index is None:
        return ties
    for polygon in region.each():
        found = shapes.cell.begin_shapes_rec(index)
        found.region = db.Region(polygon)
        found.overlapping = True
        if not found.at_end():
            ties.insert(polygon)
    return ties


# LU.B DISTANCE
def convex_points(polygon):
    """Counter-clockwise from the lowest point."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    twice_area = sum(points[index - 1][0] * points[index][1] - points[index][0] * points[index - 1][1]
                     for index in range(len(points)))
    if twice_area < 0:
        points.reverse()
    start = min(range(len(points)), key=lambda index: (points[index][1], points[index][0]))
    return points[start:] + points[:start]


def convex_sum(first, second):
    """Minkowski sum of two convex hulls, merging their edges in angle order."""
    total = []
    index_first = index_second = 0
    count_first, count_second = len(first), len(second)
    while index_first < count_first or index_second < count_second:
        here_first = first[index_first % count_first]
        here_second = second[index_second % count_second]
        total.append((here_first[0] + here_second[0], here_first[1] + here_second[1]))
        next_first = first[(index_first + 1) % count_first]
        next_second = second[(index_second + 1) % count_second]
        cross = ((next_first[0] - here_first[0]) * (next_second[1] - here_second[1])
                 - (next_first[1] - here_first[1]) * (next_second[0] - here_second[0]))
        if index_second >= count_second or (index_first < count_first and cross > 0):
            index_first += 1
        elif index_first >= count_first or cross < 0:
            index_second += 1
        else:
            index_first += 1
            index_second += 1
    return total


def circle(radius):
    """Hull inscribed in a circle, with at most 1 dbu between chord and arc.

    The reach of a tie therefore falls short by at most 1 dbu, so LU.b errs on the strict side.
    """
    count = math.ceil(math.pi / math.acos(1 - 1 / radius)) if radius > 1 else 8
    count = max(16, 8 * math.ceil(count / 8))
    points = [(round(radius * math.cos(2 * math.pi * step / count)),
               round(radius * math.sin(2 * math.pi * step / count)))
              for step in range(count)]
    start = min(range(count), key=lambda index: (points[index][1], points[index][0]))
    return points[start:] + points[:start]


class Ties:
    """Substrate ties, cut into convex pieces so that their reach is a union of convex sums.

    KLayout's own Minkowski sum took tens of seconds on the guard rings of the IO cells, which
    have holes, so the sums are built here piece by piece.
    """

    def __init__(self, region):
        self.region = region
        self.pieces = [(piece.bbox(), convex_points(piece))
                       for piece in region.decompose_convex_to_region().each()]

    def beyond(self, nplus, radius):
        """Parts of the N+ area farther than radius (dbu) from every tie."""
        pen = circle(radius)
        area = nplus.bbox().enlarged(radius + 2, radius + 2)
        reach = db.Region([db.Polygon([db.Point(x, y) for x, y in convex_sum(points, pen)])
                           for box, points in self.pieces if area.touches(box)])
        return nplus - reach

    def edges_near(self, box, radius):
        area = db.Region(box.enlarged(radius, radius))
        return [(edge.p1.x, edge.p1.y, edge.dx(), edge.dy())
                for edge in self.region.interacting(area).edges().each()]


def nearest(point, edges):
    """Exact distance from a point outside the ties to the nearest of the tie edges."""
    x, y = point
    best = math.inf
    for x1, y1, dx, dy in edges:
        length = dx * dx + dy * dy
        share = max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length)) if length else 0.0
        best = min(best, math.hypot(x - x1 - share * dx, y - y1 - share * dy))
    return best


def farthest_point(nplus, ties, limit):
    """Largest distance (dbu) from any N+ point to the nearest tie, that point, and the count of
    N+ areas with some part beyond the limit.

    The runset flags only N+ areas that no tie grown by 20 um (in 0.5 um octagonal steps)
    touches at all, so a long strip passes when its near end is close to a tie. We follow the
    rule text instead, "any portion of N+Activ", and judge the farthest point by its Euclidean
    distance. The distance is bracketed by bisection on the reach of the ties and then measured
    exactly at the corners of the last N+ parts left uncovered.
    """
    outside = ties.beyond(nplus, limit)
    failing = nplus.overlapping(outside).count()

    if outside.is_empty():
        low, high, remaining = 0, limit, nplus
    else:
        # Every N+ point lies within the diagonal of the box around N+ and ties of some tie.
        both = nplus.bbox() + ties.region.bbox()
        cap = math.ceil(math.hypot(both.width(), both.height())) + 2
        low, remaining, high = limit, outside, min(2 * limit, cap)
        while True:
            rest = ties.beyond(remaining, high)
            if rest.is_empty():
                break
            if high >= cap:
                raise RuleError("LU.b: N+ area left uncovered beyond the layout diagonal")
            low, remaining, high = high, rest, min(2 * high, cap)

    while high - low > 1:
        middle = (low + high) // 2
        rest = ties.beyond(remaining, middle)
        if rest.is_empty():
            high = middle
        else:
            low, remaining = middle, rest

    # Every part left now lies within a few dbu of the largest distance, so a few suffice.
    parts = sorted(remaining.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    scored = []
    for polygon in parts[:CANDIDATE_PARTS]:
        points = {(point.x, point.y) for point in polygon.each_point_hull()}
        center = polygon.bbox().center()
        if polygon.inside(center):
            points.add((center.x, center.y))
        edges = ties.edges_near(polygon.bbox(), high + 10)
        scored += [(nearest(point, edges), point) for point in points]
    distance, point = max(scored, key=lambda item: (item[0], -item[1][0], -item[1][1]))
    return distance, point, failing


def check_latchup(shapes):
    nplus, ties = latchup_layers(shapes)
    if nplus.is_empty():
        return "LU.b: 0 violations, no N+ area", True
    limit = shapes.dbu(TIE_DISTANCE)

    if ties.is_empty():
        box = min((polygon.bbox() for polygon in nplus.each()), key=lambda box: (box.left, box.bottom))
        where = location(shapes, box.center().x, box.center().y)
        return f"LU.b: {plural(nplus.count())}, no substrate tie for the N+ area, first at {where}", False

    distance, point, count = farthest_point(nplus, Ties(ties), limit)
    line = (f"LU.b: {plural(count)}, farthest N+ point {shapes.um(distance):.3f} um from a substrate tie "
            f"(limit {TIE_DISTANCE:.3f} um) at {location(shapes, *point)}")
    return line, count == 0


# WIDE-LINE SPACING
def wide_part(metal, width):
    """The metal left after an opening by half the width, as in the runset.

    A line exactly at the width vanishes, so only wider lines count.
    """
    half = width // 2
    return metal.sized(-half).sized(half)


def spacing_pairs(metal, wide, search, run):
    """Edge pairs closer than search between metal and a wide part, with a common run above run.

    The runset checks metal against its own wide part with projection_limits(run + 1 nm, nil),
    and we keep that but turn shielding off. With shielding on, the runset misses two wide lines
    that face each other, because each wide edge lies on its own metal edge and shields it. A
    space seen through another line is at least two minimum spaces and a minimum width, which
    only the 0.6 um rules could flag, and only where the nearer line already makes a smaller space.
    """
    return metal.separation_check(wide, search, whole_edges=False, metrics=db.Region.Euclidian,
                                  ignore_angle=None, min_projection=run, max_projection=None,
                                  shielded=False)


def check_spacing(shapes, name, layer, width, run, minimum):
    metal = shapes[layer]
    # The runset leaves inductors out of the wide TopMetal2 lines.
    wide = wide_part(metal - shapes[IND] if layer == TOPMETAL2 else metal, shapes.dbu(width))
    if wide.is_empty():
        return f"{name}: 0 violations, no wide line", True

    limit = shapes.dbu(minimum)
    search = shapes.dbu(SEARCH_FACTOR * minimum)
    pairs = spacing_pairs(metal, wide, search, shapes.dbu(run + 0.001))
    if pairs.is_empty():
        return (f"{name}: 0 violations, no space below {SEARCH_FACTOR * minimum:.3f} um "
                f"beside a wide line"), True

    def key(pair):
        center = pair.bbox().center()
        return (pair.distance(), center.x, center.y)

    pairs.flatten()
    worst = min(pairs.each(), key=key)
    markers = db.Region()
    for pair in pairs.each():
        if pair.distance() < limit:
            markers.insert(pair.polygon(1))
    markers.merge()
    count = markers.count()

    center = worst.bbox().center()
    line = (f"{name}: {plural(count)}, smallest space {shapes.um(worst.distance()):.3f} um "
            f"(limit {minimum:.3f} um) at {location(shapes, center.x, center.y)}")
    return line, count == 0


# REPORT
def plural(count):
    return f"{count} violation" + ("" if count == 1 else "s")


def location(shapes, x, y):
    return f"({shapes.um(x):.3f}, {shapes.um(y):.3f}) um"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="drawn layout")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args(argv)

    if db is None:
        print("kit_rules: cannot import klayout.db", file=sys.stderr)
        return 2
    try:
        layout = read_layout(arguments.gds)
        shapes = Shapes(layout, pick_cell(layout, arguments.cell))
        results = [check_latchup(shapes)]
        results += [check_spacing(shapes, *rule) for rule in SPACING_RULES]
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"kit_rules: internal error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for line, _ in results:
        print(line)
    passed = all(good for _, good in results)
    print("kit rules: pass" if passed else "kit rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
