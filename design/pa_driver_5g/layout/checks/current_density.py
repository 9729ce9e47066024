"""current_density: every DC path of the layout held to the kit's current-density limits
(SG13G2 Process Specification, section 2.15, Maximum Current Densities, 11 years at 105 C;
sections 2.8 Rppd and 2.9 Rhigh for the resistor bodies), at the terminal currents of a
current file.

    klayout -b -r design/pa_driver_5g/layout/checks/current_density.py -rd gds=FILE
            -rd currents=FILE [-rd pins=FILE] [-rd top=CELL] [-rd mesh=UM] [-rd python=FILE]

The current file (design/pa_driver_5g/layout/currents.py writes it; make currents) gives the
mean current into every device terminal and every port at the P1dB drive at fast, 85 C and
1.575 V; a file for any other corner is refused.  The pins file (devices.py writes it;
default build/layout/pa_driver_5g_pins.tcl) gives each device's cell and its terminals in
the cell's frame; the device's one instance in the top cell places them.

The mesh.  Every merged polygon of Metal1 to TopMetal2 becomes a grid of rectangular cells
whose lines are the polygon's own coordinates, cut further where an interval is longer than
the mesh step (default 0.5 um), so that every wire is resolved across its width however
narrow.  Neighbouring cells are joined by the layer's sheet resistance over the distance
between their centres, and every via cut joins the cells under and over its centre with
the kit's resistance a cut (wire_resistance.py holds both).  A terminal's current leaves
the mesh through its contacts, shared in proportion to their area (an npn13G2's emitter has
no contact: its current leaves along its emitter windows), and each net's port label (a
port line of the current file) feeds the net's sum.  A net without a port must add up to
zero, a port net to its port's current, within KCL_ABS_A plus KCL_REL of its largest
terminal current.  The geometry is built here, in KLayout's Python with numpy; the sparse
solve runs in the project's .venv Python with scipy (mesh_solve.py beside this script).
The whole block takes about 5 s at the default step, 3.5 s of it mesh and solve.

A resistor's two heads, and a MOS's source and drain strips, are interchangeable in the
drawing: the current file names them as the schematic does.  The way round is taken that
the labels of the nets (any text on a metal of the top cell) agree with; a MOS drawn the
other way round has its drain's current split anew over its source strips by the fingers
each serves (an end strip one, every other two), and the source's over its drain strips.

The judgement.  Every grid line across a polygon is a cut through its wire: each run of
faces joined along a line is a cross-section of width w (um) carrying the current I that
crosses it (the larger of its two directions, so that opposite flows never cancel).  It is
held to the larger of the layer's absolute limit and its density times w, which is the
process specification's rule (Metal1: 0.36 mA up to 0.36 um, 1 mA/um above; Metal2 to
Metal5: 0.6 mA up to 0.3 um, 2 mA/um above; TopMetal1 15 mA/um; TopMetal2 16 mA/um).  A cut
narrower than the layer's least width (only at a jog) takes the absolute limit.  Every via
cut is held to its layer's limit a cut, every contact to 0.3 mA per 0.16 x 0.16 um of its
area, every rppd and rhigh body to its limit times the drawn width.  Over-limit cuts of one
width on neighbouring grid lines of one polygon make one piece of wire, a terminal's own
metal (within its pin's box) a piece apart; over-limit via cuts between the same two
polygons make one array.  Per layer it prints the cut nearest its limit and every piece
over it, with the figures LAYER_worst_pct, _worst_ma, _worst_width_um, _worst_ma_per_um and
_pieces_over (a via layer: _worst_pct, _worst_ma a cut, _cuts_over), then the contacts and
every resistor body.

Not held by the mesh, and printed as notes: RF currents (the check is DC only); the
inside of the kit's device cells below Metal1 (the contacts' shares are by area, not
solved, and a resistor's body is held by its width, not meshed); pins that carry no DC on
metal (substrate, bulk, gate, the capacitors).

Exit codes as common.py gives them: 2 where the check cannot run, also on a missing or
garbled current or pins file, a device or terminal of the current file not in the layout, a
DC device of the layout missing from the current file, a net that does not add up, a
non-Manhattan metal polygon, or a failed solve.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

sys.dont_write_bytecode = True  # no __pycache__ in the work tree
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import klayout.db as db  # noqa: E402
import numpy as np  # noqa: E402

from common import LABEL_PURPOSES, LAYERS, METALS, VIAS, CannotRun, main  # noqa: E402
from wire_resistance import SHEET, VIA  # noqa: E402

NAME = "current_density"
PINS = "build/layout/pa_driver_5g_pins.tcl"
PYTHON = ".venv/bin/python"
SOLVER = os.path.join(HERE, "mesh_solve.py")
MESH_UM = 0.5
CORNER = ("fast", 85.0, 1.575)

# layer: (absolute mA, mA per um, least width um of the absolute rule)
WIRE = {
    "Metal1": (0.36, 1.0, 0.16), "Metal2": (0.6, 2.0, 0.2), "Metal3": (0.6, 2.0, 0.2),
    "Metal4": (0.6, 2.0, 0.2), "Metal5": (0.6, 2.0, 0.2),
    "TopMetal1": (0.0, 15.0, 0.0), "TopMetal2": (0.0, 16.0, 0.0),
}
CUT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
       "TopVia2": 10.0}  # mA a cut
CONT_UM = 0.16
BODY = {"rppd": 1.2, "rhigh": 0.6}  # mA per um of width
KCL_ABS_A = 1e-6
KCL_REL = 1e-3
SOLVE_TIMEOUT_S = 600

DC_TERMINALS = {"npn13G2": ("C", "B", "E"), "rppd": ("1", "2"), "rhigh": ("1", "2")}
MAGIC = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
         "metal5": "Metal5", "metal6": "TopMetal1", "metal7": "TopMetal2"}  # the pins file's layers
MOS = ("nmos", "pmos")
NOTES = [
    "RF currents are not held: the check is DC only, at the mean currents of the P1dB drive",
    "the inside of the kit's device cells below Metal1 is not meshed: a terminal's current "
    "leaves through its contacts in shares by area, and a resistor body is held by its width",
    "pins that carry no DC on metal (substrate, bulk, gate, capacitors) carry no current here",
]


# ------------------------------------------------------------------ inputs
def read_currents(path):
    """(header {key: text}, {(device, terminal): (net, A)}, {port: A})."""
    if not os.path.isfile(path):
        raise CannotRun(f"current file {path}: no such file (make currents writes it)")
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CannotRun(f"current file {path} could not be read: {error}") from None
    header, terminals, ports = {}, {}, {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            match = re.match(r"^#\s*(\w+):\s*(.*)$", line)
            if match:
                header.setdefault(match.group(1), match.group(2).strip())
            continue
        words = line.split()
        try:
            if len(words) == 3 and words[0] == "port":
                key, amps, into = words[1], float(words[2]), ports
            elif len(words) == 4 and words[0] != "port":
                key, amps, into = (words[0], words[1]), float(words[3]), terminals
            else:
                raise ValueError
            if not math.isfinite(amps):
                raise ValueError
        except ValueError:
            raise CannotRun(f"current file {path}: line {number} does not parse: "
                            f"{line.strip()[:60]!r}") from None
        if key in into:
            raise CannotRun(f"current file {path}: line {number}: {' '.join(words[:-1])} twice")
        into[key] = (words[2], amps) if into is terminals else amps
    if not lines or "written by" not in lines[0]:
        raise CannotRun(f"current file {path}: the first line does not name its generator")
    for key in ("run", "corner", "drive"):
        if key not in header:
            raise CannotRun(f"current file {path}: no '# {key}:' line")
    match = re.fullmatch(r"(\w+), ([-+0-9.eE]+) C, ([-+0-9.eE]+) V", header["corner"])
    if (not match or match.group(1) != CORNER[0] or float(match.group(2)) != CORNER[1]
            or float(match.group(3)) != CORNER[2]):
        raise CannotRun(f"current file {path}: its corner is '{header['corner']}', not "
                        f"{CORNER[0]}, {CORNER[1]:g} C, {CORNER[2]:g} V")
    if not terminals:
        raise CannotRun(f"current file {path}: no terminal line")
    return header, terminals, ports


DEVICE_LINE = re.compile(r"^set device\(([^)]+)\) \{cell (\S+) kind (\S+) params \{([^}]*)\} "
                         r"nets \{([^}]*)\} bbox \{[^}]*\}\}$")
PIN_LINE = re.compile(r"^set pin\(([^,]+),([^)]+)\) \{(\S+) (\S+) (\S+) (\S+) (\S+)\}$")


def read_pins(path):
    """{device: {"cell", "kind", "params", "pins": {terminal: (layer, (x1, y1, x2, y2) um)}}}."""
    if not os.path.isfile(path):
        raise CannotRun(f"pins file {path}: no such file (make layout writes it)")
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CannotRun(f"pins file {path} could not be read: {error}") from None
    devices = {}
    for number, line in enumerate(lines, start=1):
        if line.startswith("set device("):
            match = DEVICE_LINE.match(line)
            words = match.group(4).split() if match else []
            if not match or len(words) % 2:
                raise CannotRun(f"pins file {path}: line {number} does not parse")
            devices[match.group(1)] = {"cell": match.group(2), "kind": match.group(3),
                                       "params": dict(zip(words[::2], words[1::2])), "pins": {}}
        elif line.startswith("set pin("):
            match = PIN_LINE.match(line)
            try:
                box = tuple(float(match.group(k)) for k in range(4, 8))
            except (AttributeError, ValueError):
                raise CannotRun(f"pins file {path}: line {number} does not parse") from None
            if match.group(1) not in devices:
                raise CannotRun(f"pins file {path}: line {number}: a pin of an unknown device")
            devices[match.group(1)]["pins"][match.group(2)] = (match.group(3), box)
    if not devices:
        raise CannotRun(f"pins file {path}: no device")
    return devices


def length_um(text):
    """A PCell length as the pins file writes it ('116u', '0.5u') in um."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)u", text or "")
    if not match:
        raise CannotRun(f"the width {text!r} of a resistor in the pins file is no length")
    return float(match.group(1))


# ------------------------------------------------------------------ the mesh
def grid(coords, step):
    """Sorted grid lines (dbu): the coordinates, and more where a gap is longer than step."""
    c = np.unique(np.asarray(coords, dtype=np.int64))
    gaps = np.diff(c)
    parts = np.maximum(1, np.ceil(gaps / step).astype(np.int64))
    start = np.repeat(c[:-1], parts)
    k = np.arange(int(parts.sum())) - np.repeat(np.cumsum(parts) - parts, parts)
    inner = start + np.round(k * np.repeat(gaps / parts, parts)).astype(np.int64)
    return np.unique(np.append(inner, c[-1]))


class Sheet:
    """The mesh of one merged polygon of a metal layer."""

    def __init__(self, layer, polygon, step, first, number):
        self.layer, self.number = layer, number
        self.box = polygon.bbox()
        points = list(polygon.each_point_hull())
        for n in range(polygon.holes()):
            points += list(polygon.each_point_hole(n))
        self.xs = grid([p.x for p in points], step)
        self.ys = grid([p.y for p in points], step)
        mask = np.zeros((len(self.xs) - 1, len(self.ys) - 1), dtype=bool)
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = piece.bbox()
            if piece.area() != b.area():
                raise CannotRun(f"a {layer} polygon at {b} is not Manhattan: the mesh holds "
                                "Manhattan shapes only")
            i0, i1 = np.searchsorted(self.xs, [b.left, b.right])
            j0, j1 = np.searchsorted(self.ys, [b.bottom, b.top])
            mask[i0:i1, j0:j1] = True
        self.ids = np.full(mask.shape, -1, dtype=np.int64)
        self.count = int(mask.sum())
        self.first = first
        self.ids[mask] = np.arange(first, first + self.count)

    def locate(self, x, y):
        """Cell ids of points (dbu arrays), -1 where a point is on no metal of this sheet."""
        i = np.searchsorted(self.xs, x, side="right") - 1
        j = np.searchsorted(self.ys, y, side="right") - 1
        ok = (i >= 0) & (i < len(self.xs) - 1) & (j >= 0) & (j < len(self.ys) - 1)
        out = np.full(len(x), -1, dtype=np.int64)
        out[ok] = self.ids[i[ok], j[ok]]
        return out

    def spread(self, box):
        """(cell ids, overlap areas dbu^2) of the metal cells that a box overlaps."""
        i0 = max(int(np.searchsorted(self.xs, box.left, side="right")) - 1, 0)
        i1 = min(int(np.searchsorted(self.xs, box.right, side="left")), len(self.xs) - 1)
        j0 = max(int(np.searchsorted(self.ys, box.bottom, side="right")) - 1, 0)
        j1 = min(int(np.searchsorted(self.ys, box.top, side="left")), len(self.ys) - 1)
        if i1 <= i0 or j1 <= j0:
            return np.zeros(0, dtype=np.int64), np.zeros(0)
        ox = (np.minimum(self.xs[i0 + 1:i1 + 1], box.right)
              - np.maximum(self.xs[i0:i1], box.left)).clip(min=0)
        oy = (np.minimum(self.ys[j0 + 1:j1 + 1], box.top)
              - np.maximum(self.ys[j0:j1], box.bottom)).clip(min=0)
        ids = self.ids[i0:i1, j0:j1]
        area = np.outer(ox, oy).astype(float)
        keep = (ids >= 0) & (area > 0)
        return ids[keep], area[keep]

    def edges(self):
        """(a, b, g) of the cells joined across x and then across y."""
        rho = SHEET[self.layer]
        dx, dy = np.diff(self.xs).astype(float), np.diff(self.ys).astype(float)
        a, b = self.ids[:-1, :], self.ids[1:, :]
        gx = dy[None, :] / (rho * (dx[:-1, None] + dx[1:, None]) / 2)
        present_x = (a >= 0) & (b >= 0)
        c, d = self.ids[:, :-1], self.ids[:, 1:]
        gy = dx[:, None] / (rho * (dy[None, :-1] + dy[None, 1:]) / 2)
        present_y = (c >= 0) & (d >= 0)
        return (np.concatenate([a[present_x], c[present_y]]),
                np.concatenate([b[present_x], d[present_y]]),
                np.concatenate([np.broadcast_to(gx, a.shape)[present_x],
                                np.broadcast_to(gy, c.shape)[present_y]]))

    def cross_sections(self, v):
        """Every run of joined faces along a grid line: rows of (across x?, line coordinate,
        span low, span high, width dbu, current A), the current the larger direction's."""
        rho = SHEET[self.layer]
        dx, dy = np.diff(self.xs).astype(float), np.diff(self.ys).astype(float)
        rows = []
        for across_x in (True, False):
            ids = self.ids if across_x else self.ids.T
            pitch, length = (dx, dy) if across_x else (dy, dx)
            lines, spans = (self.xs, self.ys) if across_x else (self.ys, self.xs)
            a, b = ids[:-1, :], ids[1:, :]
            present = (a >= 0) & (b >= 0)
            if not present.any():
                continue
            g = length[None, :] / (rho * (pitch[:-1, None] + pitch[1:, None]) / 2)
            current = np.where(present, g * (v[np.maximum(a, 0)] - v[np.maximum(b, 0)]), 0.0)
            n0, n1 = present.shape
            flat = np.zeros((n0, n1 + 1), dtype=bool)
            flat[:, :n1] = present
            flat = flat.ravel()
            before = np.concatenate([[False], flat[:-1]])
            starts = np.flatnonzero(flat & ~before)
            ends = np.flatnonzero(~flat & before)
            padded = np.zeros((n0, n1 + 1))
            padded[:, :n1] = current
            padded = padded.ravel()
            sums = []
            for part in (np.clip(padded, 0, None), np.clip(-padded, 0, None)):
                total = np.concatenate([[0.0], np.cumsum(part)])
                sums.append(total[ends] - total[starts])
            line = starts // (n1 + 1)
            low, high = spans[starts % (n1 + 1)], spans[ends % (n1 + 1)]
            rows.append((np.full(len(starts), across_x), lines[line + 1], low, high,
                         (high - low).astype(float), np.maximum(sums[0], sums[1]), line))
        if not rows:
            return None
        return [np.concatenate([r[k] for r in rows]) for k in range(7)]


class Mesh:
    """The sheets of every metal layer and the via cuts between them."""

    def __init__(self, run, step):
        self.run = run
        self.sheets = []
        self.by_layer = {m: [] for m in METALS}
        total = 0
        for metal in METALS:
            for polygon in run.region(metal).each():
                sheet = Sheet(metal, polygon, step, total, len(self.sheets))
                total += sheet.count
                self.sheets.append(sheet)
                self.by_layer[metal].append(sheet)
        self.total = total
        self.sheet_of = np.zeros(total, dtype=np.int64)
        for sheet in self.sheets:
            self.sheet_of[sheet.first:sheet.first + sheet.count] = sheet.number
        self.cuts = {}
        for k, via in enumerate(VIAS):
            boxes = [p.bbox() for p in run.region(via).each()]
            x = np.array([b.center().x for b in boxes], dtype=np.int64)
            y = np.array([b.center().y for b in boxes], dtype=np.int64)
            lower = self.locate(METALS[k], x, y)
            upper = self.locate(METALS[k + 1], x, y)
            self.cuts[via] = (x, y, lower, upper)

    def locate(self, metal, x, y):
        out = np.full(len(x), -1, dtype=np.int64)
        for sheet in self.by_layer[metal]:
            b = sheet.box
            near = np.flatnonzero((x >= b.left) & (x <= b.right) & (y >= b.bottom) & (y <= b.top))
            if len(near):
                found = sheet.locate(x[near], y[near])
                hit = found >= 0
                out[near[hit]] = found[hit]
        return out

    def spread(self, metal, box):
        ids, areas = [], []
        for sheet in self.by_layer[metal]:
            if sheet.box.overlaps(box):
                i, a = sheet.spread(box)
                ids.append(i)
                areas.append(a)
        if not ids:
            return np.zeros(0, dtype=np.int64), np.zeros(0)
        return np.concatenate(ids), np.concatenate(areas)

    def nets(self):
        """The net (a number) of every sheet: sheets joined by a via cut are one net."""
        parent = list(range(len(self.sheets)))

        def root(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        for x, y, lower, upper in self.cuts.values():
            both = (lower >= 0) & (upper >= 0)
            pairs = np.unique(np.stack([self.sheet_of[lower[both]], self.sheet_of[upper[both]]], 1),
                              axis=0)
            for s, t in pairs:
                rs, rt = root(int(s)), root(int(t))
                if rs != rt:
                    parent[max(rs, rt)] = min(rs, rt)
        return np.array([root(k) for k in range(len(self.sheets))], dtype=np.int64)


# ------------------------------------------------------------------ devices and their terminals
def placements(run, devices):
    """{device: ICplxTrans} of each device's one instance in the top cell.  An instance of a
    cell that is no device of the pins file but holds contacts or emitter windows, where a
    device's current would enter the metal unseen, cannot be judged."""
    found = {}
    known = {device["cell"] for device in devices.values()}
    for inst in run.top.each_inst():
        for trans in inst.cell_inst.each_cplx_trans():
            found.setdefault(inst.cell.name, []).append(trans)
        if inst.cell.name not in known:
            for name in ("Cont", "EmWind"):
                index = run.index(name)
                if index is not None and not inst.cell.begin_shapes_rec(index).at_end():
                    raise CannotRun(f"the instance of {inst.cell.name} holds {name} but is no "
                                    "device of the pins file: its current is not known")
    out = {}
    for name, device in devices.items():
        placed = found.get(device["cell"], [])
        if len(placed) == 1:
            out[name] = placed[0]
        elif len(placed) > 1:
            raise CannotRun(f"device {name}: its cell {device['cell']} is placed {len(placed)} "
                            "times: whose current is whose cannot be told")
    return out


def exits(run, device, terminal, trans):
    """The boxes (dbu, top frame) through which a terminal's current leaves its Metal1, and
    whether they are contacts."""
    layer, (x1, y1, x2, y2) = device["pins"][terminal]
    dbu = run.dbu
    box = db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
    box = box.transformed(trans)
    cell = run.layout.cell(device["cell"])
    emitter = device["kind"] == "npn13G2" and terminal == "E"
    name = "EmWind" if emitter else "Cont"
    index = run.index(name)
    boxes = []
    if index is not None:
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                b = shape.polygon.transformed(it.trans()).transformed(trans).bbox()
                if box.contains(b.p1) and box.contains(b.p2):
                    boxes.append(b)
            it.next()
    metal = run.region("Metal1")
    boxes = [b for b in boxes if (db.Region(b) - metal).is_empty()]
    return box, boxes, not emitter


def net_labels(run, mesh, nets):
    """{net: {label texts}} of every text of the top cell on a metal's label purposes."""
    found = {}
    for metal in METALS:
        layer = LAYERS[metal][0]
        for purpose in LABEL_PURPOSES:
            index = run.layout.find_layer(layer, purpose)
            if index is None:
                continue
            for shape in run.top.shapes(index).each():
                if not shape.is_text():
                    continue
                p = shape.text_trans.disp
                cell = mesh.locate(metal, np.array([p.x]), np.array([p.y]))[0]
                if cell >= 0:
                    found.setdefault(int(nets[mesh.sheet_of[cell]]), set()).add(shape.text_string)
    return found


def assign(name, device, given, exits_of, labelled):
    """({(device, layout terminal): (net, A)}, swapped).  An npn13G2's terminals are its own;
    a resistor's heads and a MOS's source and drain are interchangeable in the drawing, so
    the way round is taken that the nets' labels agree with."""
    kind = device["kind"]

    def agree(terminal, net_name):
        names = labelled.get(exits_of[(name, terminal)][3])
        return None if not names else net_name in names

    if kind == "npn13G2":
        for terminal, (net_name, _) in given.items():
            if agree(terminal, net_name) is False:
                drawn = "/".join(sorted(labelled[exits_of[(name, terminal)][3]]))
                raise CannotRun(f"{name} {terminal}: on net {drawn} in the layout, on {net_name} "
                                "in the current file")
        return {(name, t): value for t, value in given.items()}, False
    if kind in BODY:
        ways = [{"1": "1", "2": "2"}, {"1": "2", "2": "1"}]
    else:
        ways = [{"S": "S", "D": "D"}, {"S": "D", "D": "S"}]
    scores = []
    for way in ways:
        marks = []
        for terminal, (net_name, _) in given.items():
            drawn = way[terminal] if kind in BODY else way[terminal[0]] + terminal[1:]
            if (name, drawn) not in exits_of:
                marks.append(False)
                continue
            marks.append(agree(drawn, net_name))
        scores.append((False in marks, -marks.count(True)))
    if scores[0][0] and scores[1][0]:
        raise CannotRun(f"{name}: its terminals' nets in the layout (by their labels) agree with "
                        "the current file's neither way round")
    swapped = scores[1] < scores[0]
    if kind in BODY:
        way = ways[1] if swapped else ways[0]
        return {(name, way[t]): value for t, value in given.items()}, swapped
    if not swapped:
        return {(name, t): value for t, value in given.items()}, False
    # the source's current on the drawn drain strips and the other way round, split anew by
    # the fingers each strip serves
    drawn = sorted((t for d, t in exits_of if d == name), key=lambda t: 2 * int(t[1:]) + (t[0] == "D"))
    served = {t: (1 if k in (0, len(drawn) - 1) else 2) for k, t in enumerate(drawn)}
    out = {}
    for role in "SD":
        lines = [value for t, value in given.items() if t[0] == role]
        total = sum(amps for _, amps in lines)
        net_name = lines[0][0]
        other = "D" if role == "S" else "S"
        group = [t for t in drawn if t[0] == other]
        fingers = sum(served[t] for t in group)
        for t in group:
            out[(name, t)] = (net_name, total * served[t] / fingers)
    return out, True


# ------------------------------------------------------------------ the check
def fmt_point(run, x, y):
    return f"({x * run.dbu:.3f}, {y * run.dbu:.3f})"


def fmt_box(run, x1, y1, x2, y2):
    return f"x {x1 * run.dbu:.3f}..{x2 * run.dbu:.3f}, y {y1 * run.dbu:.3f}..{y2 * run.dbu:.3f}"


def spread_of(run, x, y, which):
    return fmt_box(run, x[which].min(), y[which].min(), x[which].max(), y[which].max())


def solve(python, a, b, g, inject, ground):
    folder = tempfile.mkdtemp(prefix="current_density_")
    try:
        src, out = os.path.join(folder, "mesh.npz"), os.path.join(folder, "v.npz")
        np.savez(src, a=a, b=b, g=g, inject=inject, ground=ground)
        try:
            done = subprocess.run([python, SOLVER, src, out], capture_output=True, text=True,
                                  timeout=SOLVE_TIMEOUT_S, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise CannotRun(f"the solve took over {SOLVE_TIMEOUT_S} s") from None
        if done.returncode != 0:
            raise CannotRun(f"the solve failed: {(done.stderr or done.stdout).strip()[-300:]}")
        with np.load(out) as data:
            v = data["v"]
        if v.shape != inject.shape or not np.all(np.isfinite(v)):
            raise CannotRun("the solve returned no voltage for every node")
        return v
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def check(run):
    started = time.monotonic()
    path = run.setting("currents")
    if path is None:
        raise CannotRun("no current file given: -rd currents=FILE (make currents writes it)")
    header, currents, ports = read_currents(path)
    devices = read_pins(run.setting("pins", PINS))
    try:
        step_um = float(run.setting("mesh", str(MESH_UM)))
    except ValueError:
        step_um = math.nan
    if not (0.01 <= step_um <= 100):
        raise CannotRun(f"mesh={run.setting('mesh')}: the mesh step is a length in um, 0.01 to 100")
    python = run.setting("python", PYTHON)
    if not (os.path.isfile(python) and os.access(python, os.X_OK)):
        raise CannotRun(f"no Python at {python} for the solve (make venv makes .venv)")
    run.need("Metal1")
    print(f"{NAME}: currents {path}: {header['corner']}; drive {header['drive']}")

    # terminals: where each current leaves the metal
    placed = placements(run, devices)

    def dc_terminals(device):
        if device["kind"] in MOS:
            return [t for t in device["pins"] if re.fullmatch(r"[SD]\d+", t)]
        return [t for t in DC_TERMINALS.get(device["kind"], ()) if t in device["pins"]]

    for (device, terminal), _ in currents.items():
        if device not in devices or device not in placed:
            raise CannotRun(f"device {device} of the current file is not in the layout")
        if terminal not in devices[device]["pins"]:
            raise CannotRun(f"terminal {terminal} of {device} (current file) is not among the "
                            "device's terminals in the pins file")
        if terminal not in dc_terminals(devices[device]):
            raise CannotRun(f"terminal {terminal} of {device} ({devices[device]['kind']}, current "
                            "file) is no terminal that the check places a DC current on")
    for name, device in devices.items():
        kind = device["kind"]
        need = DC_TERMINALS.get(kind) if kind not in MOS else dc_terminals(device)
        if need is None or name not in placed:
            continue
        missing = [t for t in need if (name, t) not in currents]
        if missing:
            raise CannotRun(f"device {name} ({kind}) has no current for {', '.join(missing)} "
                            "in the current file: its DC path would go unjudged")

    mesh = Mesh(run, step_um / run.dbu)
    nets = mesh.nets()
    labelled = net_labels(run, mesh, nets)

    # each layout terminal's exits and net, and the current file's currents placed on them
    exits_of = {}
    for name in sorted({device for device, _ in currents}):
        for terminal in dc_terminals(devices[name]):
            box, boxes, contacted = exits(run, devices[name], terminal, placed[name])
            if not boxes:
                raise CannotRun(f"{name} {terminal}: no {'Cont' if contacted else 'EmWind'} under "
                                f"Metal1 at {fmt_box(run, box.left, box.bottom, box.right, box.top)}: "
                                "its current has no place to leave")
            sheets = set()
            for b in boxes:
                ids, _ = mesh.spread("Metal1", b)
                sheets.update(mesh.sheet_of[ids].tolist())
            joined = {int(nets[k]) for k in sheets}
            if len(joined) != 1:
                raise CannotRun(f"{name} {terminal}: its contacts lie on {len(joined)} nets")
            exits_of[(name, terminal)] = (box, boxes, contacted, joined.pop())
    placed_currents = {}
    for name in sorted({device for device, _ in currents}):
        given = {t: currents[(d, t)] for d, t in currents if d == name}
        found, swapped = assign(name, devices[name], given, exits_of, labelled)
        if swapped:
            what = "heads" if devices[name]["kind"] in BODY else "source and drain"
            print(f"{NAME} {name}: its {what} are drawn the other way round from the current "
                  "file's, by the nets' labels, and its currents are placed so")
        placed_currents.update(found)

    inject = np.zeros(mesh.total)
    terminal_net = {}
    contacts = []
    for (device, terminal), (net_name, amps) in placed_currents.items():
        box, boxes, contacted, net = exits_of[(device, terminal)]
        areas = np.array([b.area() for b in boxes], dtype=float)
        for b, share in zip(boxes, areas / areas.sum()):
            ids, overlap = mesh.spread("Metal1", b)
            inject[ids] -= amps * share * overlap / overlap.sum()
        terminal_net[(device, terminal)] = net
        if contacted:
            per_cut = abs(amps) * 1e3 * (CONT_UM / run.dbu) ** 2 / areas.sum()
            contacts.append((per_cut / CUT["Cont"], device, terminal, net_name, len(boxes),
                             per_cut, box))

    # the ports and KCL, net by net
    feeds = {}
    for port, amps in ports.items():
        points = [(m, p) for m in METALS for p in run.labels(m, port)]
        cells = []
        for metal, p in points:
            cell = int(mesh.locate(metal, np.array([p.x]), np.array([p.y]))[0])
            if cell >= 0 and cell not in cells:
                cells.append(cell)
        if len(cells) != 1:
            if abs(amps) <= KCL_ABS_A:
                continue
            raise CannotRun(f"port {port} ({amps * 1e3:.4g} mA) has {len(cells)} labels on "
                            f"metal in {run.top.name}, one needed to feed its net")
        feeds[port] = cells[0]
    names = {}
    sums = {}
    largest = {}
    for (device, terminal), net in terminal_net.items():
        net_name, amps = placed_currents[(device, terminal)]
        names.setdefault(net, set()).add(net_name)
        sums[net] = sums.get(net, 0.0) + amps
        largest[net] = max(largest.get(net, 0.0), abs(amps))
    port_of = {}
    for port, cell in feeds.items():
        net = int(nets[mesh.sheet_of[cell]])
        if net in port_of:
            raise CannotRun(f"ports {port_of[net]} and {port} are one net in the layout")
        port_of[net] = port
    ground = []
    for net in sorted(set(sums) | set(port_of)):
        port = port_of.get(net)
        expected = ports[port] if port else 0.0
        total = sums.get(net, 0.0)
        allowed = KCL_ABS_A + KCL_REL * max(largest.get(net, 0.0), abs(expected))
        label = port or "/".join(sorted(labelled.get(net) or names.get(net, {"?"})))
        if not abs(total - expected) <= allowed:
            raise CannotRun(f"net {label} does not add up: its terminals draw {total * 1e3:.6g} mA, "
                            f"its port feeds {expected * 1e3:.6g} mA ({allowed * 1e3:.3g} mA allowed)")
        names[net] = {label}
        if port:
            ground.append(feeds[port])
        else:
            first = min(mesh.sheets[s].first for s in np.flatnonzero(nets == net)
                        if mesh.sheets[s].count)
            ground.append(first)

    # the solve on the nets that carry current
    active = np.isin(nets, list(set(sums) | set(port_of)))
    live = np.zeros(mesh.total, dtype=bool)
    for sheet in mesh.sheets:
        if active[sheet.number]:
            live[sheet.first:sheet.first + sheet.count] = True
    parts = [sheet.edges() for sheet in mesh.sheets if active[sheet.number]]
    cut_edges = []
    for via, (x, y, lower, upper) in mesh.cuts.items():
        both = (lower >= 0) & (upper >= 0)
        both[both] = live[lower[both]]
        cut_edges.append((lower[both], upper[both], np.full(int(both.sum()), 1.0 / VIA[via])))
    a = np.concatenate([p[0] for p in parts] + [c[0] for c in cut_edges])
    b = np.concatenate([p[1] for p in parts] + [c[1] for c in cut_edges])
    g = np.concatenate([p[2] for p in parts] + [c[2] for c in cut_edges])
    index = np.full(mesh.total, -1, dtype=np.int64)
    index[live] = np.arange(int(live.sum()))
    built = time.monotonic()
    compact = solve(python, index[a], index[b], g, inject[live], index[np.array(ground)])
    solved = time.monotonic()
    v = np.zeros(mesh.total)
    v[live] = compact
    print(f"{NAME} mesh: {int(live.sum())} cells on the {len(ground)} nets that carry current "
          f"({mesh.total} in the layout), {len(a)} resistors, step {step_um:g} um; built in "
          f"{built - started:.1f} s, solved in {solved - built:.1f} s")
    for note in NOTES:
        print(f"note: {note}")

    def net_of_cell(cell):
        return "/".join(sorted(names.get(int(nets[mesh.sheet_of[cell]]), {"?"})))

    over_total = {}
    marks = {m: [] for m in METALS}
    for (device, terminal), (box, _, _, _) in sorted(exits_of.items()):
        layer = devices[device]["pins"][terminal][0]
        metal = MAGIC.get(layer)
        if metal is None:
            raise CannotRun(f"{device} {terminal}: the pins file's layer {layer} is no metal")
        if metal != "Metal1":  # the pin box is that layer's (an npn13G2's emitter plate)
            x1, y1, x2, y2 = devices[device]["pins"][terminal][1]
            box = db.Box(round(x1 / run.dbu), round(y1 / run.dbu), round(x2 / run.dbu),
                         round(y2 / run.dbu)).transformed(placed[device])
        marks[metal].append((box, f"{device} {terminal}"))

    # wires
    for metal in METALS:
        absolute, density, least = WIRE[metal]
        rows = []
        for sheet in mesh.by_layer[metal]:
            if not active[sheet.number]:
                continue
            found = sheet.cross_sections(v)
            if found is None:
                continue
            across, line, low, high, width, amps, number = found
            width_um = width * run.dbu
            limit = np.maximum(absolute, density * width_um)
            limit = np.where(width_um < least, absolute, limit)
            # a cut belongs to a terminal's own metal where it lies inside the pin's box; one
            # on the box's edge is the wire's, entering it
            mid = (low + high) / 2
            mark = np.full(len(line), -1, dtype=np.int64)
            for m, (box, _) in enumerate(marks[metal]):
                if not box.overlaps(sheet.box):
                    continue
                along = np.where(across, line > box.left, line > box.bottom) & np.where(
                    across, line < box.right, line < box.top)
                span = np.where(across, (mid >= box.bottom) & (mid <= box.top),
                                (mid >= box.left) & (mid <= box.right))
                mark[(mark < 0) & along & span] = m
            rows.append((amps * 1e3 / limit, across, line, low, high, width_um, amps * 1e3, limit,
                         number, np.full(len(line), sheet.number), mark))
        if not rows:
            print(f"{NAME} {metal}: no current")
            print(f"{metal}_worst_pct = none")
            print(f"{metal}_pieces_over = 0")
            continue
        frac, across, line, low, high, width_um, ma, limit, number, sheet_no, mark = (
            np.concatenate([r[k] for r in rows]) for k in range(11))

        def owner(k):
            return f" ({marks[metal][mark[k]][1]}'s own metal)" if mark[k] >= 0 else ""

        order = np.lexsort((low, line, ~across, -frac))
        k = order[0]

        def where(k):
            at, lo, hi = (line[k] * run.dbu, low[k] * run.dbu, high[k] * run.dbu)
            if across[k]:
                return f"across x {at:.3f}, y {lo:.3f}..{hi:.3f}"
            return f"across y {at:.3f}, x {lo:.3f}..{hi:.3f}"

        sheet = mesh.sheets[int(sheet_no[k])]
        print(f"{NAME} {metal} worst: net {net_of_cell(sheet.first)}{owner(k)}, {where(k)}: width "
              f"{width_um[k]:.3f} um, {ma[k]:.4f} mA ({ma[k] / width_um[k]:.4f} mA/um), limit "
              f"{limit[k]:.4f} mA, {100 * frac[k]:.1f} %")
        print(f"{metal}_worst_pct = {100 * frac[k]:.2f}")
        print(f"{metal}_worst_ma = {ma[k]:.4f}")
        print(f"{metal}_worst_width_um = {width_um[k]:.3f}")
        print(f"{metal}_worst_ma_per_um = {ma[k] / width_um[k]:.4f}")
        over = np.flatnonzero(frac > 1.0)
        pieces = group_pieces(over, across, number, low, high, sheet_no, width_um, mark)
        listed = []
        for members in pieces:
            worst = members[np.argmax(frac[members])]
            lines_ = line[members]
            box = (lines_.min(), low[members].min(), lines_.max(), high[members].max())
            if not across[worst]:
                box = (box[1], box[0], box[3], box[2])
            least = members[np.argmin(frac[members])]
            listed.append((-frac[worst], box, worst, least))
        listed.sort(key=lambda r: (r[0], r[1]))
        for _, box, w, least in listed:
            s = mesh.sheets[int(sheet_no[w])]
            span = "" if least == w else f" (along the piece {ma[least]:.4f} mA to {ma[w]:.4f} mA)"
            print(f"{NAME} {metal} over: net {net_of_cell(s.first)}{owner(w)}, {fmt_box(run, *box)} "
                  f"(current along {'x' if across[w] else 'y'}): width {width_um[w]:.3f} um, "
                  f"{ma[w]:.4f} mA, limit {limit[w]:.4f} mA, {100 * frac[w]:.1f} %{span}")
        print(f"{metal}_pieces_over = {len(listed)}")
        if listed:
            over_total[metal] = len(listed)

    # via cuts
    for via, (x, y, lower, upper) in mesh.cuts.items():
        both = (lower >= 0) & (upper >= 0)
        both[both] = live[lower[both]]
        if not both.any():
            print(f"{NAME} {via}: no current")
            print(f"{via}_worst_pct = none")
            print(f"{via}_cuts_over = 0")
            continue
        lo, up = lower[both], upper[both]
        ma = np.abs(v[lo] - v[up]) / VIA[via] * 1e3
        frac = ma / CUT[via]
        cx, cy = x[both], y[both]
        pair = mesh.sheet_of[lo] * len(mesh.sheets) + mesh.sheet_of[up]
        k = int(np.lexsort((cy, cx, -frac))[0])
        in_array = pair == pair[k]
        print(f"{NAME} {via} worst: net {net_of_cell(lo[k])}, cut at {fmt_point(run, cx[k], cy[k])} "
              f"in an array of {int(in_array.sum())} ({spread_of(run, cx, cy, in_array)}, "
              f"cut centres): {ma[k]:.4f} mA a cut, limit {CUT[via]:g} mA, {100 * frac[k]:.1f} %")
        print(f"{via}_worst_pct = {100 * frac[k]:.2f}")
        print(f"{via}_worst_ma = {ma[k]:.4f}")
        over = frac > 1.0
        arrays = []
        for p in np.unique(pair[over]):
            members = np.flatnonzero(over & (pair == p))
            total = int((pair == p).sum())
            w = members[np.argmax(frac[members])]
            arrays.append((-frac[w], w, members, total))
        arrays.sort(key=lambda r: (r[0], cx[r[1]], cy[r[1]]))
        for _, w, members, total in arrays:
            print(f"{NAME} {via} over: net {net_of_cell(lo[w])}, {len(members)} of {total} cuts "
                  f"over at {spread_of(run, cx, cy, members)} "
                  f"(cut centres): {ma[w]:.4f} mA a cut at most, limit {CUT[via]:g} mA, "
                  f"{100 * frac[w]:.1f} %")
        print(f"{via}_cuts_over = {int(over.sum())}")
        if over.any():
            over_total[via] = int(over.sum())

    # contacts
    contacts.sort(key=lambda r: (-r[0], r[1], r[2]))
    if contacts:
        frac, device, terminal, net_name, count, per_cut, box = contacts[0]
        print(f"{NAME} Cont worst: {device} {terminal} (net {net_name}), {count} contacts: "
              f"{per_cut:.4f} mA per {CONT_UM:g} x {CONT_UM:g} um, limit {CUT['Cont']:g} mA, "
              f"{100 * frac:.1f} %")
        print(f"Cont_worst_pct = {100 * frac:.2f}")
        print(f"Cont_worst_ma = {per_cut:.4f}")
    over = [c for c in contacts if c[0] > 1.0]
    for frac, device, terminal, net_name, count, per_cut, box in over:
        print(f"{NAME} Cont over: {device} {terminal} (net {net_name}), {count} contacts at "
              f"{fmt_box(run, box.left, box.bottom, box.right, box.top)}: {per_cut:.4f} mA per "
              f"{CONT_UM:g} x {CONT_UM:g} um, limit {CUT['Cont']:g} mA, {100 * frac:.1f} %")
    print(f"Cont_terminals_over = {len(over)}")
    if over:
        over_total["Cont"] = len(over)

    # resistor bodies
    bodies = []
    for name, device in devices.items():
        kind = device["kind"]
        if kind not in BODY or name not in placed:
            continue
        w = length_um(device["params"].get("w"))
        ma = max(abs(currents[(name, t)][1]) for t in ("1", "2")) * 1e3
        limit = BODY[kind] * w
        bodies.append((ma / limit, name, kind, w, ma, limit))
    bodies.sort(key=lambda r: (-r[0], r[1]))
    for frac, name, kind, w, ma, limit in bodies:
        mark = "over" if frac > 1.0 else "within"
        print(f"{NAME} body {name} ({kind}, w {w:g} um): {ma:.4f} mA, {ma / w:.4f} mA/um, limit "
              f"{limit:.4f} mA, {100 * frac:.1f} % {mark}")
    if bodies:
        print(f"body_worst_pct = {100 * bodies[0][0]:.2f}")
    over = [r for r in bodies if r[0] > 1.0]
    print(f"bodies_over = {len(over)}")
    if over:
        over_total["body"] = len(over)

    elapsed = time.monotonic() - started
    print(f"current_density_seconds = {elapsed:.1f}")
    count = sum(over_total.values())
    print(f"current_density_over = {count}")
    if count:
        parts_ = ", ".join(f"{k} {n}" for k, n in over_total.items())
        print(f"FAIL {NAME}: {count} over the kit's current-density limits ({parts_})")
        return False
    print(f"PASS {NAME}: every wire, cut and resistor body within the kit's current-density "
          "limits")
    return True


def group_pieces(over, across, number, low, high, sheet_no, width, mark):
    """Over-limit cross-sections joined into pieces of wire: one polygon, one direction,
    neighbouring grid lines, overlapping spans, the same width, and the same terminal's own
    metal or none (a wire between devices is one piece, the strip it ends in another)."""
    parent = {int(k): int(k) for k in over}

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    by_line = {}
    for k in over:
        by_line.setdefault((int(sheet_no[k]), bool(across[k]), int(number[k])), []).append(int(k))
    for (sheet, direction, line), members in by_line.items():
        for k in members:
            for m in by_line.get((sheet, direction, line - 1), []):
                if (low[k] < high[m] and low[m] < high[k] and abs(width[k] - width[m]) < 1e-6
                        and mark[k] == mark[m]):
                    rk, rm = root(k), root(m)
                    if rk != rm:
                        parent[max(rk, rm)] = min(rk, rm)
    groups = {}
    for k in parent:
        groups.setdefault(root(k), []).append(k)
    return [np.array(sorted(g)) for g in groups.values()]


main(NAME, check, globals(), options=("gds", "top", "currents", "pins", "mesh", "python"))
