"""The shared part of the layout checks of pa_driver_5g: the kit's layer numbers, the
settings given on the command line, reading the GDS, and the exit codes.

Each check runs in KLayout's batch mode from the project's root:

    klayout -b -r design/pa_driver_5g/layout/checks/CHECK.py -rd gds=FILE [-rd top=CELL]

It prints its figures as lines `name = value`, one line per finding, and a last line that
begins with PASS or FAIL.  Exit codes: 0 every rule holds; 1 a rule is broken; 2 the check
could not run (no GDS given, a missing or garbled GDS, a top cell that is not there or is not
unique, a layer that the check needs not drawn, a bad setting).  A check that cannot run
fails: it never passes silently.
"""

import os
import sys
import traceback

import klayout.db as db

# The kit's layers, (GDS layer, datatype), as its layout rules document gives them (SG13G2
# Layout Rules, section 2, Layer Table) and its KLayout layer properties name them.
LAYERS = {
    "Activ": (1, 0),
    "Activ.mask": (1, 20),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "IND": (27, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "PWell.block": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# The conductors from Metal1 up, and the via between each one and the next.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# Purposes on which a metal's net labels stand: drawing, label, pin and text (section 2).
LABEL_PURPOSES = (0, 1, 2, 25)


class CannotRun(Exception):
    """The check cannot run on this input; it exits with 2."""


def layer_text(name):
    layer, datatype = LAYERS[name]
    return f"{name} ({layer}/{datatype})"


class Run:
    """One run of a check: its settings, the layout, the top cell, the flat layers."""

    def __init__(self, name, scope, options=()):
        self.name = name
        self.scope = scope
        for key in options:
            value = scope.get(key)
            if value is not None and not isinstance(value, str):
                raise CannotRun(f"the setting {key} is no text")
        gds = scope.get("gds")
        if not isinstance(gds, str) or not gds:
            raise CannotRun("no GDS given: klayout -b -r CHECK.py -rd gds=FILE [-rd top=CELL]")
        self.gds = gds
        if not os.path.isfile(gds):
            raise CannotRun(f"{gds}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except RuntimeError as error:
            raise CannotRun(f"{gds} could not be read as a layout: {error}") from None
        self.dbu = self.layout.dbu
        top = scope.get("top")
        if isinstance(top, str) and top:
            cell = self.layout.cell(top)
            if cell is None:
                raise CannotRun(f"{gds} has no cell {top}")
        else:
            tops = self.layout.top_cells()
            if not tops:
                raise CannotRun(f"{gds} holds no cell")
            if len(tops) > 1:
                names = ", ".join(c.name for c in tops)
                raise CannotRun(f"{gds} has {len(tops)} top cells ({names}): give -rd top=CELL")
            cell = tops[0]
        self.top = cell
        self._regions = {}
        print(f"{name}: {gds}, top cell {cell.name}")

    def setting(self, key, default=None):
        value = self.scope.get(key)
        return value if isinstance(value, str) and value else default

    def index(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.find_layer(layer, datatype)

    def drawn(self, name):
        """True if the layer holds at least one shape under the top cell."""
        index = self.index(name)
        if index is None:
            return False
        return not self.top.begin_shapes_rec(index).at_end()

    def need(self, *names):
        missing = [layer_text(n) for n in names if not self.drawn(n)]
        if missing:
            raise CannotRun(f"no shape on {', '.join(missing)} under {self.top.name}: "
                            "the check needs it")

    def region(self, name):
        """The layer flattened under the top cell and merged (empty if not drawn)."""
        if name not in self._regions:
            index = self.index(name)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def labels(self, metal, text):
        """Points (dbu) of the labels `text` on a metal's label purposes, in the top cell only."""
        layer = LAYERS[metal][0]
        points = []
        for purpose in LABEL_PURPOSES:
            index = self.layout.find_layer(layer, purpose)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text_string == text:
                    points.append(shape.text_trans.disp)
        return points

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def point(self, x, y):
        return f"({self.um(x)}, {self.um(y)})"

    def owner(self, box):
        """What a box (dbu, top frame) belongs to: the smallest instance of the top cell whose
        box holds it, as "NAME (cell CELL)" with NAME the cell's name less the top cell's
        prefix (pa_driver_5g_Q2_0 -> Q2_0), or "the top cell TOP"."""
        best = None
        for inst in self.top.each_inst():
            child = inst.cell
            for trans in inst.cell_inst.each_cplx_trans():
                ibox = child.bbox().transformed(trans)
                if ibox.contains(box.p1) and ibox.contains(box.p2):
                    area = ibox.area()
                    if best is None or area < best[0]:
                        best = (area, child.name)
        if best is None:
            return f"the top cell {self.top.name}"
        cell = best[1]
        prefix = self.top.name + "_"
        name = cell[len(prefix):] if cell.startswith(prefix) and len(cell) > len(prefix) else cell
        return f"{name} (cell {cell})"


def inside(a, b):
    """The polygons of a that lie wholly within b (touching b's edge from inside counts)."""
    return a.not_interacting(a - b)


def main(name, check, scope, options=()):
    """Runs check(run) -> True (pass) or False (a rule broken), then exits 0, 1 or 2."""
    try:
        run = Run(name, scope, options)
        ok = check(run)
    except CannotRun as error:
        print(f"FAIL {name}: cannot run: {error}")
        sys.stdout.flush()
        sys.exit(2)
    except Exception:  # a check that breaks has not run: it fails
        traceback.print_exc()
        print(f"FAIL {name}: cannot run: the check broke (traceback above)")
        sys.stdout.flush()
        sys.exit(2)
    sys.stdout.flush()
    sys.exit(0 if ok else 1)
