"""Writes the small drawn GDS cases of the layout checks (guard_rings, lu_b, wide_space,
current_density) into a folder (default build/test_cases), with the pins and current files
of the current_density cases.  The cases are this script's output and are not committed
(the project commits no GDS); the GDS library name of each drawn case and the first line of
each text file say "tests/cases/make_cases.py", and garbled.gds (text, no GDS) and
truncated.gds (a GDS cut short) are written too.  Run from the project's root:

    klayout -b -r tests/cases/make_cases.py [-rd out=DIR]

tests/test_layout_checks.py writes them before its tests, and twice to hold the bytes
equal (no timestamps are written).  Units are um on a 1 nm grid; layers are the kit's (SG13G2
Layout Rules, section 2, Layer Table).  The top cell of each case is "case"; device cells
are "case_<name>", so that a check names them <name>, as it names pa_driver_5g_Q1_0 Q1_0.
"""

import os

import klayout.db as db

LAYERS = {"Activ": (1, 0), "Activ.mask": (1, 20), "Cont": (6, 0), "nSD.block": (7, 21),
          "Metal1": (8, 0), "Metal1.text": (8, 25), "Metal2": (10, 0), "Metal2.text": (10, 25),
          "pSD": (14, 0), "Via1": (19, 0), "TRANS": (26, 0), "IND": (27, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "NWell": (31, 0), "EmWind": (33, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopMetal1.text": (126, 25), "TopVia2": (133, 0),
          "TopMetal2": (134, 0)}
HERE = os.path.dirname(os.path.abspath(__file__))
OUT = globals().get("out") or os.path.join(HERE, "..", "..", "build", "test_cases")
os.makedirs(OUT, exist_ok=True)


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def cell(self, name):
        return self.layout.cell(f"case_{name}") or self.layout.create_cell(f"case_{name}")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def write(self):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = "tests/cases/make_cases.py"
        self.layout.write(os.path.join(OUT, f"{self.name}.gds"), options)


# ------------------------------------------------------------------ guard rings
def npn(case, name, x, y):
    """A minimal npn13G2 as the checks find it: TRANS over an emitter (EmWind, Activ:mask,
    nSD:block) and an N+ collector strip, in a cell case_<name> placed at (x, y)."""
    cell = case.cell(name)
    case.box("TRANS", -1.5, -1.5, 1.5, 1.5, cell)
    case.box("EmWind", -0.035, -0.45, 0.035, 0.45, cell)
    case.box("Activ.mask", -0.9, -0.6, 0.9, 0.9, cell)
    case.box("nSD.block", -1.0, -1.4, 1.0, 0.95, cell)
    case.box("Activ", -0.9, 0.98, 0.9, 1.28, cell)
    case.place(cell, x, y)


def ring(case, x, y, gap_top=False, skip_cont=(), skip_metal=()):
    """An Activ+pSD ring 1 um wide, hole 6 x 6 um, centred on (x, y); a row of contacts along
    each side and Metal1 over each side, less the sides named; gap_top leaves a 0.6 um gap
    in the top side's Activ+pSD."""
    bars = {"left": (-4, -4, -3, 4), "right": (3, -4, 4, 4),
            "bottom": (-3, -4, 3, -3), "top": (-3, 3, 3, 4)}
    for side, (x1, y1, x2, y2) in bars.items():
        pieces = [(x1, y1, x2, y2)]
        if side == "top" and gap_top:
            pieces = [(-3, 3, -0.3, 4), (0.3, 3, 3, 4)]
        for px1, py1, px2, py2 in pieces:
            case.box("Activ", x + px1, y + py1, x + px2, y + py2)
            case.box("pSD", x + px1, y + py1, x + px2, y + py2)
        if side not in skip_metal:
            case.box("Metal1", x + x1, y + y1, x + x2, y + y2)
        if side in skip_cont:
            continue
        for k in range(-4, 5):
            t = 0.5 * k
            if side == "top" and gap_top and abs(t) < 0.4:
                continue
            cx, cy = {"left": (-3.5, t), "right": (3.5, t), "bottom": (t, -3.5), "top": (t, 3.5)}[side]
            case.box("Cont", x + cx - 0.08, y + cy - 0.08, x + cx + 0.08, y + cy + 0.08)


def vss(case, xs, label=True, broken=False):
    """A Metal1 rail at y -9..-8 labelled VSS, and from it a Metal2 strap with a Via1 at each
    end up to the bottom side of the ring centred on each x (broken: no Via1 at the rail)."""
    case.box("Metal1", min(xs) - 6, -9, max(xs) + 6, -8)
    if label:
        case.label("Metal1.text", "VSS", min(xs) + 3, -8.5)
    for x in xs:
        case.box("Metal2", x - 0.5, -8.8, x, -3.2)
        case.box("Via1", x - 0.345, -3.595, x - 0.155, -3.405)
        if not broken:
            case.box("Via1", x - 0.345, -8.595, x - 0.155, -8.405)


def guard_ring_cases():
    c = Case("gr_pass")  # closed ring, contacts on four sides, VSS through Metal2
    npn(c, "Q1", 0, 0); ring(c, 0, 0); vss(c, [0]); c.write()
    c = Case("gr_left_open")  # the left side's contacts missing
    npn(c, "Q1", 0, 0); ring(c, 0, 0, skip_cont=("left",)); vss(c, [0]); c.write()
    c = Case("gr_top_bare")  # contacts on the top side but no Metal1 over them
    npn(c, "Q1", 0, 0); ring(c, 0, 0, skip_metal=("top",)); vss(c, [0]); c.write()
    c = Case("gr_gap")  # a 0.6 um gap in the top side's Activ+pSD, at x -0.3..0.3
    npn(c, "Q1", 0, 0); ring(c, 0, 0, gap_top=True); vss(c, [0]); c.write()
    c = Case("gr_no_vss")  # the strap's Via1 at the rail is missing
    npn(c, "Q1", 0, 0); ring(c, 0, 0); vss(c, [0], broken=True); c.write()
    c = Case("gr_no_ring")  # a device with no ring at all
    npn(c, "Q1", 0, 0); vss(c, [0]); c.write()
    c = Case("gr_two_q2_bad")  # two devices; Q2 (right) without bottom contacts
    npn(c, "Q1", 0, 0); ring(c, 0, 0); npn(c, "Q2", 12, 0)
    ring(c, 12, 0, skip_cont=("bottom",)); vss(c, [0, 12]); c.write()
    c = Case("gr_two_q1_bad")  # the same, Q1 (left) without bottom contacts
    npn(c, "Q1", 0, 0); ring(c, 0, 0, skip_cont=("bottom",)); npn(c, "Q2", 12, 0)
    ring(c, 12, 0); vss(c, [0, 12]); c.write()
    c = Case("gr_no_npn")  # a ring and VSS but no device: the check cannot run
    ring(c, 0, 0); vss(c, [0]); c.write()
    c = Case("gr_no_label")  # as gr_pass without the VSS label: the check cannot run
    npn(c, "Q1", 0, 0); ring(c, 0, 0); vss(c, [0], label=False); c.write()


# ------------------------------------------------------------------ LU.b
def tie(case, x1, y1, x2, y2, contact=True, metal=True):
    """Activ+pSD; with a Cont at its centre, under Metal1 unless metal is False."""
    case.box("Activ", x1, y1, x2, y2)
    case.box("pSD", x1, y1, x2, y2)
    if contact:
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        case.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        if metal:
            case.box("Metal1", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)


def nplus(case, x1, y1, x2, y2, cell=None):
    """N+: Activ with no pSD over it, in the top cell or in a cell case_<cell> at the origin."""
    if cell is None:
        case.box("Activ", x1, y1, x2, y2)
        return
    c = case.cell(cell)
    case.box("Activ", x1, y1, x2, y2, c)
    case.place(c, 0, 0)


def lu_b_cases():
    c = Case("lub_19p9")  # farthest point 19.9 um from the tie, nearest edge 8 um
    tie(c, 0, 0, 2, 2); nplus(c, 10, 0.5, 21.9, 1.5); c.write()
    c = Case("lub_20p1")  # farthest point 20.1 um from the tie
    tie(c, 0, 0, 2, 2); nplus(c, 10, 0.5, 22.1, 1.5); c.write()
    c = Case("lub_order_a")  # NA 12 um (drawn first, to the right), NB 18 um (above)
    tie(c, 0, 0, 2, 2); nplus(c, 10, 0.5, 14, 1.5, "NA"); nplus(c, 0.5, 16, 1.5, 20, "NB"); c.write()
    c = Case("lub_order_b")  # NA 18 um (drawn first, to the right), NB 12 um (above)
    tie(c, 0, 0, 2, 2); nplus(c, 10, 0.5, 20, 1.5, "NA"); nplus(c, 0.5, 10, 1.5, 14, "NB"); c.write()
    c = Case("lub_uncontacted")  # ties 1 um away without a contact or without Metal1; 30 um to a real one
    tie(c, 0, 0, 2, 2); nplus(c, 28, 0.5, 32, 1.5)
    tie(c, 33, 0, 35, 2, contact=False); tie(c, 25, 0, 27, 2, metal=False); c.write()
    c = Case("lub_nwell")  # N+ in an n-well 40 um off is no N+ of LU.b; 5 um for the other
    tie(c, 0, 0, 2, 2); nplus(c, 3, 0.5, 7, 1.5); nplus(c, 38, 0.5, 42, 1.5)
    c.box("NWell", 37, -1, 43, 3); c.write()
    c = Case("lub_between")  # ties at both ends: the farthest point (21 um) is mid-strip, no vertex
    tie(c, 0, 0, 2, 2); tie(c, 44, 0, 46, 2); nplus(c, 2.5, 0.5, 43.5, 1.5); c.write()
    c = Case("lub_no_tie")  # N+ beside Activ+pSD that has no contact
    tie(c, 0, 0, 2, 2, contact=False); nplus(c, 3, 0.5, 7, 1.5); c.write()
    c = Case("lub_no_activ")  # Metal1 only: the check cannot run
    c.box("Metal1", 0, 0, 2, 2); c.write()
    # Q2_0 of pa_driver_5g as placed today, (78.45, 127.24): the kit PCell's two collector
    # strips and its uncontacted Activ+pSD ring; the lower VSS rail (74.3..168.8, -2.8..-0.2)
    # with a contact under Metal1; lub_npn adds a contacted tie at (60..70, 100..110).
    for name, extra in (("lub_npn_rail", False), ("lub_npn", True)):
        c = Case(name)
        q = c.cell("Q2_0")
        c.box("Activ", -0.925, 0.98, 0.925, 1.28, q)
        c.box("Activ", 0.925, 0.98, 2.775, 1.28, q)
        for layer, (o, i) in {"Activ": ((-3.15, -3.13, 5.0, 3.58), (-2.65, -2.63, 4.5, 3.08)),
                              "pSD": ((-3.35, -3.33, 5.2, 3.78), (-2.45, -2.43, 4.3, 2.88))}.items():
            c.box(layer, o[0], o[1], i[0], o[3], q)
            c.box(layer, i[2], o[1], o[2], o[3], q)
            c.box(layer, i[0], o[1], i[2], i[1], q)
            c.box(layer, i[0], i[3], i[2], o[3], q)
        c.place(q, 78.45, 127.24)
        tie(c, 74.3, -2.8, 168.8, -0.2)
        if extra:
            tie(c, 60, 100, 70, 110)
        c.write()


# ------------------------------------------------------------------ wide lines
def pair(case, layer, y0, width, space, run, other=0.2, length=5.0):
    """A line `width` wide and `length` long at y0..y0+width, from x 0; above it, `space` away,
    a line `other` wide (by default 0.2, itself no wide line) and `run` long, from x 0."""
    case.box(layer, 0, y0, length, y0 + width)
    case.box(layer, 0, y0 + width + space, run, y0 + width + space + other)


def wide_cases():
    for name, layer, width, space, run in (
            ("ws_m1e_under", "Metal1", 0.40, 0.21, 2.0),  # M1.e: 0.22
            ("ws_m1e_over", "Metal1", 0.40, 0.23, 2.0),
            ("ws_m1e_w30", "Metal1", 0.30, 0.21, 2.0),   # not wider than 0.3
            ("ws_m1e_w31", "Metal1", 0.31, 0.21, 2.0),
            ("ws_m1e_run099", "Metal1", 0.40, 0.21, 0.99),  # run not above 1.0
            ("ws_m1e_run101", "Metal1", 0.40, 0.21, 1.01),
            ("ws_m2e_w39", "Metal2", 0.39, 0.23, 2.0),   # Mn.e: not wider than 0.39
            ("ws_m2e_w40", "Metal2", 0.40, 0.23, 2.0)):
        c = Case(name); pair(c, layer, 0, width, space, run); c.write()
    c = Case("ws_m2e_two_wide")  # two wide Metal2 lines facing each other 0.23 um apart
    pair(c, "Metal2", 0, 0.5, 0.23, 5.0, other=0.5); c.write()
    for name, space in (("ws_mne_under", 0.23), ("ws_mne_over", 0.25)):  # Mn.e on Metal2..Metal5
        c = Case(name)
        for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
            pair(c, layer, 0, 0.5, space, 2.0)
        c.write()
    for name, layer, width, space, run in (
            ("ws_m4f_under", "Metal4", 10.1, 0.59, 10.1),  # Mn.f: 0.60
            ("ws_m4f_over", "Metal4", 10.1, 0.61, 10.1),
            ("ws_m4f_run99", "Metal4", 10.1, 0.59, 9.9),   # run not above 10
            ("ws_m4f_w10", "Metal4", 10.0, 0.59, 20.0),    # not wider than 10 (today's plate)
            ("ws_m1f_under", "Metal1", 10.1, 0.59, 10.1),  # M1.f: 0.60
            ("ws_m1f_over", "Metal1", 10.1, 0.61, 10.1)):
        c = Case(name); pair(c, layer, 0, width, space, run, length=20.0); c.write()
    for name, width, space, run in (
            ("ws_tm2_under", 5.1, 4.9, 50.1),  # TM2.bR: 5.0
            ("ws_tm2_over", 5.1, 5.1, 50.1),
            ("ws_tm2_run499", 5.1, 4.9, 49.9),
            ("ws_tm2_w49", 4.9, 4.9, 60.0)):
        c = Case(name); pair(c, "TopMetal2", 0, width, space, run, other=2.0, length=60.0); c.write()
    c = Case("ws_tm2_ind")  # as ws_tm2_under, under IND: not checked there
    pair(c, "TopMetal2", 0, 5.1, 4.9, 50.1, other=2.0, length=60.0)
    c.box("IND", -1, -1, 61, 13); c.write()
    # A wide Metal2 line with a neighbour above and one below, the two spaces unequal,
    # in both orders; both are under Mn.e (0.24).
    for name, above, below in (("ws_order_a", 0.21, 0.23), ("ws_order_b", 0.23, 0.21)):
        c = Case(name)
        c.box("Metal2", 0, 0, 5, 0.5)
        c.box("Metal2", 0, 0.5 + above, 5, 0.7 + above)
        c.box("Metal2", 0, -below - 0.2, 5, -below)
        c.write()


# ------------------------------------------------------------------ current density
# Each case also gets its pins file (<case>_pins.tcl, devices.py's form) and current file
# (<case>_currents.txt, the form of design/pa_driver_5g/layout/currents.py).  Its devices are
# resistors: a cell case_<name> of two Metal1 heads, pad x pad um, with a grid of contacts,
# head 1 at the cell's origin and head 2 `gap` um above it.
CUTS = {"Cont": (0.16, 0.36), "Via1": (0.19, 0.41), "Via2": (0.19, 0.41), "Via3": (0.19, 0.41),
        "Via4": (0.19, 0.41), "TopVia1": (0.42, 0.84), "TopVia2": (0.9, 1.8)}  # size, pitch
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
CORNER_LINE = "# corner: fast, 85 C, 1.575 V"


def cut_array(case, layer, x1, y1, x2, y2, cell=None, most=None):
    """A grid of cuts centred in a box (a margin of 0.1 um), at most `most` in a row."""
    size, pitch = CUTS[layer]
    nx = int((x2 - x1 - 0.2 - size) / pitch + 1e-9) + 1
    ny = int((y2 - y1 - 0.2 - size) / pitch + 1e-9) + 1
    if most:
        nx, ny = min(nx, most), min(ny, most)
    x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
            case.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2, cell)


class CurrentCase(Case):
    def __init__(self, name):
        super().__init__(name)
        self.devices = []
        self.lines = []

    def resistor(self, name, x, y, pad=4.0, gap=6.0, kind="rppd", w=4.0, contacts=None,
                 place=True):
        heads = {"1": (0, 0, pad, pad), "2": (0, pad + gap, pad, 2 * pad + gap)}
        if place:  # else the pins file lists a device that the layout does not hold
            cell = self.cell(name)
            for head, (x1, y1, x2, y2) in heads.items():
                self.box("Metal1", x1, y1, x2, y2, cell)
                cut_array(self, "Cont", x1, y1, x2, y2, cell, most=(contacts or {}).get(head))
            self.place(cell, x, y)
        self.devices.append((name, kind, w, heads, (0, 0, pad, 2 * pad + gap)))

    def mos(self, name, x, y, ng=3):
        """An nmos-like cell case_<name>: ng + 1 Metal1 strips 0.5 um wide, 2 um apart, S0 D0
        S1 ... from the left, each with a column of contacts; the source strips span y 0..5
        and the drain strips y 0.5..6, so that a bar under the one and over the other joins
        each group alone."""
        cell = self.cell(name)
        pins = {}
        for n in range(ng + 1):
            x1 = 2.0 * n
            y1, y2 = (0.0, 5.0) if n % 2 == 0 else (0.5, 6.0)
            self.box("Metal1", x1, y1, x1 + 0.5, y2, cell)
            cut_array(self, "Cont", x1, y1, x1 + 0.5, y2, cell)
            pins[f"{'SD'[n % 2]}{n // 2}"] = (x1, y1, x1 + 0.5, y2)
        for n in range(ng):
            pins[f"G{n}"] = (2.0 * n + 0.8, 0.0, 2.0 * n + 1.7, 5.5)
        self.place(cell, x, y)
        self.devices.append((name, "nmos", 2.0 * ng, pins, (0, 0, 2.0 * ng + 0.5, 6.0)))

    def stack(self, x1, y1, x2, y2, top):
        """Pads on every metal from Metal1 up to `top`, joined by full arrays of cuts."""
        for layer in STACK[:STACK.index(top) + 1]:
            if layer in CUTS:
                cut_array(self, layer, x1, y1, x2, y2)
            else:
                self.box(layer, x1, y1, x2, y2)

    def current(self, device, terminal, net, amps):
        self.lines.append(f"{device} {terminal} {net} {amps:.6e}")

    def port(self, name, amps):
        self.lines.append(f"port {name} {amps:.6e}")

    def write(self, corner=CORNER_LINE, lines=None):
        super().write()
        pins = [f"# Written by tests/cases/make_cases.py: the devices of case {self.name}."]
        for name, kind, w, heads, bbox in self.devices:
            shown = " ".join(f"{v:.3f}" for v in bbox)
            pins.append(f"set device({name}) {{cell case_{name} kind {kind} params {{w {w:g}u l 1u b 0}} "
                        f"nets {{a b VSS}} bbox {{{shown}}}}}")
            for head, box in heads.items():
                layer = "poly" if head.startswith("G") else "metal1"
                pins.append(f"set pin({name},{head}) {{{layer} {' '.join(f'{v:.3f}' for v in box)}}}")
        with open(os.path.join(OUT, f"{self.name}_pins.tcl"), "w") as file:
            file.write("\n".join(pins) + "\n")
        self.write_currents(self.name, corner, lines)

    def write_currents(self, name, corner=CORNER_LINE, lines=None):
        head = [f"# Terminal currents of case {self.name}: written by tests/cases/make_cases.py, do not edit.",
                "# run: none, a drawn case", corner, "# drive: none, a drawn case"]
        with open(os.path.join(OUT, f"{name}_currents.txt"), "w") as file:
            file.write("\n".join(head + (self.lines if lines is None else lines)) + "\n")


def fed(case, name, amps, x=0.0, y=0.0, supply="VDD", **device):
    """A resistor at (x, y) drawing `amps` from `supply` into head 1 and giving it to VSS."""
    case.resistor(name, x, y, **device)
    case.current(name, "1", supply, amps)
    case.current(name, "2", "VSS", -amps)


def straight(name, layer, width, amps, pad=4.0):
    """A wire on `layer`, `width` wide and 10 um long, from a stack on R1's head 1 to the VDD
    label at its far end; head 2 has its own stack and the VSS label.  R1's body is as wide
    as its heads."""
    c = CurrentCase(name)
    fed(c, "R1", amps, pad=pad, gap=pad, w=max(4.0, pad * 4))
    c.stack(0, 0, pad, pad, layer)
    c.stack(0, 2 * pad, pad, 3 * pad, layer)
    mid = pad / 2
    c.box(layer, pad, mid - width / 2, pad + 10, mid + width / 2)
    text = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "TopMetal1": "TopMetal1.text"}[layer]
    c.label(text, "VDD", pad + 9.9, mid)
    c.label(text, "VSS", mid, 2.5 * pad)
    c.port("VDD", amps)
    c.port("VSS", -amps)
    c.write()


def current_cases():
    # a straight wire 1 % past and 1 % inside its limit: Metal1 1.0 um (1 mA/um), Metal1 0.3 um
    # (0.36 mA, the narrow rule), Metal2 0.5 um (2 mA/um), TopMetal1 2.0 um (15 mA/um)
    for name, layer, width, limit, pad in (("cd_m1_wide", "Metal1", 1.0, 1.0e-3, 4.0),
                                           ("cd_m1_narrow", "Metal1", 0.3, 0.36e-3, 4.0),
                                           ("cd_m2", "Metal2", 0.5, 1.0e-3, 4.0),
                                           ("cd_tm1", "TopMetal1", 2.0, 30e-3, 10.0)):
        straight(f"{name}_over", layer, width, 1.01 * limit, pad)
        straight(f"{name}_under", layer, width, 0.99 * limit, pad)
    # a Metal1 wire 2.5 um wide that ends in a row of five Via1 cuts across it, each in the
    # middle of a fifth of the width, under a Metal2 wire as wide: 0.4 mA a cut at 2 mA
    for name, amps in (("cd_via_over", 1.01 * 2e-3), ("cd_via_under", 0.99 * 2e-3)):
        c = CurrentCase(name)
        fed(c, "R1", amps)
        c.box("Metal1", 4, 0.75, 24, 3.25)
        for k in range(5):
            cy = 1.0 + 0.5 * k
            c.box("Via1", 23.655, cy - 0.095, 23.845, cy + 0.095)
        c.box("Metal2", 23.5, 0.75, 44, 3.25)
        c.label("Metal2.text", "VDD", 43.9, 2.0)
        c.label("Metal1.text", "VSS", 2.0, 12.0)
        c.port("VDD", amps)
        c.port("VSS", -amps)
        c.write()
    # two Metal1 wires 1.0 um wide, both over, 120 % and 110 %, the worse drawn and listed
    # first (a) or second (b); R1 fed by VDD, R2 by LC, their heads 2 joined to VSS
    for name, first, second in (("cd_order_a", 1.2e-3, 1.1e-3), ("cd_order_b", 1.1e-3, 1.2e-3)):
        c = CurrentCase(name)
        fed(c, "R1", first)
        fed(c, "R2", second, x=30, supply="LC")
        c.box("Metal1", 1.5, -10, 2.5, 0)
        c.box("Metal1", 31.5, -10, 32.5, 0)
        c.box("Metal1", 0, 14, 34, 18)
        c.label("Metal1.text", "VDD", 2.0, -9.9)
        c.label("Metal1.text", "LC", 32.0, -9.9)
        c.label("Metal1.text", "VSS", 17.0, 16.0)
        c.port("VDD", first)
        c.port("LC", second)
        c.port("VSS", -first - second)
        c.write()
    # resistor bodies 1 um wide: rppd 1.2 mA/um and rhigh 0.6 mA/um, 1 % past and inside;
    # contacts: head 1 with 2 x 2 contacts at 1 % past and inside 0.3 mA each
    for name, kind, amps, contacts in (("cd_body_over", "rppd", 1.01 * 1.2e-3, None),
                                       ("cd_body_under", "rppd", 0.99 * 1.2e-3, None),
                                       ("cd_body_rhigh_over", "rhigh", 1.01 * 0.6e-3, None),
                                       ("cd_cont_over", "rppd", 1.01 * 1.2e-3, {"1": 2}),
                                       ("cd_cont_under", "rppd", 0.99 * 1.2e-3, {"1": 2})):
        c = CurrentCase(name)
        fed(c, "R1", amps, kind=kind, w=1.0 if name.startswith("cd_body") else 4.0,
            contacts=contacts)
        c.box("Metal1", 4, 1, 14, 3)
        c.label("Metal1.text", "VDD", 13.9, 2.0)
        c.label("Metal1.text", "VSS", 2.0, 12.0)
        c.port("VDD", amps)
        c.port("VSS", -amps)
        c.write()
    # R1 drawn with head 2 on VDD and head 1 on VSS; the current file has head 1 on VDD
    c = CurrentCase("cd_swapped")
    fed(c, "R1", 0.5e-3)
    c.box("Metal1", 4, 11, 14, 13)
    c.label("Metal1.text", "VDD", 13.9, 12.0)
    c.label("Metal1.text", "VSS", 2.0, 2.0)
    c.port("VDD", 0.5e-3)
    c.port("VSS", -0.5e-3)
    c.write()
    # an nmos of 3 fingers between VDD (drain) and VSS (source), 0.6 mA: the end strips S0
    # and D1 serve one finger, D0 and S1 two; drawn as the current file has it, and with its
    # source strips on VDD (the labels swapped), so that the drain's current is split anew
    for name, drain, source in (("cd_mos", "VDD", "VSS"), ("cd_mos_swapped", "VSS", "VDD")):
        c = CurrentCase(name)
        c.mos("M1", 0, 0)
        c.box("Metal1", 0, -1, 4.5, 0)
        c.box("Metal1", 2, 6, 6.5, 7)
        c.label("Metal1.text", drain, 4.0, 6.5)
        c.label("Metal1.text", source, 2.5, -0.5)
        for strip, share in (("S0", -1 / 3), ("D0", 2 / 3), ("S1", -2 / 3), ("D1", 1 / 3)):
            c.current("M1", strip, "VDD" if strip[0] == "D" else "VSS", 0.6e-3 * share)
        c.port("VDD", 0.6e-3)
        c.port("VSS", -0.6e-3)
        c.write()
    c.write_currents("cd_mos_gate", lines=c.lines + ["M1 G0 VDD 0"])  # a gate carries no DC here
    # inputs that cannot be judged, on the layout of cd_m1_wide_under: current files garbled,
    # at another corner, naming a device or a terminal the layout does not have, or with a net
    # that does not add up; a pins file with a device R2 not placed and listed in the current
    # file; a layout with R2 placed but absent from the current file
    c = CurrentCase("cd_inputs")
    fed(c, "R1", 0.5e-3)
    c.resistor("R2", 30, 0, place=False)
    c.box("Metal1", 4, 1.5, 14, 2.5)
    c.label("Metal1.text", "VDD", 13.9, 2.0)
    c.label("Metal1.text", "VSS", 2.0, 12.0)
    c.port("VDD", 0.5e-3)
    c.port("VSS", -0.5e-3)
    c.write()
    good = list(c.lines)
    c.write_currents("cd_inputs_garbled", lines=good[:1] + ["R1 2 VSS -0.5 mA"] + good[2:])
    c.write_currents("cd_inputs_corner", corner="# corner: tt, 27 C, 1.5 V")
    c.write_currents("cd_inputs_device", lines=good + ["R2 1 VDD 0", "R2 2 VSS 0"])
    c.write_currents("cd_inputs_terminal", lines=good + ["R1 3 VSS 0"])
    c.write_currents("cd_inputs_kcl", lines=good[:1] + ["R1 2 VSS -4.000000e-04"] + good[2:])
    c = CurrentCase("cd_stranger")  # a cell with contacts that the pins file does not know
    fed(c, "R1", 0.5e-3)
    c.box("Metal1", 4, 1.5, 14, 2.5)
    c.label("Metal1.text", "VDD", 13.9, 2.0)
    c.label("Metal1.text", "VSS", 2.0, 12.0)
    c.port("VDD", 0.5e-3)
    c.port("VSS", -0.5e-3)
    stranger = c.cell("X1")
    c.box("Metal1", 0, 0, 1, 1, stranger)
    cut_array(c, "Cont", 0, 0, 1, 1, stranger)
    c.place(stranger, 30, 0)
    c.write()
    c = CurrentCase("cd_unlisted")
    fed(c, "R1", 0.5e-3)
    c.resistor("R2", 30, 0)
    c.box("Metal1", 4, 1.5, 14, 2.5)
    c.label("Metal1.text", "VDD", 13.9, 2.0)
    c.label("Metal1.text", "VSS", 2.0, 12.0)
    c.port("VDD", 0.5e-3)
    c.port("VSS", -0.5e-3)
    c.write()


# ------------------------------------------------------------------ inputs that cannot be checked
def input_cases():
    c = Case("two_tops")  # two top cells: the checks need -rd top=
    tie(c, 0, 0, 2, 2); nplus(c, 3, 0.5, 7, 1.5)
    other = c.layout.create_cell("other")
    other.shapes(c.layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    c.write()
    # a GDS cut short: the first 200 bytes of lub_19p9.gds
    with open(os.path.join(OUT, "lub_19p9.gds"), "rb") as whole:
        head = whole.read(200)
    with open(os.path.join(OUT, "truncated.gds"), "wb") as cut:
        cut.write(head)
    # a garbled GDS: text where a GDS stream should be
    with open(os.path.join(OUT, "garbled.gds"), "wb") as text:
        text.write(b"not a GDS stream: written by tests/cases/make_cases.py as a garbled input\n")


os.makedirs(OUT, exist_ok=True)
guard_ring_cases()
lu_b_cases()
wide_cases()
current_cases()
input_cases()
print(f"make_cases.py: cases written to {OUT}")
