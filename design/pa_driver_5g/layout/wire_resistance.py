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
  * Where several instances hang on one conductor (the b1 bus, the LC bus, the cas line), the
    value of an instance is the drop from the star node to its pin per ampere with every
    instance of the group drawing the same current: the four are in parallel in the circuit.
  * The star node is the net's label node where the pins' current passes it (b1, LC, cas, ref,
    er).  For e1 and c1 it does not: each Q1's emitter current goes straight down into its own
    RE, and each Q1's collector current straight up into the Q2 above it.  There the star node
    is where the column's path meets the conductor that joins the four columns (the e1 plate
    under Q1, which the extracted netlist already holds between the e1 label and each RE; the
    c1 bar between Q1 and Q2, which carries no current when the four columns are alike).
"""

from __future__ import annotations

import sys
from dataclasses import dataclass

# Kit's typical values: the Magic extraction rules of IHP SG13G2 (typical variant) and the
# kit's interconnect technology file for parasitic extraction (typical) give the same numbers.
SHEET = {  # ohm per square
    "Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
    "TopMetal1": 0.018, "TopMetal2": 0.011,
}
VIA = {  # ohm per cut
    "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1,
}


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
        note = " (x 1/3)" if self.factor != 1.0 else ""
        return [" + ".join(self.layers), f"{self.width:.3f}", f"{self.length:.3f}",
                f"{self.squares:.3f}", f"{self.sheet:.4f}{note}", "", f"{self.ohms:.4f}"]


@dataclass(frozen=True)
class Vias:
    """An array of via cuts in parallel."""
    kind: str
    count: int

    def __post_init__(self):
        if self.kind not in VIA:
            raise WireError(f"no resistance for the via {self.kind}")
        if int(self.count) != self.count or self.count < 1:
            raise WireError(f"{self.kind}: {self.count} cuts")

    @property
    def ohms(self) -> float:
        return VIA[self.kind] / self.count

    def row(self) -> list[str]:
        return [self.kind, "", "", "", "", f"{self.count} x {VIA[self.kind]:g}", f"{self.ohms:.4f}"]


# ----------------------------------------------------------------------------- geometry
# um, in the top cell of build/gds/pa_driver_5g.gds as place_route.tcl places it (the cells'
# terminals from devices.py's pins file), build of 2026-12-24 02:00 UTC: RE_0..3 rppd
# w = 116 um, Rer w = 58 um, RB w = 8 um.  Via counts are the cuts that Magic's via fill put in
# each array, counted in that GDS.
PITCH = 10.55                  # column pitch of Q1_i / Q2_i (Q1_0's origin at x 78.45)
YQ1 = 116.80                   # bottom of the Q1 row, top of the RE row and of the e1 plates
Y_E1 = 120.13                  # Q1 emitter fingers' middle (Q1 origin y; fingers centred at 0)
Y_E2 = 127.24                  # Q2 emitter fingers' middle
Y_C1_VIAS = 121.37             # the Via1 row on Q1's collector strip
Y_C1_BAR = 123.66              # middle of the c1 bar (yQ2 - 1.0 .. yQ2 + 0.5)
W_E2 = 3.70                    # Nx=2 emitter plate and collector strip (-0.925 .. 2.775)
W_E1R = 1.85                   # Nx=1 (Qr) emitter plate (-0.925 .. 0.925)
H_STRIP = 0.24                 # npn13G2 base strip, and the Metal1 runs drawn at its height
L_BSTRIP = 3.80                # npn13G2 Nx=2 base strip (-0.975 .. 2.825)
CUTS_STRIP = 9                 # Via1 row along a Nx=2 collector strip (head_vias)
CUTS_LC_STACK = 48             # Via2, Via3, Via4 each in a Q2 collector stack (3.7 x 3.0)
CUTS_LC_TV1 = 9                # TopVia1 in that stack
W_LC = 4.00                    # LC bus, TopMetal1 + TopMetal2 (joined by a TopVia2 row)
X_LC_STACK = [round(79.375 + PITCH * i, 3) for i in range(4)]  # Q2 collector stacks' middles
X_LC_LABEL = 147.88            # the LC label, over Cout (1.0 inside its top plate)
X_CAS_LABEL = 113.425          # the cas label, 0.5 right of Q2_3's base strip
X_Q2_3_BSTRIP_END = 112.925    # right end of Q2_3's base strip
W_CAS = 0.60                   # the cas line from Q2_3's strip on (2 x ch)
L_CAS_GAP = 6.75               # Metal1 between two Q2 base strips (81.275 .. 88.025)
# b1: the bus (Metal3 + Metal4, 2.0 high) and its stacks: the one at Cin (xs, 3 x 3, 36 cuts a
# level) and one between every two Q1 (1.4 x 2.0, 15 cuts a level); the base strips reach
# them on Metal1 at the strips' height.
W_B1 = 2.00
X_B1_STACK = [73.60, 84.65, 95.20, 105.75, 114.125]
CUTS_B1_STACK = [36, 15, 15, 15, 15]
X_B1_LABEL = 96.20
# Metal1 from each Q1 base strip's ends to the stack pads on its left and right
L_B1_LEFT = [2.375, 2.675, 2.675, 2.675]
L_B1_RIGHT = [2.675, 2.675, 2.675, 0.500]
# ref: the Metal1 bar (0.3 wide) left of Qr that joins its base and collector strips
W_REF_BAR = 0.30
L_REF_BAR_B = 1.135            # label (y 120.125) to the base link (118.99)
L_REF_BAR_C = 1.135            # label to the collector link (121.26)
L_REF_LINK_B = 0.30            # bar edge to the base strip
L_REF_LINK_C = 0.35            # bar edge to the collector strip
Y_ER_LABEL = 117.30            # er label on Qr's emitter riser
# For the comparisons only (not written into the netlist):
W_E1_PLATE = 6.125             # e1 plate under each Q1 (Metal1..Metal3, x 75.1 .. 81.225 at Q1_0)
L_RE_HEAD = 115.96             # RE's head along the plate (y 0.62 .. 116.58)
CUTS_E1_PLATE = 3133           # Via1 over the plate
W_ER_PLATE = 2.35              # er plate beside Rer's head, Metal2 (x 130.925 .. 133.275)
L_RER_HEAD = 57.96             # Rer's head along it (y 58.62 .. 116.58)
CUTS_ER_PLATE = 282            # Via1 from that plate into the head's Metal1 (0.8 um wide)
X_RB_STACK = 124.20            # middle of RB's upper head (x 120.22 .. 128.18) and its stack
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

    def solve(self) -> dict:
        """Per-instance ohms: every load draws 1 A at once; an instance's value is the
        share-weighted drop from the star node to its nodes."""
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
        for pin, taps in self.loads.items():
            if abs(sum(share for _, share in taps) - 1.0) > 1e-9:
                raise WireError(f"{pin}: shares do not add to 1")
            for node, share in taps:
                if node not in index:
                    raise WireError(f"{pin}: no element reaches {node}")
                current[index[node]] += share
        drop = gauss(g, current)
        return {pin: sum(share * drop[index[node]] for node, share in taps)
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
                         Wire(("TopMetal1", "TopMetal2"), W_LC, xs[i + 1] - xs[i])))
    out.append(Net("Q2 collector to the LC label", "LC", elements,
                   {(q, "c"): [(f"{q}.c", 1.0)] for q in q2},
                   "The bus from Q2_3 to the label carries all four currents, the next "
                   "stretch three, and so on."))

    # cas: the base strips in a chain on Metal1 from the label (right) to Q2_0 (left).
    elements = [("cas line, label to Q2_3's strip", "cas", "Q2_3.b",
                 Wire(("Metal1",), W_CAS, X_CAS_LABEL - X_Q2_3_BSTRIP_END))]
    for i in (3, 2, 1):
        elements.append(("a Q2 base strip, end to end", f"Q2_{i}.b", f"Q2_{i}.bl",
                         Wire(("Metal1",), H_STRIP, L_BSTRIP)))
        elements.append(("Metal1 between two Q2 base strips", f"Q2_{i}.bl", f"Q2_{i - 1}.b",
                         Wire(("Metal1",), H_STRIP, L_CAS_GAP)))
    out.append(Net("Q2 base to the cas label", "cas", elements,
                   {(q, "b"): [(f"{q}.b", 1.0)] for q in q2},
                   "The bases hang in a chain on Metal1 at the strips' height, fed from the "
                   "right: Q2_3's strip carries the other three bases' current, and so on."))

    # b1: the bus (Metal3 and Metal4, joined only at the stacks), the stacks, the strips.
    # The label node stands for the bus across its height at x = 96.2, both layers: the
    # current reaches the bus from Cin on both (the stack at Cin joins them).
    xs = X_B1_STACK
    elements = []
    for layer, tag in (("Metal4", "m4"), ("Metal3", "m3")):
        run = [(x, f"S{k}.{tag}") for k, x in enumerate(xs)] + [(X_B1_LABEL, "b1")]
        run.sort()
        for (xa, a), (xb, b) in zip(run, run[1:]):
            elements.append((f"bus {layer}, {a.split('.')[0]} to {b.split('.')[0]}", a, b,
                             Wire((layer,), W_B1, xb - xa)))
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
                   "Stacks S0..S4 at x 73.6, 84.65, 95.2, 105.75, 114.125; the label at 96.2. "
                   "Each base strip is fed at both ends and draws half its current at each; the "
                   "strip joins its two ends (its own current is the device's)."))

    out.append(series("Qr base to the ref label", "ref", [("Qr", "b")],
                      [("Metal1 bar, label to the base link", Wire(("Metal1",), W_REF_BAR, L_REF_BAR_B)),
                       ("Metal1 link to the base strip", Wire(("Metal1",), H_STRIP, L_REF_LINK_B))]))
    out.append(series("Qr collector to the ref label", "ref", [("Qr", "c")],
                      [("Metal1 bar, label to the collector link", Wire(("Metal1",), W_REF_BAR, L_REF_BAR_C)),
                       ("Metal1 link to the collector strip", Wire(("Metal1",), H_STRIP, L_REF_LINK_C))]))
    out.append(series("Qr emitter to the er label", "er", [("Qr", "e")],
                      [("Metal2 riser, emitter middle to the label", Wire(("Metal2",), W_E1R, Y_E1 - Y_ER_LABEL))]))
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
    """The emitter paths of Q1 and Qr down to their own RE and Rer, all of it (not added: the
    netlist already holds the plate part, and the cell's vias belong to the device), and RB's
    upper head to the b1 label (not an HBT pin: the netlist holds it)."""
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
            "Qr emitter to its own Rer, all of it", "riser to the Rer head",
            [("Metal2 riser, emitter middle to the plate top", Wire(("Metal2",), W_E1R, Y_E1 - YQ1)),
             ("plate down beside the Rer head, current taken off evenly along it",
              Wire(("Metal2",), W_ER_PLATE, L_RER_HEAD, 1.0 / 3.0)),
             ("Via1 from the plate into the Rer head's Metal1", Vias("Via1", CUTS_ER_PLATE))],
            ("Via1 inside the npn13G2 cell, fingers to the emitter plate", Vias("Via1", CUTS_CELL_E[1])),
            "The plate is Metal2 alone here; the 0.8 um Metal1 under its right edge (the head "
            "widened) would take a fifth off the plate's term."),
        Comparison(
            "RB's upper head to the b1 label", "RB's head to the b1 label",
            [("Via1, stack on RB's upper head", Vias("Via1", CUTS_RB_STACK)),
             ("Via2, stack on RB's upper head", Vias("Via2", CUTS_RB_STACK)),
             ("Via3, stack on RB's upper head", Vias("Via3", CUTS_RB_STACK)),
             ("bus Metal3 + Metal4, RB's head to the label",
              Wire(("Metal3", "Metal4"), W_B1, X_RB_STACK - X_B1_LABEL))],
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


def alone(net: Net) -> dict:
    """Per-instance ohms with that instance alone drawing current (the others idle)."""
    return {pin: Net(net.title, net.star, net.elements, {pin: taps}).solve()[pin]
            for pin, taps in net.loads.items()}


def report() -> str:
    """The tables of wire_resistance.md, in Markdown."""
    lines = []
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
