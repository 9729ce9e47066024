#!/usr/bin/env python3
"""Wire resistance from the labelled nets of pa_driver_5g to its npn13G2 pins: a hand estimate.

Magic's extraction joins every npn13G2 pin to its net's label node with no wire resistance.
This script holds the drawn wiring between those pins and the nets (widths, lengths and via
counts as place_route.tcl draws them, read back from the built GDS), turns it into ohms with
the kit's typical sheet and via resistances, and prints the tables of wire_resistance.md and
the one value per pin and instance that add_wire_r.py writes into an extracted netlist.

    python design/pa_driver_5g/layout/wire_resistance.py          # the tables (Markdown)
    python design/pa_driver_5g/layout/wire_resistance.py --values # instance pin ohms, one a line
    python design/pa_driver_5g/layout/wire_resistance.py --mesh CELLS NET NODE...
        # for the comparison: Magic's resistor mesh of NET in the extracted netlist CELLS,
        # ohms from NET's label node to each NODE (a device pin's node), alone and all alike

Conventions (wire_resistance.md says why):
  * A pin is the npn13G2 cell's own metal (Metal1 strips for C and B, the Metal2 plate for E);
    the metal and vias inside the cell belong to the device and are not counted, except where
    other devices' current runs through a strip.  An emitter plate's current enters at the
    fingers, in its middle; a strip's current at the end (or both ends) where it is fed.
  * Where several instances hang on one conductor (the b1 bus, the LC bus, the cas line, the
    ref line of the Qr pair), the value of an instance is the drop from the star node to its
    pin per ampere with every instance of the group drawing the same current at that pin: the
    instances are in parallel in the circuit.  Each pin kind is counted with its own currents
    alone, also where a base and a collector share a conductor (the Qr pair, whose collectors
    and bases are all ref): what the collector currents drop on a base's path is not in the
    base's value; ref_offsets() gives it, for the report, and no resistor holds it.
  * The star node is the net's label node where the pins' current passes it (b1, LC, cas for
    Q2's bases, ref, VSS for Qsh's emitter).  Where it does not, the star node is where the
    pin's path meets the conductor that joins it to the net's other devices, which the
    extracted netlist already holds between the label and those devices: for e1 the e1 plate
    under each Q1 (each Q1's emitter current goes straight down into its own RE); for c1 the
    c1 bar between Q1 and Q2 (each Q1's collector current goes straight up into the Q2 above
    it, and the bar carries no current when the four columns are alike); for er the top of
    the er plate at the foot of Qr_0's riser (the label sits 0.5 um up that riser; Qr_1's
    current comes along the er bar and meets Qr_0's there); for Qsh's collector the cas line
    where the lane's Metal1 riser leaves it (Rtop feeds the line from the right, the label
    sits left of the lane); for Qsh's base the Metal1 along Rx's and Rm's lower heads, where
    Qsh's base wire leaves it (the m label sits on the m track, up Rm's Metal2 riser).
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from fractions import Fraction

# Kit's typical values: the Magic extraction rules of IHP SG13G2 (typical variant) and the
# kit's interconnect technology file for parasitic extraction (typical) give the same numbers.
SHEET = {  # ohm per square
    "Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
    "TopMetal1": 0.018, "TopMetal2": 0.011,
}
VIA = {  # ohm per cut
    "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1,
}
GENERATOR = "design/pa_driver_5g/layout/wire_resistance.py"


class WireError(ValueError):
    """Geometry that gives no resistance (an unknown layer, a zero width or count)."""


@dataclass(frozen=True)
class Wire:
    """A straight run on one layer or on layers in parallel (joined by vias all along)."""
    layers: tuple[str, ...]
    width: float   # um, across the current
    length: float  # um, along the current
    factor: float = 1.0  # 1/3 for a run that gives off its current evenly along its length

    def __post_init__(self):
        for layer in self.layers:
            if layer not in SHEET:
                raise WireError(f"no sheet resistance for {layer}")
        if not self.width > 0 or not self.length > 0 or not self.factor > 0:
            raise WireError(f"wire {self.layers} {self.width} x {self.length} um is no wire")

    @property
    def squares(self) -> float:
        return self.length / self.width

    @property
    def sheet(self) -> float:
        return 1.0 / sum(1.0 / SHEET[layer] for layer in self.layers)

    @property
    def ohms(self) -> float:
        return self.squares * self.sheet * self.factor

    def row(self) -> list[str]:
        note = f" (x {Fraction(self.factor).limit_denominator(12)})" if self.factor != 1.0 else ""
        return [" + ".join(self.layers), f"{self.width:.3f}", f"{self.length:.3f}",
                f"{self.squares:.3f}", f"{self.sheet:.4f}{note}", "", f"{self.ohms:.4f}"]


@dataclass(frozen=True)
class Vias:
    """An array of via cuts in parallel."""
    kind: str
    count: int
    factor: float = 1.0  # 2 for an array that carries two instances' current, alike

    def __post_init__(self):
        if self.kind not in VIA:
            raise WireError(f"no resistance for the via {self.kind}")
        if int(self.count) != self.count or self.count < 1:
            raise WireError(f"{self.kind}: {self.count} cuts")
        if not self.factor > 0:
            raise WireError(f"{self.kind}: factor {self.factor}")

    @property
    def ohms(self) -> float:
        return VIA[self.kind] / self.count * self.factor

    def row(self) -> list[str]:
        note = f" (x {Fraction(self.factor).limit_denominator(12)})" if self.factor != 1.0 else ""
        return [self.kind, "", "", "", "", f"{self.count} x {VIA[self.kind]:g}{note}", f"{self.ohms:.4f}"]


# ----------------------------------------------------------------------------- geometry
# um, in the top cell of pa_driver_5g as place_route.tcl places it (the cells' terminals from
# devices.py's pins file), read back with KLayout from the GDS built from commit e4a9726's
# sources (layout sources as at commit 00c4ecd) on 2026-12-24 at 06:36 UTC, which is, layer by
# layer, the GDS that the sign-off run of 06:36 UTC extracted: RE_0..3 rppd w = 116 um, Rer
# rhigh 36 x 1 um, RB w = 8 um, Cin 75 um, Cout 49.5 um.  Via counts are the cuts that
# Magic's via fill put in each array, counted in that GDS.
# --- the columns: Q1_i and Q2_i at x 82.55 + 10.55 i (origins), Q1 at y 120.13, Q2 at 127.24
PITCH = 10.55                  # column pitch of Q1_i / Q2_i
YQ1 = 116.80                   # bottom of the Q1 row, top of the RE row and of the e1 plates
Y_E1 = 120.13                  # Q1 (and Qr) emitter fingers' middle (origin y; fingers centred at 0)
Y_E2 = 127.24                  # Q2 emitter fingers' middle
Y_C1_VIAS = 121.37             # the Via1 row on Q1's collector strip
Y_C1_BAR = 123.66              # middle of the c1 bar (yQ2 - 1.0 .. yQ2 + 0.5)
W_E2 = 3.70                    # Nx=2 emitter plate and collector strip (-0.925 .. 2.775)
W_E1R = 1.85                   # Nx=1 emitter plate and collector strip (-0.925 .. 0.925)
H_STRIP = 0.24                 # npn13G2 base strip, Nx=1 collector strip, Metal1 drawn at their height
L_BSTRIP = 3.80                # npn13G2 Nx=2 base strip (-0.975 .. 2.825)
CUTS_STRIP = 9                 # Via1 row along a Nx=2 collector strip (head_vias)
CUTS_LC_STACK = 48             # Via2, Via3, Via4 each in a Q2 collector stack (3.7 x 3.0)
CUTS_LC_TV1 = 9                # TopVia1 in that stack
W_LC = 4.00                    # LC bus, TopMetal1 + TopMetal2 (joined by a TopVia2 row)
X_LC_STACK = [round(83.475 + PITCH * i, 3) for i in range(4)]  # Q2 collector stacks' middles
X_LC_LABEL = 154.28            # the LC label, over Cout (1.0 inside its top plate)
X_CAS_LABEL = 119.70           # the cas label, 0.5 right of Q2_3's guard ring (2.675 right of its strip)
X_Q2_3_BSTRIP_END = 117.025    # right end of Q2_3's base strip
W_CAS = 0.60                   # the cas line from Q2_3's strip on (2 x ch)
L_CAS_GAP = 6.75               # Metal1 between two Q2 base strips (85.375 .. 92.125)
# b1: the bus (Metal3 + Metal4, 2.0 high) and its stacks: the one at Cin (S0, 2.9 x 3.0, 36
# cuts a level) and one in every gap between the Q1 columns and right of Q1_3 (1.4 x 2.0, 15
# cuts a level); the base strips reach them on Metal1 at the strips' height.
W_B1 = 2.00
X_B1_STACK = [77.70, 88.75, 99.30, 109.85, 120.40]
CUTS_B1_STACK = [36, 15, 15, 15, 15]
X_B1_LABEL = 100.30
# Metal1 from each Q1 base strip's ends to the stack pads on its left and right
L_B1_LEFT = [2.475, 2.675, 2.675, 2.675]
L_B1_RIGHT = [2.675, 2.675, 2.675, 2.675]
# --- ref: Qr_0 (origin x 136.45) and Qr_1 (143.75), both at y 120.13.  Qr_0's Metal1 bar
# (0.3 wide, x 134.875 .. 135.175, y 117.44 .. 121.38) holds the label at y 120.125 and joins
# Qr_0's base (link at y 118.99) and collector (121.26); RB's lower head, fed by the ref
# stack from MP3, reaches the bar's bottom.  Qr_0's collector strip runs on at its height as
# one Metal1 line (0.24 high) to Qr_1's collector strip, crossing Qr_1's bar (x 142.175 ..
# 142.475), which goes down to Qr_1's base link.
W_REF_BAR = 0.30
L_REF_BAR_B = 1.135            # label (y 120.125) to Qr_0's base link (118.99)
L_REF_BAR_C = 1.135            # label to Qr_0's collector link (121.26)
L_REF_LINK_B = 0.30            # bar edge to a base strip (Qr_0 and Qr_1 alike)
L_REF_LINK_C = 0.35            # Qr_0's bar edge to its collector strip
L_QR_LINE = 4.95               # Qr_0's collector strip end (137.375) to Qr_1's bar middle (142.325)
L_QR1_LINK_C = 0.50            # Qr_1's bar middle to its collector strip (142.825)
L_QR1_BAR = 2.27               # Qr_1's bar, collector line (121.26) to the base link (118.99)
# --- er: each Qr's emitter plate goes down on Metal2, doubled by Metal3 (a Via2 array) below
# the plate's bottom (y 119.345); Qr_0's into the er plate (Metal1 .. Metal5, x 128.09 ..
# 137.375, down along Rer's head), Qr_1's into the er bar (Metal2 + Metal3, y 114.8 .. 116.8),
# which runs left into the er plate.  The er label sits on Qr_0's riser at y 117.3.
Y_E1R_PLATE_BOTTOM = 119.345   # bottom of an Nx=1 emitter plate, top of the Metal3 on the riser
Y_ER_LABEL = 117.30            # er label on Qr_0's riser
W_ER_BAR = 2.00                # the er bar's height (ERH)
L_ER_BAR = 6.375               # Qr_1's riser middle (143.75) to the er plate's right edge (137.375)
# --- Qsh (origin 127.55, 3.73), on the RE row's floor right of the cas lane
# collector: the cas line (y 126.10) -> the lane's Metal1 riser (0.6 wide at x 122.8) -> a
# Metal1..TopMetal1 stack (lane, y 122.81 .. 125.01) -> the TopMetal1 strap down the lane
# (2.2 wide) -> a Metal2..TopMetal1 stack at y 18.09 (Rx's upper head) -> a Metal2 line
# (0.6 wide) over Qsh -> Qsh's Metal2 riser (1.85 wide) down to its collector strip's Via1 row
W_LANE_M1 = 0.60               # the lane's Metal1 riser from the cas line
L_LANE_M1 = 1.09               # the cas line's middle (126.10) to the lane stack's top (125.01)
CUTS_LANE_STACK = 16           # Via1 .. Via4 each in the lane stack (2.2 x 2.2)
CUTS_LANE_TV1 = 4              # TopVia1 in it
W_LANE = 2.20                  # the TopMetal1 strap down the lane
L_LANE = 105.82                # lane stack's middle (123.91) to the divider stack's middle (18.09)
CUTS_DIV_STACK = 16            # Via2 .. Via4 each in the divider stack (2.2 x 2.2)
CUTS_DIV_TV1 = 4               # TopVia1 in it
W_DIV_LINE = 0.60              # the Metal2 line from the lane to Rx's upper head
L_DIV_LINE = 3.65              # lane edge (123.90) to the middle of Qsh's riser (127.55)
L_QSH_CRISER = 13.23           # the line's middle (18.09) to the collector strip's middle (4.86)
CUTS_QSH_C = 4                 # Via1 on Qsh's Nx=1 collector strip
# base: the Metal1 along Rx's and Rm's lower heads (y 0.58 .. 0.88) -> a Metal1 riser (x 130.95
# .. 131.25) -> a Metal1 line at the base strip's height out through Qsh's ring to the strip
W_QSH_BRISER = 0.30
L_QSH_BRISER = 1.86            # the heads' line middle (0.73) to the base line's middle (2.59)
L_QSH_BLINE = 2.575            # the riser's middle (131.10) to the base strip's end (128.525)
# emitter: the plate down on Metal2 into the VSS rail (Metal1 .. Metal5, y -3 .. 0, via
# arrays all along it except a 2 um window at the VSS label, x 98.3 .. 100.3)
L_QSH_ERISER = 3.73            # emitter middle to the rail's top
W_RAIL = 3.00
L_RAIL = 27.25                 # Qsh's riser middle (127.55) to the window's edge (100.30)
L_RAIL_WINDOW = 1.00           # the window's edge to the VSS label (99.30), on Metal1 alone
CUTS_RAIL = 342                # Via1 in the rail over L_RAIL, and as many of each of Via2 .. Via4 (left out)
# For the comparisons only (not written into the netlist):
W_E1_PLATE = 6.125             # e1 plate under each Q1 (Metal1..Metal3, x 79.2 .. 85.325 at Q1_0)
L_RE_HEAD = 115.96             # RE's head along the plate (y 0.62 .. 116.58)
CUTS_E1_PLATE = 3133           # Via1 over the plate
W_ER_PLATE = 9.285             # the er plate, Metal1 .. Metal5 (x 128.09 .. 137.375)
L_RER_HEAD = 35.96             # Rer's head along it (y 80.62 .. 116.58)
CUTS_ER_PLATE = 1425           # Via1 over the plate into its Metal1 and Rer's head (each of Via2 .. Via4 alike)
X_RB_STACK = 128.30            # middle of RB's upper head (x 124.32 .. 132.28) and its stack
CUTS_RB_STACK = 57             # Via1, Via2, Via3 each in the stack from RB's head to the b1 bus
CUTS_CELL_E = {2: 16, 1: 8}    # Via1 inside the npn13G2 cell (by Nx), fingers to the emitter plate


# ----------------------------------------------------------------------------- networks
@dataclass
class Net:
    """Resistor elements between named nodes; `star` is the reference node; `loads` maps each
    (instance, pin) to its nodes and the share of the pin's current drawn at each."""
    title: str
    star: str
    elements: list            # (name, node_a, node_b, Wire | Vias)
    loads: dict               # (instance, pin) -> [(node, share)]
    note: str = ""

    def drops(self, currents: dict) -> dict:
        """node -> drop from the star node (volts per the amperes given), with `currents`
        (node -> amperes) drawn out of the network at those nodes; a negative current is fed
        in there.  Every node of an element is in the answer."""
        nodes = sorted({n for _, a, b, _ in self.elements for n in (a, b)} - {self.star})
        index = {n: i for i, n in enumerate(nodes)}
        size = len(nodes)
        g = [[0.0] * size for _ in range(size)]
        for name, a, b, element in self.elements:
            y = 1.0 / element.ohms
            for p, q in ((a, b), (b, a)):
                if p != self.star:
                    g[index[p]][index[p]] += y
                    if q != self.star:
                        g[index[p]][index[q]] -= y
        current = [0.0] * size
        for node, amperes in currents.items():
            if node not in index:
                raise WireError(f"no element reaches {node}")
            current[index[node]] += amperes
        drop = gauss(g, current)
        return {n: drop[index[n]] for n in nodes}

    def solve(self) -> dict:
        """Per-instance ohms: every load draws 1 A at once; an instance's value is the
        share-weighted drop from the star node to its nodes."""
        known = {n for _, a, b, _ in self.elements for n in (a, b)} - {self.star}
        currents = {}
        for pin, taps in self.loads.items():
            if abs(sum(share for _, share in taps) - 1.0) > 1e-9:
                raise WireError(f"{pin}: shares do not add to 1")
            for node, share in taps:
                if node not in known:
                    raise WireError(f"{pin}: no element reaches {node}")
                currents[node] = currents.get(node, 0.0) + share
        drop = self.drops(currents)
        return {pin: sum(share * drop[node] for node, share in taps)
                for pin, taps in self.loads.items()}


def gauss(a: list, b: list) -> list:
    """Solve a x = b (a small, well-conditioned conductance matrix), partial pivoting."""
    n = len(b)
    m = [row[:] + [b[i]] for i, row in enumerate(a)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(m[r][col]))
        if abs(m[pivot][col]) < 1e-12:
            raise WireError("a node hangs in the air (singular network)")
        m[col], m[pivot] = m[pivot], m[col]
        for r in range(col + 1, n):
            f = m[r][col] / m[col][col]
            for c in range(col, n + 1):
                m[r][c] -= f * m[col][c]
    x = [0.0] * n
    for r in range(n - 1, -1, -1):
        x[r] = (m[r][n] - sum(m[r][c] * x[c] for c in range(r + 1, n))) / m[r][r]
    return x


def series(title: str, star: str, pins: list, parts: list, note: str = "") -> Net:
    """The same chain of parts from the star node to each of `pins` (one column each)."""
    elements, loads = [], {}
    for pin in pins:
        last = star
        for k, (name, part) in enumerate(parts):
            node = f"{pin[0]}.{pin[1]}" if k == len(parts) - 1 else f"{pin[0]}.{pin[1]}.{k}"
            elements.append((name, last, node, part))
            last = node
        loads[pin] = [(last, 1.0)]
    return Net(title, star, elements, loads, note)


def ref_elements() -> dict:
    """The ref wiring of the Qr pair, element by name: (node_a, node_b, Wire).  Nodes: ref (the
    label, on Qr_0's bar), bar.b and bar.c (the bar at Qr_0's base and collector links),
    line.1 (the collector line at Qr_1's bar), bar1.b (Qr_1's bar at its base link), and the
    pins Qr_0.b, Qr_0.c (the left end of Qr_0's collector strip), Qr_1.b, Qr_1.c."""
    m1 = ("Metal1",)
    return {
        "Metal1 bar, label to Qr_0's collector link": ("ref", "bar.c", Wire(m1, W_REF_BAR, L_REF_BAR_C)),
        "Metal1 link to Qr_0's collector strip": ("bar.c", "Qr_0.c", Wire(m1, H_STRIP, L_REF_LINK_C)),
        "Qr_0's collector strip, end to end": ("Qr_0.c", "strip.0", Wire(m1, H_STRIP, W_E1R)),
        "Metal1 line, Qr_0's strip to Qr_1's bar": ("strip.0", "line.1", Wire(m1, H_STRIP, L_QR_LINE)),
        "Metal1 line, Qr_1's bar to its collector strip": ("line.1", "Qr_1.c", Wire(m1, H_STRIP, L_QR1_LINK_C)),
        "Qr_1's bar, collector line to the base link": ("line.1", "bar1.b", Wire(m1, W_REF_BAR, L_QR1_BAR)),
        "Metal1 link to Qr_1's base strip": ("bar1.b", "Qr_1.b", Wire(m1, H_STRIP, L_REF_LINK_B)),
        "Metal1 bar, label to Qr_0's base link": ("ref", "bar.b", Wire(m1, W_REF_BAR, L_REF_BAR_B)),
        "Metal1 link to Qr_0's base strip": ("bar.b", "Qr_0.b", Wire(m1, H_STRIP, L_REF_LINK_B)),
    }


def ref_net(title: str, names: list, loads: dict, note: str = "") -> Net:
    table = ref_elements()
    return Net(title, "ref", [(name, *table[name]) for name in names], loads, note)


REF_C = ["Metal1 bar, label to Qr_0's collector link", "Metal1 link to Qr_0's collector strip",
         "Qr_0's collector strip, end to end", "Metal1 line, Qr_0's strip to Qr_1's bar",
         "Metal1 line, Qr_1's bar to its collector strip"]
REF_B = REF_C[:4] + ["Qr_1's bar, collector line to the base link", "Metal1 link to Qr_1's base strip",
                     "Metal1 bar, label to Qr_0's base link", "Metal1 link to Qr_0's base strip"]


def ref_offsets() -> dict:
    """What the collector currents drop on the bases' paths, which no resistor holds: the
    drop from the ref label to each Qr's base tap (Qr_0's on its bar, Qr_1's on its own bar
    at the collector line) with each collector drawing 1 A and their 2 A fed in at the bar's
    bottom, below Qr_0's base link (the ref stack's feed from MP3 arrives along RB's lower
    head).  Positive: the tap sits below the label.  Volts per ampere of one collector."""
    everything = list(ref_elements())
    net = ref_net("ref offsets", everything, {})
    drop = net.drops({"Qr_0.c": 1.0, "Qr_1.c": 1.0, "bar.b": -2.0})
    return {"Qr_0": drop["bar.b"], "Qr_1": drop["line.1"]}


def nets() -> list[Net]:
    """The networks, one per net and pin kind.  Element names are generic, so that the report
    shows alike elements as one row with their number."""
    out = []
    q1 = [f"Q1_{i}" for i in range(4)]
    q2 = [f"Q2_{i}" for i in range(4)]

    out.append(series(
        "Q1 emitter to the e1 plate under it", "e1 plate", [(q, "e") for q in q1],
        [("Metal2 riser, emitter middle to the plate top", Wire(("Metal2",), W_E2, Y_E1 - YQ1))],
        "Each emitter's current runs down its riser into its own plate and RE.  The extracted "
        "netlist already holds the rest, from the e1 label through the plates to each RE."))

    out.append(series(
        "Q1 collector to the c1 bar", "c1 bar", [(q, "c") for q in q1],
        [("Via1 row on the collector strip", Vias("Via1", CUTS_STRIP)),
         ("Metal2 riser, via row to the bar middle", Wire(("Metal2",), W_E2, Y_C1_BAR - Y_C1_VIAS))]))

    out.append(series(
        "Q2 emitter to the c1 bar", "c1 bar", [(q, "e") for q in q2],
        [("Metal2 riser, bar middle to the emitter middle", Wire(("Metal2",), W_E2, Y_E2 - Y_C1_BAR))],
        "Each Q1 collector's current runs straight up into the Q2 emitter above it; the c1 bar "
        "that joins the columns carries none when they are alike."))

    # LC: each Q2 collector's stack, then the bus to the label over Cout.
    elements = []
    for i, q in enumerate(q2):
        elements += [
            ("Via1 row on the collector strip", f"{q}.c", f"{q}.m2", Vias("Via1", CUTS_STRIP)),
            ("Via2, collector stack", f"{q}.m2", f"{q}.m3", Vias("Via2", CUTS_LC_STACK)),
            ("Via3, collector stack", f"{q}.m3", f"{q}.m4", Vias("Via3", CUTS_LC_STACK)),
            ("Via4, collector stack", f"{q}.m4", f"{q}.m5", Vias("Via4", CUTS_LC_STACK)),
            ("TopVia1, collector stack", f"{q}.m5", f"bus{i}", Vias("TopVia1", CUTS_LC_TV1)),
        ]
    xs = X_LC_STACK + [X_LC_LABEL]
    for i in range(4):
        name = "bus, Q2_3 to the label" if i == 3 else "bus, one column to the next"
        elements.append((name, f"bus{i}", "LC" if i == 3 else f"bus{i + 1}",
                         Wire(("TopMetal1", "TopMetal2"), W_LC, round(xs[i + 1] - xs[i], 6))))
    out.append(Net("Q2 collector to the LC label", "LC", elements,
                   {(q, "c"): [(f"{q}.c", 1.0)] for q in q2},
                   "The bus from Q2_3 to the label carries all four currents, the next "
                   "stretch three, and so on."))

    # cas: the base strips in a chain on Metal1 from the label (right) to Q2_0 (left).
    elements = [("cas line, label to Q2_3's strip", "cas", "Q2_3.b",
                 Wire(("Metal1",), W_CAS, round(X_CAS_LABEL - X_Q2_3_BSTRIP_END, 6)))]
    for i in (3, 2, 1):
        elements.append(("a Q2 base strip, end to end", f"Q2_{i}.b", f"Q2_{i}.bl",
                         Wire(("Metal1",), H_STRIP, L_BSTRIP)))
        elements.append(("Metal1 between two Q2 base strips", f"Q2_{i}.bl", f"Q2_{i - 1}.b",
                         Wire(("Metal1",), H_STRIP, L_CAS_GAP)))
    out.append(Net("Q2 base to the cas label", "cas", elements,
                   {(q, "b"): [(f"{q}.b", 1.0)] for q in q2},
                   "The bases hang in a chain on Metal1 at the strips' height, fed from the "
                   "right (Rtop): Q2_3's strip carries the other three bases' current, and so "
                   "on.  The label sits 0.5 um right of Q2_3's guard ring, 2.675 um from its "
                   "strip, on the 0.6 um line."))

    # b1: the bus (Metal3 and Metal4, joined only at the stacks), the stacks, the strips.
    # The label node stands for the bus across its height at the label's x, both layers: the
    # current reaches the bus from Cin on both (the stack at Cin joins them).
    xs = X_B1_STACK
    elements = []
    for layer, tag in (("Metal4", "m4"), ("Metal3", "m3")):
        run = [(x, f"S{k}.{tag}") for k, x in enumerate(xs)] + [(X_B1_LABEL, "b1")]
        run.sort()
        for (xa, a), (xb, b) in zip(run, run[1:]):
            elements.append((f"bus {layer}, {a.split('.')[0]} to {b.split('.')[0]}", a, b,
                             Wire((layer,), W_B1, round(xb - xa, 6))))
    for k, n in enumerate(CUTS_B1_STACK):
        where = "stack S0 (at Cin)" if k == 0 else "stacks S1..S4"
        elements += [(f"Via3, {where}", f"S{k}.m4", f"S{k}.m3", Vias("Via3", n)),
                     (f"Via2, {where}", f"S{k}.m3", f"S{k}.m2", Vias("Via2", n)),
                     (f"Via1, {where}", f"S{k}.m2", f"S{k}.m1", Vias("Via1", n))]
    loads = {}
    for i, q in enumerate(q1):
        elements.append(("Metal1, stack to a base strip", f"S{i}.m1", f"{q}.bL",
                         Wire(("Metal1",), H_STRIP, L_B1_LEFT[i])))
        elements.append(("Metal1, stack to a base strip", f"{q}.bR", f"S{i + 1}.m1",
                         Wire(("Metal1",), H_STRIP, L_B1_RIGHT[i])))
        elements.append(("a Q1 base strip, end to end", f"{q}.bL", f"{q}.bR",
                         Wire(("Metal1",), H_STRIP, L_BSTRIP)))
        loads[(q, "b")] = [(f"{q}.bL", 0.5), (f"{q}.bR", 0.5)]
    out.append(Net("Q1 base to the b1 label", "b1", elements, loads,
                   "Stacks S0..S4 at x " + ", ".join(f"{x:g}" for x in X_B1_STACK)
                   + f"; the label at {X_B1_LABEL:g}. Each base strip is fed at both ends and "
                   "draws half its current at each; the strip joins its two ends (its own "
                   "current is the device's)."))

    # ref: the Qr pair's collectors and bases, each kind with its own currents
    qr = ["Qr_0", "Qr_1"]
    out.append(ref_net(
        "Qr collector to the ref label", REF_C, {(q, "c"): [(f"{q}.c", 1.0)] for q in qr},
        "The bar above the label and the link carry both collectors' current; Qr_0's strip "
        "and the line on to Qr_1 carry Qr_1's."))
    out.append(ref_net(
        "Qr base to the ref label", REF_B, {(q, "b"): [(f"{q}.b", 1.0)] for q in qr},
        "Qr_0's base hangs on its bar below the label; Qr_1's on its own bar, which leaves "
        "the collector line.  With the base currents alone no element is shared.  What the "
        "collector currents drop on these paths is in the offsets below, not in these values."))

    # er: the two risers, Qr_1's on along the er bar; the star at the foot of Qr_0's riser,
    # taken as one node with the label 0.5 um up it
    m2, m23 = ("Metal2",), ("Metal2", "Metal3")
    top = Y_E1 - Y_E1R_PLATE_BOTTOM
    elements = [
        ("Metal2 riser, emitter middle to the plate's bottom", "Qr_0.e", "Qr_0.e.1", Wire(m2, W_E1R, round(top, 6))),
        ("Metal2 + Metal3 riser, plate's bottom to the label", "Qr_0.e.1", "er",
         Wire(m23, W_E1R, round(Y_E1R_PLATE_BOTTOM - Y_ER_LABEL, 6))),
        ("Metal2 riser, emitter middle to the plate's bottom", "Qr_1.e", "Qr_1.e.1", Wire(m2, W_E1R, round(top, 6))),
        ("Metal2 + Metal3 riser, plate's bottom to the er bar", "Qr_1.e.1", "Qr_1.e.2",
         Wire(m23, W_E1R, round(Y_E1R_PLATE_BOTTOM - YQ1, 6))),
        ("er bar (Metal2 + Metal3), Qr_1's riser to the er plate", "Qr_1.e.2", "er",
         Wire(m23, W_ER_BAR, L_ER_BAR)),
    ]
    out.append(Net("Qr emitter to the er plate", "er", elements,
                   {(q, "e"): [(f"{q}.e", 1.0)] for q in qr},
                   "The star is the top of the er plate at the foot of Qr_0's riser, where Qr_1's "
                   "current along the er bar meets Qr_0's; the er label sits 0.5 um up Qr_0's "
                   "riser and is taken as the same node (the 0.5 um, 0.012 ohm, is in the "
                   "extracted netlist between the label and Rer, for both emitters)."))

    # Qsh: collector from the cas line at the lane, base from the Metal1 along Rx's and Rm's
    # lower heads, emitter to the VSS label on the rail
    out.append(series(
        "Qsh collector to the cas line at the lane", "cas line at the lane", [("Qsh", "c")],
        [("Metal1 riser, cas line to the lane stack", Wire(("Metal1",), W_LANE_M1, L_LANE_M1)),
         ("Via1, lane stack", Vias("Via1", CUTS_LANE_STACK)),
         ("Via2, lane stack", Vias("Via2", CUTS_LANE_STACK)),
         ("Via3, lane stack", Vias("Via3", CUTS_LANE_STACK)),
         ("Via4, lane stack", Vias("Via4", CUTS_LANE_STACK)),
         ("TopVia1, lane stack", Vias("TopVia1", CUTS_LANE_TV1)),
         ("TopMetal1 strap down the lane", Wire(("TopMetal1",), W_LANE, L_LANE)),
         ("TopVia1, divider stack", Vias("TopVia1", CUTS_DIV_TV1)),
         ("Via4, divider stack", Vias("Via4", CUTS_DIV_STACK)),
         ("Via3, divider stack", Vias("Via3", CUTS_DIV_STACK)),
         ("Via2, divider stack", Vias("Via2", CUTS_DIV_STACK)),
         ("Metal2 line, lane to Qsh's riser", Wire(("Metal2",), W_DIV_LINE, L_DIV_LINE)),
         ("Metal2 riser, line to the collector strip", Wire(("Metal2",), W_E1R, L_QSH_CRISER)),
         ("Via1 on the collector strip", Vias("Via1", CUTS_QSH_C))],
        "Rtop feeds the cas line from the right; Qsh's current leaves it down the lane's riser, "
        "right of the cas label, and does not pass the label.  Rx's current shares the path "
        "down to the Metal2 line (the netlist holds that, to Rx's head)."))
    out.append(series(
        "Qsh base to the m line at Rx's and Rm's heads", "m line at the heads", [("Qsh", "b")],
        [("Metal1 riser, heads' line to the base line", Wire(("Metal1",), W_QSH_BRISER, L_QSH_BRISER)),
         ("Metal1 line at the strip's height to the base strip", Wire(("Metal1",), H_STRIP, L_QSH_BLINE))],
        "The m label sits on the m track, up Rm's Metal2 riser and its one Via1 cut from the "
        "heads' line; the base current does not pass it."))
    out.append(series(
        "Qsh emitter to the VSS label", "VSS", [("Qsh", "e")],
        [("Metal2 riser, emitter middle to the rail", Wire(("Metal2",), W_E1R, L_QSH_ERISER)),
         ("rail, Metal1 .. Metal5, Qsh to the label's window",
          Wire(("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), W_RAIL, L_RAIL)),
         ("rail, Metal1 alone in the label's window", Wire(("Metal1",), W_RAIL, L_RAIL_WINDOW))],
        "Qsh's emitter current runs down into the rail and along it to the VSS label, the "
        "port, with the currents that enter the rail between (RE_2's and RE_3's returns, the "
        "bias group's); the extracted netlist puts the emitter on the label itself.  The rail's "
        f"via arrays ({CUTS_RAIL} cuts a level over the run) are left out."))
    return out


@dataclass(frozen=True)
class Comparison:
    """A path drawn in full for the comparison with the review and with Magic's mesh, not
    written into the netlist; `cell` is the npn13G2 cell's own Via1 part, if any."""
    title: str
    what: str                 # what the drawn sum runs over
    parts: list               # (name, Wire | Vias), in series
    cell: tuple | None = None  # (name, Vias) inside the npn13G2 cell
    note: str = ""

    @property
    def wiring(self) -> float:
        return sum(part.ohms for _, part in self.parts)


def comparisons() -> list[Comparison]:
    """The emitter paths of Q1 and of the Qr pair down to their own RE and to Rer, all of it
    (not added: the netlist already holds the plates, and the cell's vias belong to the
    device), and RB's upper head to the b1 label (not an HBT pin: the netlist holds it)."""
    m15 = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
    return [
        Comparison(
            "Q1 emitter to its own RE, all of it", "riser to the RE head",
            [("Metal2 riser, emitter middle to the plate top", Wire(("Metal2",), W_E2, Y_E1 - YQ1)),
             ("plate down to the RE head, current taken off evenly along it",
              Wire(("Metal1", "Metal2", "Metal3"), W_E1_PLATE, L_RE_HEAD, 1.0 / 3.0)),
             ("Via1 over the plate into the RE head's Metal1", Vias("Via1", CUTS_E1_PLATE))],
            ("Via1 inside the npn13G2 cell, fingers to the emitter plate", Vias("Via1", CUTS_CELL_E[2])),
            "The Metal4 sheet over the plates' top 10 um is left out; it joins the four plates "
            "and carries no current when the columns are alike."),
        Comparison(
            "Qr_0's emitter to Rer, all of it, both emitters drawing alike", "riser to the Rer head",
            [("Metal2 riser, emitter middle to the plate's bottom",
              Wire(("Metal2",), W_E1R, round(Y_E1 - Y_E1R_PLATE_BOTTOM, 6))),
             ("Metal2 + Metal3 riser, plate's bottom to the er plate",
              Wire(("Metal2", "Metal3"), W_E1R, round(Y_E1R_PLATE_BOTTOM - YQ1, 6))),
             ("er plate down along Rer's head, both emitters' current taken off evenly along it",
              Wire(m15, W_ER_PLATE, L_RER_HEAD, 2.0 / 3.0)),
             ("Via1 over the plate into its Metal1 and Rer's head, both currents",
              Vias("Via1", CUTS_ER_PLATE, 2.0))],
            ("Via1 inside the npn13G2 cell, fingers to the emitter plate", Vias("Via1", CUTS_CELL_E[1])),
            "Rer's head (Metal1, 0.26 um wide) lies along the plate's right edge; the plate's "
            "Metal1 .. Metal5 are joined by via arrays all over it.  Qr_1's path adds the er bar "
            "(0.140 ohm, in its value above)."),
        Comparison(
            "RB's upper head to the b1 label", "RB's head to the b1 label",
            [("Via1, stack on RB's upper head", Vias("Via1", CUTS_RB_STACK)),
             ("Via2, stack on RB's upper head", Vias("Via2", CUTS_RB_STACK)),
             ("Via3, stack on RB's upper head", Vias("Via3", CUTS_RB_STACK)),
             ("bus Metal3 + Metal4, RB's head to the label",
              Wire(("Metal3", "Metal4"), W_B1, round(X_RB_STACK - X_B1_LABEL, 6)))],
            None,
            "RB's bias current enters the b1 bus at its right end, past S4; the bases draw it "
            "from there, while the netlist takes it to the label and back."),
    ]


def cell_emitter_vias(nx: int) -> float:
    """Ohms of the Via1 cuts inside an npn13G2 cell between its emitter fingers and its
    emitter plate: part of the device as the kit draws it, added only on request."""
    if nx not in CUTS_CELL_E:
        raise WireError(f"no Via1 count for an npn13G2 of Nx = {nx}")
    return Vias("Via1", CUTS_CELL_E[nx]).ohms


@dataclass(frozen=True)
class Ohms:
    """A resistor of an extracted netlist, its value as written."""
    value: float

    def __post_init__(self):
        if not self.value > 0 or self.value == float("inf"):
            raise WireError(f"a resistor of {self.value} ohm")

    @property
    def ohms(self) -> float:
        return self.value


def mesh(text: str, net: str, nodes: list) -> Net:
    """Magic's resistor mesh of `net` in an extracted netlist: every R line whose two nodes are
    the label node `net` or its sub-nodes (`net__...`), with `nodes` (device pins' nodes) as
    the loads.  solve() gives the drop from the label node with all of them drawing alike;
    alone() with each drawing by itself."""
    elements = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) < 4 or words[0][0].upper() != "R":
            continue
        a, b = words[1], words[2]
        if not all(n == net or n.startswith(net + "__") for n in (a, b)):
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise WireError(f"line {number}: {words[0]} has no value in ohms: {words[3]!r}") from None
        elements.append((words[0], a, b, Ohms(value)))
    if not elements:
        raise WireError(f"no resistor of {net} in the netlist")
    if not nodes:
        raise WireError("no node to reduce the mesh to")
    return Net(f"{net} in the extracted netlist", net, elements,
               {(node, ""): [(node, 1.0)] for node in nodes})


def values() -> dict:
    """(instance, pin) -> ohms, for every npn13G2 pin that add_wire_r.py gets a resistor on."""
    out = {}
    for net in nets():
        for pin, ohms in net.solve().items():
            if pin in out:
                raise WireError(f"{pin} twice")
            out[pin] = ohms
    return out


def table(header: list, rows: list) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


HEADER = ["element", "n", "layer", "width um", "length um", "squares", "sheet ohm/sq",
          "vias", "ohm each"]
# The nets of each group's C, B, E pins, for the per-instance table (tests hold them to sizes.toml).
GROUPS = [("Q1", [f"Q1_{i}" for i in range(4)], ("c1", "b1", "e1")),
          ("Q2", [f"Q2_{i}" for i in range(4)], ("LC", "cas", "c1")),
          ("Qr", ["Qr_0", "Qr_1"], ("ref", "ref", "er")),
          ("Qsh", ["Qsh"], ("cas", "m", "VSS"))]


def alone(net: Net) -> dict:
    """Per-instance ohms with that instance alone drawing current (the others idle)."""
    return {pin: Net(net.title, net.star, net.elements, {pin: taps}).solve()[pin]
            for pin, taps in net.loads.items()}


def per_instance() -> list[str]:
    """The table "Per instance": ohms from the star node to each pin, the nets on each
    group's first row."""
    v = values()
    rows = []
    for _, names, pins in GROUPS:
        for k, name in enumerate(names):
            cells = [f"{v[(name, p)]:.3f}" + (f" ({net})" if k == 0 else "") for p, net in zip("cbe", pins)]
            rows.append([name] + cells)
    return table(["instance", "C", "B", "E"], rows)


def report() -> str:
    """The generated part of wire_resistance.md, in Markdown: the per-instance table, the
    tables of every path, the comparisons and the ref offsets."""
    lines = [f"<!-- Generated by {GENERATOR} (run it with no argument); do not edit by hand. -->",
             "", f"*Generated by `{GENERATOR}`, from here to the end mark.*", "",
             "### Per instance", "",
             "Ohms from the star node to each pin, as `add_wire_r.py` writes them "
             "(`wire_resistance.py --values`):", ""]
    lines += per_instance()
    lines.append("")
    for net in nets():
        lines += [f"### {net.title}", ""]
        rows, count = [], {}
        for name, _, _, element in net.elements:
            key = (name, element)
            if key not in count:
                rows.append(key)
            count[key] = count.get(key, 0) + 1
        lines += table(HEADER, [[name, str(count[(name, e)])] + e.row() for name, e in rows])
        solved = net.solve()
        chain = all(n == len(solved) for n in count.values())
        pins = ", ".join(f"{q}.{p}" for q, p in solved)
        lines.append("")
        if chain:
            lines.append(f"Sum, each of {pins}: **{next(iter(solved.values())):.3f} ohm**.")
        else:
            lines.append("Per instance, all drawing alike: " + ", ".join(
                f"{q}.{p} **{v:.3f}**" for (q, p), v in solved.items()) + " ohm; each alone: "
                + ", ".join(f"{v:.3f}" for v in alone(net).values()) + " ohm.")
        if net.note:
            lines += ["", net.note]
        lines.append("")
    off = ref_offsets()
    where = {"Qr_0": "Qr_0's bar at its base link", "Qr_1": "Qr_1's bar at the collector line"}
    lines += ["### The ref bases' offsets from the collector currents (not added)", "",
              "Drop from the ref label to each Qr's base tap with each collector drawing 1 A "
              "and their 2 A fed in at the bar's bottom, below Qr_0's base link (volts per "
              "ampere of one collector; positive: the tap sits below the label):", ""]
    lines += table(["base", "tap", "ohm"], [[q, where[q], f"{o:.3f}"] for q, o in off.items()])
    lines += ["", f"Mean of the two: **{sum(off.values()) / len(off):.3f} ohm**; Qr_1's tap "
              f"below Qr_0's by **{off['Qr_1'] - off['Qr_0']:.3f} ohm**.", ""]
    for comp in comparisons():
        lines += [f"### For comparison: {comp.title} (not added)", ""]
        parts = comp.parts + ([comp.cell] if comp.cell else [])
        lines += table(HEADER, [[name, "1"] + part.row() for name, part in parts])
        text = f"Drawn wiring, {comp.what}: **{comp.wiring:.3f} ohm**"
        if comp.cell:
            text += f"; with the cell's own Via1 cuts: **{comp.wiring + comp.cell[1].ohms:.3f} ohm**"
        lines += ["", text + "."]
        if comp.note:
            lines += ["", comp.note]
        lines.append("")
    lines += [f"*End of the part generated by `{GENERATOR}`.*", "",
              "<!-- End of the generated part. -->"]
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    if argv == ["--values"]:
        for (inst, pin), ohms in sorted(values().items()):
            print(f"{inst} {pin} {ohms:.4f}")
        return 0
    if argv[:1] == ["--mesh"] and len(argv) >= 4:
        try:
            text = open(argv[1]).read()
            net = mesh(text, argv[2], argv[3:])
            together, apart = net.solve(), alone(net)
        except (OSError, UnicodeDecodeError) as err:
            sys.stderr.write(f"wire_resistance.py: {argv[1]}: {err}\n")
            return 1
        except WireError as err:
            sys.stderr.write(f"wire_resistance.py: {argv[1]}: {err}\n")
            return 1
        print(f"# {argv[1]}: {net.title}, {len(net.elements)} resistors; ohms from the label node")
        print("# node, alone, all alike")
        for key, ohms in together.items():
            print(f"{key[0]} {apart[key]:.4f} {ohms:.4f}")
        return 0
    if argv:
        sys.stderr.write("usage: wire_resistance.py [--values | --mesh CELLS NET NODE...]\n")
        return 2
    print(report())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
