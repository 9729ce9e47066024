"""lu_b: rule LU.b of the kit's layout rules (SG13G2 Layout Rules, section 7.2.2, Additional
Rules for Substrate and NWell Ties): the largest distance from any portion of N+Activ inside
PWell to a pSD-PWell tie is 20 um.

    klayout -b -r design/pa_driver_5g/layout/checks/lu_b.py -rd gds=FILE [-rd top=CELL]

N+ area: the kit's DRC deck's nactiv, Activ NOT (pSD OR nSD:block), in PWell, that is outside
NWell and PWell:block (the deck's nact_fet; SG13G2 Layout Rules, section 4.2, Special Layer
Configuration).  The deck also cuts PWell at DigiSub's edge by 1 nm, which moves no distance
and is left out here.

Contacted substrate tie: a polygon of (Activ AND pSD) in PWell that holds a contact, a Cont
wholly in it and wholly under Metal1.  The deck takes every Activ AND pSD in PWell as a tie,
contacted or not; an uncontacted one ties nothing, so it is not counted here (its number is
printed).

The figure is, for each N+ polygon, the distance from its farthest point to the nearest
contacted tie, and the largest of these over the layout: "any portion" of the N+ area, never
its nearest edge.  The farthest point is first sought among the polygon's vertices (exact
point-to-edge distances); that it is the farthest point of the whole polygon is then proved
with KLayout's Minkowski sum: the polygon must lie within the ties grown by a disc of that
radius (a 512-gon, within TOL of the exact disc).  Where that proof fails (a farthest point
inside the polygon, as between two ties), the distance is found by bisection on the same
test, to within TOL.  No N+ area: 0, a pass; N+ and no contacted tie: inf, a failure.  No
Activ drawn at all and the check cannot run (exit 2).
"""

import math
import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from common import inside, main  # noqa: E402

NAME = "lu_b"
LIMIT_UM = 20.0  # LU.b, SG13G2 Layout Rules, section 7.2.2
TOL_UM = 0.002  # the Minkowski test's margin: the 512-gon and the 1 nm grid
SIDES = 512


def segment_distance(px, py, ax, ay, bx, by):
    """(distance, nearest x, nearest y) from a point to a segment, all in dbu (floats)."""
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length2))
    nx, ny = ax + t * dx, ay + t * dy
    return math.hypot(px - nx, py - ny), nx, ny


def distance_to(point, ties):
    """(distance, nearest point) from a point to the nearest of the tie polygons (dbu)."""
    best = (math.inf, None, None)
    for tie in ties:
        if tie.inside(point):
            return (0.0, point.x, point.y)
        for edge in tie.each_edge():
            d = segment_distance(point.x, point.y, edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
            if d[0] < best[0]:
                best = d
    return best


def disc(radius):
    """A 512-gon whose inscribed circle has the given radius (dbu)."""
    r = radius / math.cos(math.pi / SIDES)
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / SIDES)),
                                round(r * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])


def uncovered(area, pieces, radius):
    """The part of `area` farther than `radius` (dbu) from the tie pieces."""
    grown = pieces.minkowski_sum(disc(radius)).merged()
    return area - grown


COARSE = 64  # sides of the quick discs that decide most tests before the 512-gon


def coarse(radius, outside):
    """A COARSE-gon that lies inside the 512-gon disc(radius) (outside False: its vertices on a
    circle 2 dbu smaller than the one disc() is drawn round) or holds it (outside True:
    drawn round a circle 2 dbu larger), whatever the rounding to the 1 nm grid."""
    r = radius - 2 if not outside else (radius + 2) / math.cos(math.pi / COARSE)
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / COARSE)),
                                round(r * math.sin(2 * math.pi * k / COARSE))) for k in range(COARSE)])


def covered(area, pieces, radius):
    """uncovered(area, pieces, radius).is_empty(), decided by the quick discs where they can:
    covered by the inner one is covered by the 512-gon, uncovered by the outer one is
    uncovered by it; only between the two is the 512-gon drawn. Same answers, less time."""
    if (area - pieces.minkowski_sum(coarse(radius, False)).merged()).is_empty():
        return True
    if not (area - pieces.minkowski_sum(coarse(radius, True)).merged()).is_empty():
        return False
    return uncovered(area, pieces, radius).is_empty()


def farthest(run, polygon, ties):
    """(distance dbu, farthest point (x, y), nearest tie point (x, y)) for one N+ polygon."""
    worst = (-1.0, None, None)
    points = list(polygon.each_point_hull())
    for n in range(polygon.holes()):
        points += list(polygon.each_point_hole(n))
    for point in points:
        d, nx, ny = distance_to(point, ties)
        if d > worst[0]:
            worst = (d, (point.x, point.y), (nx, ny))
    low = worst[0]
    tol = TOL_UM / run.dbu
    box = polygon.bbox()
    diameter = math.hypot(box.width(), box.height())
    reach = low + diameter + tol
    grow = int(math.ceil(reach))
    near = [t for t in ties if t.bbox().enlarged(grow, grow).touches(box)]
    pieces = db.Region()
    for tie in near:
        pieces.insert(tie.decompose_trapezoids())  # no holes for the Minkowski sum
    area = db.Region(polygon)
    if covered(area, pieces, low + tol):
        return worst
    high = low + diameter + tol  # every point lies within this of the farthest vertex's tie
    while high - low > tol / 2:
        mid = (low + high) / 2
        if covered(area, pieces, mid):
            high = mid
        else:
            low = mid
    left = uncovered(area, pieces, low)
    c = left.bbox().center() if not left.is_empty() else box.center()
    d, nx, ny = distance_to(c, ties)
    return (high, (c.x, c.y), (nx, ny))


def check(run):
    run.need("Activ")
    outside = run.region("NWell") + run.region("PWell.block")
    nactiv = run.region("Activ") - (run.region("pSD") + run.region("nSD.block"))
    nplus = (nactiv - outside).merged()
    ptap = ((run.region("Activ") & run.region("pSD")) - outside).merged()
    contacts = inside(run.region("Cont"), run.region("Metal1"))
    ties_region = db.Region()
    for tie in ptap.each():
        if not inside(contacts, db.Region(tie)).is_empty():
            ties_region.insert(tie)
    ties = list(ties_region.each())
    print(f"{NAME}: N+ areas outside an n-well: {nplus.count()}; contacted substrate ties: "
          f"{len(ties)}; Activ+pSD without a contact under Metal1 (no tie): "
          f"{ptap.count() - len(ties)}")
    if nplus.is_empty():
        print(f"{NAME}_um = 0.000")
        print(f"PASS LU.b: no N+ area outside an n-well under {run.top.name}")
        return True
    rows = []
    for polygon in nplus.each():
        owner = run.owner(polygon.bbox())
        if not ties:
            rows.append((math.inf, owner, polygon.bbox().center(), None))
            continue
        d, far, near = farthest(run, polygon, ties)
        rows.append((d, owner, db.Point(round(far[0]), round(far[1])), near))
    rows.sort(key=lambda r: (-r[0], r[1], r[2].x, r[2].y))
    limit = LIMIT_UM / run.dbu
    for d, owner, far, near in rows:
        if near is None:
            print(f"{NAME} N+ of {owner}: no contacted substrate tie anywhere (N+ at "
                  f"{run.point(far.x, far.y)})")
        else:
            mark = "over" if d > limit + 1e-6 else "within"
            print(f"{NAME} N+ of {owner}: {run.um(d)} um from {run.point(far.x, far.y)} to "
                  f"the tie at {run.point(near[0], near[1])}, {mark} {LIMIT_UM:g} um")
    d, owner, far, near = rows[0]
    over = sum(1 for r in rows if r[0] > limit + 1e-6)
    if near is None:
        print(f"{NAME}_um = inf")
        print(f"{NAME}_worst = {run.point(far.x, far.y)} in {owner}: no contacted tie")
        print(f"FAIL LU.b: no contacted substrate tie for {len(rows)} N+ areas")
        return False
    print(f"{NAME}_um = {run.um(d)}")
    print(f"{NAME}_worst = {run.point(far.x, far.y)} in {owner}, nearest contacted tie at "
          f"{run.point(near[0], near[1])}")
    if over:
        print(f"FAIL LU.b: {run.um(d)} um > {LIMIT_UM:g} um; {over} of {len(rows)} N+ areas "
              f"farther than {LIMIT_UM:g} um from a contacted substrate tie")
        return False
    print(f"PASS LU.b: {run.um(d)} um <= {LIMIT_UM:g} um over {len(rows)} N+ areas")
    return True


main(NAME, check, globals(), options=("gds", "top"))
