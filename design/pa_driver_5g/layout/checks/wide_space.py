"""wide_space: the space beside a wide line, as the kit's layout rules write it (SG13G2 Layout
Rules, sections 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25 TopMetal2):

    M1.e   Metal1 wider than 0.3 um, parallel run above 1.0 um: space 0.22 um
    M1.f   Metal1 wider than 10.0 um, parallel run above 10.0 um: space 0.60 um
    Mn.e   Metal2..Metal5 wider than 0.39 um, parallel run above 1.0 um: space 0.24 um
    Mn.f   Metal2..Metal5 wider than 10.0 um, parallel run above 10.0 um: space 0.60 um
    TM2.bR TopMetal2 wider than 5.0 um, parallel run above 50.0 um: space 5.00 um
           (a recommended rule; not checked within IND regions, section 5.25 Note 1)

    klayout -b -r design/pa_driver_5g/layout/checks/wide_space.py -rd gds=FILE [-rd top=CELL]
            [-rd layers=Metal1,Metal2,...]

The wide part of a layer is found as the kit's DRC deck finds it: the layer shrunk by half
the width and grown back, so that what remains is wider than the width.  The spaces are the
layer's own space check (KLayout's, Euclidean, shielded by any metal in between, notches
included) out to the rule's value plus WINDOW_UM; a space counts for a rule where one of its
two edges lies on a side of the wide part and the parallel run of that part with the other
edge is above the rule's run.  (The deck's form, a separation between the layer and its wide
part, lets the layer's own edges that coincide with the wide part's shield the space and
finds nothing where two wide lines face each other; the space check has no such blind spot.)

Per rule it prints the least space found with its run and place, then every place under the
rule's value, and the figures `RULE_least_space_um = value` (none where no space lies within
the window).  Every layer checked must be drawn: a missing one and the check cannot run
(exit 2); -rd layers= names the layers to check where a layout has fewer (default: Metal1 to
Metal5 and TopMetal2).
"""

import os
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the work tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from common import CannotRun, main  # noqa: E402

NAME = "wide_space"
WINDOW_UM = 1.0  # spaces are sought out to the rule's value plus this
# (rule, layer, wider than um, run above um, space um)
RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for _n in (2, 3, 4, 5):
    RULES.append((f"M{_n}.e", f"Metal{_n}", 0.39, 1.0, 0.24))
    RULES.append((f"M{_n}.f", f"Metal{_n}", 10.0, 10.0, 0.60))
RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.00))
DEFAULT_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


def clip(a, b):
    """The part of edge a whose projection onto edge b's line falls on b (None if none)."""
    dx, dy = b.dx(), b.dy()
    length2 = float(dx * dx + dy * dy)
    if length2 == 0:
        return None
    ta = [((p.x - b.p1.x) * dx + (p.y - b.p1.y) * dy) / length2 for p in (a.p1, a.p2)]
    if ta[0] == ta[1]:
        return None  # a stands square to b
    lo, hi = max(0.0, min(ta)), min(1.0, max(ta))
    if hi <= lo:
        return None
    # the points of a whose projections are lo and hi
    s1, s2 = [(t - ta[0]) / (ta[1] - ta[0]) for t in (lo, hi)]
    at = [db.DPoint(a.p1.x + s * a.dx(), a.p1.y + s * a.dy()) for s in (s1, s2)]
    return db.DEdge(at[0], at[1])


def spaces(run, rule, layer, width, length, value):
    """[(space dbu, run dbu, DBox dbu)] of the layer's spaces beside its wide part under a rule
    (None if no part of the layer is that wide)."""
    metal = run.region(layer)
    if rule == "TM2.bR":
        metal = (metal - run.region("IND")).merged()
    half = int(round(width / 2 / run.dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    wide_edges = wide.edges()
    window = int(round((value + WINDOW_UM) / run.dbu))
    limit = length / run.dbu
    found = {}
    for pair in metal.space_check(window).each():
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges(side) & wide_edges).each():
                a, b = clip(part, other), clip(other, part)
                if a is None or b is None or a.length() <= limit:
                    continue  # the parallel run: the wide side's part that faces the other edge
                distance = db.DEdgePair(a, b).distance()
                box = db.DBox(a.p1, a.p2) + db.DBox(b.p1, b.p2)
                key = tuple(round(v) for v in (box.left, box.bottom, box.right, box.top))
                if key not in found or distance < found[key][0]:
                    found[key] = (distance, a.length(), box)
    return sorted(found.values(), key=lambda f: (f[0], -f[1], f[2].left, f[2].bottom))


def where(run, box):
    return f"{run.point(box.left, box.bottom)}..{run.point(box.right, box.top)}"


def check(run):
    names = run.setting("layers")
    layers = DEFAULT_LAYERS if names is None else [n.strip() for n in names.split(",") if n.strip()]
    unknown = [n for n in layers if n not in DEFAULT_LAYERS]
    if unknown or not layers:
        raise CannotRun(f"layers={names}: the layers checked are among {', '.join(DEFAULT_LAYERS)}")
    run.need(*layers)
    under = []
    for rule, layer, width, length, value in RULES:
        if layer not in layers:
            continue
        head = (f"{NAME} {rule} ({layer} wider than {width:g} um, run above {length:g} um, "
                f"needs {value:.2f} um)")
        found = spaces(run, rule, layer, width, length, value)
        if found is None:
            print(f"{head}: no {layer} wider than {width:g} um")
            print(f"{rule}_least_space_um = none")
            continue
        if not found:
            print(f"{head}: no space under {value + WINDOW_UM:.2f} um beside one")
            print(f"{rule}_least_space_um = none")
            continue
        d, parallel, box = found[0]
        verdict = "FAIL" if d < value / run.dbu - 1e-6 else "PASS"
        print(f"{head}: least space {run.um(d)} um over a {run.um(parallel)} um run at "
              f"{where(run, box)} {verdict}")
        print(f"{rule}_least_space_um = {run.um(d)}")
        for d, parallel, box in found:
            if d < value / run.dbu - 1e-6:
                under.append(rule)
                print(f"{NAME} {rule} under {value:.2f} um: {run.um(d)} um over a "
                      f"{run.um(parallel)} um run at {where(run, box)}")
    if under:
        counts = ", ".join(f"{r} {under.count(r)}" for r in dict.fromkeys(under))
        places = "1 place" if len(under) == 1 else f"{len(under)} places"
        print(f"FAIL {NAME}: {places} under the space beside a wide line ({counts})")
        return False
    print(f"PASS {NAME}: no space under the rule beside a wide line on {', '.join(layers)}")
    return True


main(NAME, check, globals(), options=("gds", "top", "layers"))
