"""guard_rings: every npn13G2 of the top cell stands in a closed ring of Activ+pSD (a substrate
tie) with contacts on all four sides, and the ring's Metal1 is connected to VSS.

    klayout -b -r design/pa_driver_5g/layout/checks/guard_rings.py -rd gds=FILE
            [-rd top=CELL] [-rd vss=NET]

The devices are found by the npn's own marker layers, as the kit's LVS deck finds an
npn13G2: a TRANS shape that holds an emitter, EmWind AND Activ:mask AND nSD:block.  The name
printed for a device is the name of the cell that holds its TRANS shape, less the top cell's
prefix (pa_driver_5g_Q1_0 -> Q1_0), and its place is the TRANS box's centre; markers are
used rather than cell names so that a flattened or renamed layout is still checked.

The ring: the substrate tie as the kit's layout rules define it (SG13G2 Layout Rules,
section 4.2, Special Layer Configuration: Substrate tie = (Activ AND pSD) inside PWell, PWell
= NOT (NWell OR PWell:block)), merged; a ring is one of its polygons with a hole that holds
the device's TRANS box.  A side of the ring is its part within SIDE_REACH outside the hole's
box on that side (the corners belong to no side).  A contact counts when the Cont lies wholly
in the ring's Activ+pSD and wholly under Metal1.  VSS: the Metal1 over the ring's contacts
must reach, through Metal1..Metal5, TopMetal1, TopMetal2 and their vias, a label VSS (or the
name given by -rd vss=) placed in the top cell on a metal layer.  The substrate and Activ are
no part of that path: a tie is on VSS through its metal, or not at all.

A device fails with what is wrong: no ring near it, a gap (the side and place where the ring
is open), the sides without a contact, or no path from the ring's Metal1 to VSS.  Where
several closed rings stand around a device, one that passes is enough; otherwise the one with
the fewest faults is reported.  The layers that mark an npn13G2 not drawn, no npn13G2 in the top
cell, or no VSS label, and the check cannot run (exit 2); no Activ, pSD, Cont or Metal1 is
a ring missing, a failure (exit 1).
"""

import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from common import METALS, VIAS, CannotRun, inside, main  # noqa: E402

NAME = "guard_rings"
SIDE_REACH = 5.0  # um: how far out from the hole a ring's side is looked for
NEAR = 5.0  # um: Activ+pSD this close to a device is taken as its (open) ring
SIDES = ("left", "right", "bottom", "top")


def vss_net(run, net):
    """The metal polygons on the net labelled `net`: {metal: Region}, flooded through the vias."""
    metals = {m: run.region(m) for m in METALS}
    found = {m: db.Region() for m in METALS}
    seeds = 0
    for m in METALS:
        for p in run.labels(m, net):
            seeds += 1
            found[m] += metals[m].interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    if seeds == 0:
        raise CannotRun(f"no label {net} in the top cell {run.top.name} on a metal layer: "
                        "the rings' connection cannot be checked")
    sizes = None
    while True:
        for k, via in enumerate(VIAS):
            lower, upper = METALS[k], METALS[k + 1]
            cuts = run.region(via)
            joined = cuts.interacting(found[lower]) + cuts.interacting(found[upper])
            found[lower] = metals[lower].interacting(joined) + found[lower]
            found[upper] = metals[upper].interacting(joined) + found[upper]
        for m in METALS:
            found[m] = found[m].merged()
        now = [found[m].count() for m in METALS]
        if now == sizes:
            return found
        sizes = now


def hole_polygons(polygon):
    for n in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(n)))


def judge_ring(run, ring, hole, vss_m1):
    """(faults, contacts per side) of one closed ring around a device."""
    ring_region = db.Region(ring)
    good = inside(inside(run.region("Cont"), ring_region), run.region("Metal1"))
    bare = inside(run.region("Cont"), ring_region).count() - good.count()
    b = hole.bbox()
    reach = int(round(SIDE_REACH / run.dbu))
    strips = {
        "left": db.Box(b.left - reach, b.bottom, b.left, b.top),
        "right": db.Box(b.right, b.bottom, b.right + reach, b.top),
        "bottom": db.Box(b.left, b.bottom - reach, b.right, b.bottom),
        "top": db.Box(b.left, b.top, b.right, b.top + reach),
    }
    hole_region = db.Region(hole)
    counts = {}
    for side in SIDES:
        part = (ring_region & db.Region(strips[side])).interacting(hole_region)
        counts[side] = good.overlapping(part).count()
    faults = []
    missing = [s for s in SIDES if counts[s] == 0]
    if missing:
        text = "no contact under Metal1 on the " + ", ".join(missing) + (
            " side" if len(missing) == 1 else " sides")
        if bare:
            text += f" ({bare} Cont in the ring without Metal1 over it)"
        faults.append(text)
    ring_m1 = run.region("Metal1").interacting(good)
    if ring_m1.is_empty():
        faults.append("no path to VSS: the ring has no contacted Metal1")
    elif (ring_m1 & vss_m1).is_empty():
        faults.append("no path to VSS from the ring's Metal1")
    return faults, counts


def gap_text(run, box, ptap):
    """Where the Activ+pSD near a device leaves it open, or that there is none."""
    near = ptap.interacting(db.Region(box.enlarged(int(round(NEAR / run.dbu)))))
    if near.is_empty():
        return f"no Activ+pSD ring around it (none within {NEAR:g} um)"
    frame = near.bbox() + box
    leak = (db.Region(frame) - near).merged().interacting(db.Region(box))
    openings = (leak.edges() & db.Region(frame).edges()).merged()
    places = []
    for edge in openings.each():
        if edge.p1.y == edge.p2.y:
            side = "top" if edge.p1.y == frame.top else "bottom"
            lo, hi = sorted((edge.p1.x, edge.p2.x))
            places.append(f"{side} side at x {run.um(lo)}..{run.um(hi)}, y {run.um(edge.p1.y)}")
        else:
            side = "right" if edge.p1.x == frame.right else "left"
            lo, hi = sorted((edge.p1.y, edge.p2.y))
            places.append(f"{side} side at y {run.um(lo)}..{run.um(hi)}, x {run.um(edge.p1.x)}")
    if not places:  # cannot happen for an open ring; said rather than passed
        return "no closed Activ+pSD ring around it"
    return "ring of Activ+pSD open: gap on the " + "; ".join(places)


def devices(run):
    """[(name, TRANS box)] of every npn13G2 under the top cell."""
    emitters = run.region("EmWind") & run.region("Activ.mask") & run.region("nSD.block")
    found = []
    it = run.top.begin_shapes_rec(run.index("TRANS"))
    while not it.at_end():
        shape = it.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            polygon = shape.polygon.transformed(it.trans())
            if not emitters.interacting(db.Region(polygon)).is_empty():
                cell = it.cell().name
                prefix = run.top.name + "_"
                if it.cell().cell_index() == run.top.cell_index():
                    name = "npn13G2"
                elif cell.startswith(prefix) and len(cell) > len(prefix):
                    name = cell[len(prefix):]
                else:
                    name = cell
                found.append((name, polygon.bbox()))
        it.next()
    return sorted(found, key=lambda d: (d[0], d[1].left, d[1].bottom))


def check(run):
    run.need("TRANS", "EmWind", "Activ.mask", "nSD.block")
    found = devices(run)
    if not found:
        raise CannotRun(f"no npn13G2 (TRANS over EmWind, Activ:mask and nSD:block) under "
                        f"{run.top.name}")
    net = run.setting("vss", "VSS")
    vss = vss_net(run, net)
    ptap = ((run.region("Activ") & run.region("pSD"))
            - (run.region("NWell") + run.region("PWell.block"))).merged()
    failed = 0
    for name, box in found:
        where = f"{name} at {run.point(box.center().x, box.center().y)}"
        trans = db.Region(box)
        rings = []
        for polygon in ptap.each():
            if not polygon.bbox().contains(box.p1) or not polygon.bbox().contains(box.p2):
                continue
            for hole in hole_polygons(polygon):
                if (trans - db.Region(hole)).is_empty():
                    rings.append((polygon, hole))
        if not rings:
            failed += 1
            print(f"{NAME} {where}: FAIL {gap_text(run, box, ptap)}")
            continue
        judged = [judge_ring(run, p, h, vss["Metal1"]) + (h,) for p, h in rings]
        judged.sort(key=lambda j: (len(j[0]), j[2].area()))  # fewest faults, then innermost
        faults, counts, _ = judged[0]
        shown = ", ".join(f"{s} {counts[s]}" for s in SIDES)
        if faults:
            failed += 1
            print(f"{NAME} {where}: FAIL ring closed; " + "; ".join(faults)
                  + f" (contacts: {shown})")
        else:
            print(f"{NAME} {where}: PASS ring closed, contacts {shown}, Metal1 on {net}")
    print(f"guard_rings_devices = {len(found)}")
    print(f"guard_rings_failed = {failed}")
    if failed:
        print(f"FAIL {NAME}: {failed} of {len(found)} npn13G2 without a closed Activ+pSD ring "
              f"contacted on all four sides and tied to {net}")
        return False
    print(f"PASS {NAME}: {len(found)} of {len(found)} npn13G2 in a closed Activ+pSD ring contacted on all "
          f"four sides and tied to {net}")
    return True


main(NAME, check, globals(), options=("gds", "top", "vss"))
