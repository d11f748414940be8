import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# layers of the kit's sg13g2.lyp and layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# N+ parts and ties as the kit's latch-up deck takes them (nact_fet and ptap in the p-well).
# That deck flags only N+ shapes that touch no tie grown by 20 um, so this one measures the
# distance of every point of each part instead.
LU_B_UM = 20.0

# rule, layer, wide above this width, run above this, least spacing (um), as in the kit's
# sg13g2_tech_default.json
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _n, _name in enumerate(("Metal2", "Metal3", "Metal4", "Metal5"), 2):
    WIDE_RULES += [(f"M{_n}.e", _name, 0.39, 1.0, 0.24), (f"M{_n}.f", _name, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

NEIGHBOUR_REACH = 2.0
LISTED = 20


class LayoutError(Exception):
    pass


def cell_of(netlist):
    """the first subcircuit of a netlist, the cell whose layout is measured"""
    match = re.search(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)
    if not match:
        raise LayoutError(f"{netlist}: no subcircuit")
    return match.group(1)


def read_layout(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    if name is not None:
        cell = layout.cell(name)
        if cell is None or cell.bbox().empty():
            raise LayoutError(f"{path}: no cell {name} with shapes")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(c.name for c in tops)}), expected one")
    if tops[0].bbox().empty():
        raise LayoutError(f"{path}: top cell {tops[0].name} holds no shapes")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disk(radius):
    """the corners, counter-clockwise, of a polygon inside the circle of this radius (dbu)
    whose edges sag from it by at most 0.25 dbu"""
    r = radius - 1  # the rounding of the corners to the grid must not push them outside
    count = max(8, math.ceil(math.pi / math.acos(1 - 0.25 / r))) if r > 1 else 8
    return [(round(r * math.cos(2 * math.pi * k / count)), round(r * math.sin(2 * math.pi * k / count)))
            for k in range(count)]


def from_lowest(points):
    """the corners of a convex polygon counter-clockwise, from the lowest (then leftmost)"""
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if area < 0:
        points = points[::-1]
    first = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[first:] + points[:first]


def convex_sum(a, b):
    """Minkowski sum of two convex polygons given by from_lowest, merging their edges by angle"""
    a, b = a + a[:2], b + b[:2]
    i, j, points = 0, 0, []
    while i < len(a) - 2 or j < len(b) - 2:
        points.append((a[i][0] + b[j][0], a[i][1] + b[j][1]))
        cross = (a[i + 1][0] - a[i][0]) * (b[j + 1][1] - b[j][1]) - (a[i + 1][1] - a[i][1]) * (b[j + 1][0] - b[j][0])
        if cross >= 0 and i < len(a) - 2:
            i += 1
        if cross <= 0 and j < len(b) - 2:
            j += 1
    return points


def grown(ties, radius):
    """the ties grown by (a polygon inside) a circle of this radius in dbu; KLayout's
    Region.minkowski_sum gives the same polygons, many times slower"""
    circle = from_lowest(disk(radius))
    result = db.Region()
    for tie in ties.each():
        for piece in tie.decompose_convex():
            points = convex_sum(from_lowest([(p.x, p.y) for p in piece.each_point()]), circle)
            result.insert(db.Polygon([db.Point(x, y) for x, y in points]))
    return result


def segment_distance(x, y, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((x - ax) * dx + (y - ay) * dy) / length2))
    return math.hypot(x - ax - t * dx, y - ay - t * dy)


def tie_distance(point, ties):
    """exact distance (dbu) of a point (DPoint, in dbu) to the nearest of the ties (DPolygons, in dbu)"""
    best = math.inf
    for tie in ties:
        if tie.inside(point):
            return 0.0
        for edge in tie.each_edge():
            best = min(best, segment_distance(point.x, point.y, edge))
    return best


def corners(polygon):
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    return points


class Part:
    """an N+ part with the ties that can be its nearest, and its farthest corner"""

    def __init__(self, polygon, ties):
        self.polygon = polygon
        hull = list(polygon.each_point_hull())
        # the distance to a fixed point is convex, so over the part it peaks at a hull
        # corner: no point of the part lies farther than this from its nearest tie
        reach = min(max(math.hypot(p.x - q.x, p.y - q.y) for p in hull) for tie in ties for q in tie.each_point_hull())
        self.margin = math.ceil(reach) + 2
        window = polygon.bbox().enlarged(self.margin, self.margin)
        # tie points outside the window lie farther than reach from every point of the part
        self.near_region = db.Region([tie for tie in ties if tie.bbox().touches(window)]) & db.Region(window)
        self.near = [db.DPolygon(tie) for tie in self.near_region.each()]
        found = [(tie_distance(db.DPoint(p), self.near), p) for p in corners(polygon)]
        self.distance, self.point = max(found, key=lambda pair: pair[0])

    def uncovered(self, radius):
        return db.Region(self.polygon) - grown(self.near_region, radius)

    def refine(self, box):
        """the farthest point of the part near a small box, found on ever finer grids"""
        shape = db.DPolygon(self.polygon)
        center, half = db.DPoint(box.center().x, box.center().y), max(box.width(), box.height()) / 2 + 3
        best, where = -math.inf, None
        for _ in range(12):
            for i in range(-4, 5):
                for j in range(-4, 5):
                    point = db.DPoint(center.x + i * half / 4, center.y + j * half / 4)
                    if shape.inside(point):
                        distance = tie_distance(point, self.near)
                        if distance > best:
                            best, where = distance, point
            if where is None:
                break
            center, half = where, half / 3
        if best > self.distance:
            self.distance, self.point = best, where

    def measure(self):
        """finds the farthest point when it is no corner but lies on an edge or inside, between
        ties: a bisection on the grown ties (to 1 dbu) leaves an uncovered remnant around it,
        and a search on finer grids of points of the part near the remnant measures it"""
        low, high = math.floor(self.distance) + 2, self.margin
        if self.uncovered(low).is_empty():
            return
        while high - low > 1:
            middle = (low + high) // 2
            if self.uncovered(middle).is_empty():
                high = middle
            else:
                low = middle
        for piece in self.uncovered(low).each():
            self.refine(piece.bbox())


def latch_up(layout, top):
    """(worst distance in um or None, lines naming each N+ part beyond LU.b, note lines)

    Every corner of every N+ part is measured exactly. The ties grown by LU.b find the parts
    with a point beyond it (the grown ties fall short of the circle by less than 2 dbu, so
    a part is never passed wrongly), and the ties grown by the largest corner distance plus
    2 dbu find the parts whose farthest point may be no corner; only those two kinds are
    measured further. The worst distance printed is always that of a point of an N+ part,
    and no point of any part lies more than 2 dbu (0.002 um on a 1 nm grid) farther."""
    um = layout.dbu
    pwell_out = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    digisub = flat(layout, top, DIGISUB)
    pwell_out += digisub - digisub.sized(-1)
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nplus = activ - psd - flat(layout, top, NSD_BLOCK) - pwell_out
    tie_region = (activ & psd) - pwell_out
    ties = list(tie_region.each())
    notes = [f"LU.b: {nplus.count()} N+ parts outside an n-well, {len(ties)} substrate ties"]
    if nplus.is_empty():
        notes.append("LU.b: no N+ active outside an n-well, so no worst distance")
        return None, [], notes
    if not ties:
        lines = [f"LU.b: N+ part at {box_um(p.bbox(), um)} has no substrate tie" for p in nplus.each()]
        notes.append("LU.b: no substrate tie in the layout, so no worst distance")
        return None, lines, notes
    parts = [Part(polygon, ties) for polygon in nplus.each()]
    beyond = nplus - grown(tie_region, round(LU_B_UM / um))
    corner_worst = max(part.distance for part in parts)
    farther = nplus - grown(tie_region, math.floor(corner_worst) + 2)
    lines = []
    for part in parts:
        alone = db.Region(part.polygon)
        violates = not alone.interacting(beyond).is_empty()
        if violates or not alone.interacting(farther).is_empty():
            part.measure()
        if violates:
            lines.append(f"LU.b: N+ part at {box_um(part.polygon.bbox(), um)} reaches {part.distance * um:.3f} um "
                         f"from the nearest tie at ({part.point.x * um:.3f}, {part.point.y * um:.3f})")
    worst = max(parts, key=lambda part: part.distance)
    notes.append(f"LU.b: worst point ({worst.point.x * um:.3f}, {worst.point.y * um:.3f}) "
                 f"of the N+ part at {box_um(worst.polygon.bbox(), um)}")
    return worst.distance * um, lines, notes


def box_um(box, um):
    return f"({box.left * um:.3f}, {box.bottom * um:.3f}; {box.right * um:.3f}, {box.top * um:.3f})"


def wide_pairs(metal, wide, distance, run):
    # shielding is off: with it, the edge of a wide line that coincides with its own
    # metal edge hides it, and two wide lines facing each other go unflagged
    return list(metal.separation_check(wide, distance, False, db.Region.Euclidian, None, run + 1, None, False).each())


def spots(pairs):
    """(smallest spacing in dbu, marker box) for each place where edge pairs touch; two wide
    lines facing each other give a pair from each side, counted once"""
    markers = db.Region([pair.polygon(1) for pair in pairs]).merged()
    found = []
    for marker in markers.each():
        here = db.Region(marker)
        inside = [pair.distance() for pair in pairs if not db.Region(pair.polygon(1)).interacting(here).is_empty()]
        found.append((min(inside), marker.bbox()))
    return sorted(found, key=lambda spot: (spot[0], spot[1].left, spot[1].bottom))


def wide_spacing(layout, top):
    """(violation count, lines, nearest (spacing um, rule, layer, pair) or None, note lines)"""
    um = layout.dbu
    regions = {name: flat(layout, top, layer) for name, layer in METALS.items()}
    regions["TopMetal2 outside IND"] = regions["TopMetal2"] - flat(layout, top, IND)
    count, lines, nearest, notes = 0, [], None, []
    for rule, name, width, run, space in WIDE_RULES:
        metal = regions[name]
        half = round(width / 2 / um)
        # TM2.bR does not apply within IND, as in the kit's deck
        source = regions["TopMetal2 outside IND"] if name == "TopMetal2" else metal
        wide = source.sized(-half).sized(half) & source
        if wide.is_empty():
            notes.append(f"{rule}: no {name} line wider than {width} um")
            continue
        limit, reach = round(space / um), round(NEIGHBOUR_REACH * space / um)
        bad = spots(wide_pairs(metal, wide, limit, round(run / um)))
        count += len(bad)
        for distance, box in bad[:LISTED]:
            lines.append(f"{rule}: {name} spacing {distance * um:.3f} um below {space} um beside a line "
                         f"wider than {width} um, at {box_um(box, um)}")
        if len(bad) > LISTED:
            lines.append(f"{rule}: {len(bad) - LISTED} more {name} spacings below {space} um not listed")
        found = wide_pairs(metal, wide, reach, round(run / um))
        if found:
            pair = min(found, key=lambda p: p.distance())
            notes.append(f"{rule}: nearest {name} neighbour of a line wider than {width} um over a run above {run} um "
                         f"lies {pair.distance() * um:.3f} um away at {box_um(pair.bbox(), um)} (rule {space} um)")
            if nearest is None or pair.distance() * um < nearest[0]:
                nearest = (pair.distance() * um, rule, name, pair)
        else:
            notes.append(f"{rule}: {name} has lines wider than {width} um but no neighbour within "
                         f"{NEIGHBOUR_REACH * space:g} um over a run above {run} um")
    if nearest is None:
        notes.append("wide metal: no neighbour of a wide line on any layer, so no smallest spacing is printed")
    else:
        notes.append(f"wide metal: smallest spacing beside a wide line is on {nearest[2]} ({nearest[1]})")
    return count, lines, nearest, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacings of a SG13G2 layout.")
    parser.add_argument("gds", help="the layout, e.g. build/gds/baomedi_core.gds")
    parser.add_argument("--netlist", help="measure the cell of this netlist's first subcircuit, not the top cell")
    args = parser.parse_args(argv)
    try:
        layout, top = read_layout(args.gds, cell_of(args.netlist) if args.netlist else None)
    except (LayoutError, OSError) as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    # measure everything first, so a crash prints no figure
    worst, lub_lines, lub_notes = latch_up(layout, top)
    lub_count = len(lub_lines)
    wide_count, wide_lines, nearest, wide_notes = wide_spacing(layout, top)

    print(f"layout_rules: {args.gds}, cell {top.name}")
    for line in lub_notes + lub_lines + wide_notes + wide_lines:
        print(line)
    if worst is not None:
        print(f"lub_worst_um = {worst:.3f}")
    print(f"lub_violations = {lub_count}")
    print(f"wide_space_violations = {wide_count}")
    if nearest is not None:
        print(f"wide_space_min_um = {nearest[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
