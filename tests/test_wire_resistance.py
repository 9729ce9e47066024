"""The npn13G2 pin wire resistance of pa_driver_5g: the hand estimate's arithmetic
(layout/wire_resistance.py) against figures worked by hand, one for each kind of path (the Q1
collector, the cas chain, the LC bus, the Q1 emitter down to its RE, the Qr pair's ref line,
bases and er risers, the ref bases' offsets, Qsh's lane, base and rail paths), its reduction
of Magic's resistor mesh on a small synthetic mesh, its cover of every npn13G2 of sizes.toml,
and add_wire_r.py, which writes those values into an extracted netlist: a synthetic netlist
gets the right resistors and new nodes, a line that stands for merged instances (the Qr pair
as the sign-off writes it, nx=2) their mean, in either order of the instances; an unknown pin
order, a group one line short or one line over, an nx one past what the group's instances add
up to, a merge of unequal Nx, a garbled nx, a node name already taken, a device with no
values, a missing or a garbled file each fail."""

from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "design" / "pa_driver_5g" / "layout"
DOC = ROOT / "design" / "pa_driver_5g" / "wire_resistance.md"


def load(name):
    spec = importlib.util.spec_from_file_location(name, LAYOUT / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module  # dataclasses look their module up
    spec.loader.exec_module(module)
    return module


wr = load("wire_resistance")
add_wire_r = load("add_wire_r")

TWO = """* The cells of bench sparam
* pa_driver_5g, extracted by Magic
.subckt pa_driver_5g RFIN RFOUT LC VDD VSS
X4 e1__label3xt3 VSS__label6xt17 VSS__label6xt16 rppd l=0.5u w=29u b=0 postsim=1
X16 c1 b1 e1 VSS npn13g2 nx=2
X17 c1 b1 e1 VSS npn13g2 nx=2
Rw9 e1 e1__label3xn326 0.0392518
.ends pa_driver_5g
"""
TWO_GROUPS = {("c1", "b1", "e1"): [("Q1_0", 2), ("Q1_1", 2)]}

# The HBT lines as the sign-off's extracted netlist writes them: the Qr pair merged into one
# line of nx=2, Qsh by its name.
ALL = """* The cells of bench sparam
.subckt pa_driver_5g RFIN RFOUT LC VDD VSS
X76 c1 b1 e1 VSS npn13g2 nx=2
X77 c1 b1 e1 VSS npn13g2 nx=2
X78 c1 b1 e1 VSS npn13g2 nx=2
X79 c1 b1 e1 VSS npn13g2 nx=2
X80 LC cas c1 VSS npn13g2 nx=2
X81 LC cas c1 VSS npn13g2 nx=2
X82 LC cas c1 VSS npn13g2 nx=2
X83 LC cas c1 VSS npn13g2 nx=2
XQsh cas m VSS VSS npn13g2 nx=1
X85 ref ref er VSS npn13g2 nx=2
.ends pa_driver_5g
"""
# The same with the pair on two lines, as the schematic has it.
ALL_SPLIT = ALL.replace("X85 ref ref er VSS npn13g2 nx=2",
                        "X85 ref ref er VSS npn13g2 nx=1\nX86 ref ref er VSS npn13g2 nx=1")
QR = """* two Qr
.subckt pa_driver_5g RFIN RFOUT LC VDD VSS
X85 ref ref er VSS npn13g2 nx=2
.ends pa_driver_5g
"""
QR_GROUPS = {("ref", "ref", "er"): [("Qr_0", 1), ("Qr_1", 1)]}
M1, M2, M15 = 0.110, 0.088, 1 / (1 / 0.110 + 4 / 0.088)


def resistors(text):
    return {w[0]: (w[1], w[2], float(w[3])) for w in (l.split() for l in text.splitlines())
            if w and w[0].startswith("Rpin_")}


# ----------------------------------------------------------------------------- the arithmetic
def test_q1_collector_equals_the_hand_figure():
    """Q1_0's collector to the c1 bar, by hand: a row of 9 Via1 cuts at 9 ohm each,
    9 / 9 = 1.000 ohm, then the Metal2 riser 3.70 um wide and 2.29 um long (the via row at
    y 121.37 to the bar's middle at 123.66): 2.29 / 3.70 = 0.6189 squares x 0.088 ohm/sq =
    0.0545 ohm.  Sum 1.0545 ohm."""
    assert wr.values()[("Q1_0", "c")] == pytest.approx(9 / 9 + 2.29 / 3.70 * 0.088, abs=1e-6)
    assert wr.values()[("Q1_0", "c")] == pytest.approx(1.0545, abs=1e-4)


def test_cas_chain_equals_the_hand_figure():
    """Q2 bases on the cas line, all four drawing 1 A: the 2.675 um of 0.6 um Metal1 from the
    label (0.5 um right of Q2_3's guard ring, x 119.7) to Q2_3's strip (117.025) carries 4 A,
    4.458 sq x 0.110 = 0.4904 ohm, so Q2_3 sees 4 x 0.4904 = 1.962 ohm.  Each further step is a
    3.8 um strip and 6.75 um of Metal1, both 0.24 um high, (15.83 + 28.13) sq x 0.110 = 4.835
    ohm, carrying 3, 2 and 1 A: Q2_0 sees 1.962 + (3 + 2 + 1) x 4.835 = 30.97 ohm."""
    v = wr.values()
    step = (3.8 + 6.75) / 0.24 * 0.110
    first = 4 * 2.675 / 0.6 * 0.110
    assert v[("Q2_3", "b")] == pytest.approx(first, rel=1e-9)
    assert v[("Q2_0", "b")] == pytest.approx(first + 6 * step, rel=1e-9)
    assert v[("Q2_0", "b")] == pytest.approx(30.97, abs=0.01)


def test_lc_collector_equals_the_hand_figure():
    """Q2_3's collector to the LC label, all four drawing 1 A: its own stack, 9 Via1 cuts
    (1.000 ohm), 48 cuts each of Via2..Via4 (3 x 9 / 48 = 0.5625 ohm) and 9 TopVia1 cuts
    (2.2 / 9 = 0.2444 ohm), 1.8069 ohm; then the bus, TopMetal1 || TopMetal2 (0.018 || 0.011 =
    0.006828 ohm/sq) 4.0 um wide, from the stack's middle at x 115.125 to the label over Cout
    at 154.28: 39.155 / 4.0 = 9.789 sq, 0.06683 ohm, carrying 4 A.  1.8069 + 4 x 0.06683 =
    2.0743 ohm."""
    stack = 9 / 9 + 3 * 9 / 48 + 2.2 / 9
    bus = (154.28 - 115.125) / 4.0 / (1 / 0.018 + 1 / 0.011)
    assert wr.values()[("Q2_3", "c")] == pytest.approx(stack + 4 * bus, rel=1e-9)
    assert wr.values()[("Q2_3", "c")] == pytest.approx(2.0743, abs=1e-4)


def test_qr_collectors_equal_the_hand_figure():
    """The Qr pair's collectors on ref, both drawing 1 A: the label sits on Qr_0's 0.3 um bar;
    1.135 um of it up to the collector link (3.783 sq) and the 0.35 um link (1.458 sq, 0.24
    high), 5.242 sq x 0.110 = 0.5766 ohm, carry 2 A: Qr_0.c = 1.153 ohm.  Qr_1's current runs on
    along Qr_0's collector strip (1.85 um) and the 0.24 um line to Qr_1's strip (4.95 + 0.5
    um), 7.30 / 0.24 = 30.42 sq, 3.346 ohm: Qr_1.c = 1.153 + 3.346 = 4.499 ohm.  Each alone:
    0.577 and 3.923 ohm."""
    v = wr.values()
    shared = (1.135 / 0.3 + 0.35 / 0.24) * M1
    line = (1.85 + 4.95 + 0.5) / 0.24 * M1
    assert v[("Qr_0", "c")] == pytest.approx(2 * shared, rel=1e-9)
    assert v[("Qr_1", "c")] == pytest.approx(2 * shared + line, rel=1e-9)
    assert (round(v[("Qr_0", "c")], 3), round(v[("Qr_1", "c")], 3)) == (1.153, 4.499)
    net = next(n for n in wr.nets() if n.title.startswith("Qr collector"))
    apart = wr.alone(net)
    assert apart[("Qr_0", "c")] == pytest.approx(shared, rel=1e-9)
    assert apart[("Qr_1", "c")] == pytest.approx(shared + line, rel=1e-9)


def test_qr_bases_and_their_offsets_equal_the_hand_figure():
    """Qr_0's base: 1.135 um of the bar down from the label and the 0.30 um link, (3.783 +
    1.250) sq x 0.110 = 0.554 ohm.  Qr_1's: up the bar and the collector link (0.5766 ohm), along
    Qr_0's strip and the line to Qr_1's bar (1.85 + 4.95 um, 3.117 ohm), down that bar 2.27 um
    (7.567 sq, 0.832 ohm) and its 0.30 um link (0.1375 ohm): 4.663 ohm.  The collector currents'
    offsets at the taps, each collector 1 A and their 2 A fed in below Qr_0's base link:
    Qr_0's tap 2 x 0.4162 = 0.832 ohm above the label, Qr_1's 2 x 0.5766 + 3.117 = 4.270 below."""
    v = wr.values()
    up = (1.135 / 0.3 + 0.35 / 0.24) * M1
    along = (1.85 + 4.95) / 0.24 * M1
    assert v[("Qr_0", "b")] == pytest.approx((1.135 / 0.3 + 0.30 / 0.24) * M1, rel=1e-9)
    assert v[("Qr_1", "b")] == pytest.approx(up + along + (2.27 / 0.3 + 0.30 / 0.24) * M1, rel=1e-9)
    assert (round(v[("Qr_0", "b")], 3), round(v[("Qr_1", "b")], 3)) == (0.554, 4.663)
    off = wr.ref_offsets()
    assert off["Qr_0"] == pytest.approx(-2 * 1.135 / 0.3 * M1, rel=1e-9)
    assert off["Qr_1"] == pytest.approx(2 * up + along, rel=1e-9)
    assert (round(off["Qr_0"], 3), round(off["Qr_1"], 3)) == (-0.832, 4.270)


def test_qr_emitters_equal_the_hand_figure():
    """Qr_0's emitter: 0.785 um of Metal2 (1.85 wide) from the fingers' middle to the plate's
    bottom, 0.0373 ohm, then 2.045 um of Metal2 || Metal3 (0.044 ohm/sq) to the label, 0.0486
    ohm: 0.086 ohm.  Qr_1's: the same 0.0373, 2.545 um of Metal2 || Metal3 down to the er bar,
    0.0605, and the bar (2.0 high) 6.375 um to the er plate, 0.1402: 0.238 ohm."""
    v = wr.values()
    m23 = 1 / (2 / 0.088)
    head = 0.785 / 1.85 * M2
    assert v[("Qr_0", "e")] == pytest.approx(head + 2.045 / 1.85 * m23, rel=1e-9)
    assert v[("Qr_1", "e")] == pytest.approx(head + 2.545 / 1.85 * m23 + 6.375 / 2.0 * m23, rel=1e-9)
    assert (round(v[("Qr_0", "e")], 3), round(v[("Qr_1", "e")], 3)) == (0.086, 0.238)


def test_qsh_equals_the_hand_figure():
    """Qsh's collector from the cas line at the lane: 1.09 um of 0.6 um Metal1 (0.1998 ohm); the
    lane stack, 16 cuts each of Via1..Via4 (4 x 0.5625) and 4 TopVia1 (0.55); 105.82 um of the
    2.2 um TopMetal1 strap (48.1 sq, 0.8658); the divider stack, 4 TopVia1 (0.55) and 16 each of
    Via4..Via2 (3 x 0.5625); 3.65 um of 0.6 um Metal2 (0.5353); the 1.85 um Metal2 riser 13.23 um
    down (0.6293); 4 Via1 cuts on the strip (2.25): 9.518 ohm.  Its base from the heads' line:
    1.86 um of 0.3 um Metal1 (0.682) and 2.575 um at the strip's 0.24 um (1.180): 1.862 ohm.
    Its emitter: 3.73 um of the 1.85 um Metal2 riser (0.1774), 27.25 um of the 3 um rail,
    Metal1..Metal5 in parallel (0.018333 ohm/sq, 0.1665), and 1.0 um of Metal1 alone in the
    label's window (0.0367): 0.381 ohm."""
    v = wr.values()
    c = (1.09 / 0.6 * M1 + 4 * 9 / 16 + 2.2 / 4 + 105.82 / 2.2 * 0.018 + 2.2 / 4 + 3 * 9 / 16
         + 3.65 / 0.6 * M2 + 13.23 / 1.85 * M2 + 9 / 4)
    b = 1.86 / 0.3 * M1 + 2.575 / 0.24 * M1
    e = 3.73 / 1.85 * M2 + 27.25 / 3.0 * M15 + 1.0 / 3.0 * M1
    assert v[("Qsh", "c")] == pytest.approx(c, rel=1e-9)
    assert v[("Qsh", "b")] == pytest.approx(b, rel=1e-9)
    assert v[("Qsh", "e")] == pytest.approx(e, rel=1e-9)
    assert [round(v[("Qsh", p)], 3) for p in "cbe"] == [9.518, 1.862, 0.381]


def test_q1_emitter_to_its_re_equals_the_hand_figure():
    """Q1's emitter down to its own 116 um RE, for the comparison: the riser, 3.33 um of Metal2
    3.70 wide, 0.0792 ohm; the e1 plate, Metal1 || Metal2 || Metal3 (1 / (1/0.110 + 2/0.088) =
    0.031429 ohm/sq) 6.125 um wide along the 115.96 um head, 18.93 sq, a third of it as the
    current leaves evenly along it, 0.1983 ohm; 3133 Via1 cuts, 0.0029 ohm.  Sum 0.2804 ohm;
    with the cell's 16 Via1 cuts (0.5625 ohm) 0.8429 ohm."""
    q1 = wr.comparisons()[0]
    plate = 115.96 / 6.125 / (1 / 0.110 + 2 / 0.088) / 3
    hand = 3.33 / 3.70 * 0.088 + plate + 9 / 3133
    assert q1.wiring == pytest.approx(hand, rel=1e-9)
    assert q1.wiring == pytest.approx(0.2804, abs=1e-4)
    assert q1.wiring + q1.cell[1].ohms == pytest.approx(0.8429, abs=1e-4)


def test_every_npn_of_sizes_has_one_positive_value_a_pin():
    """Every npn13G2 of sizes.toml, and nothing else, has a C, B and E value."""
    v = wr.values()
    devices = [d for members in add_wire_r.hbt_groups().values() for d, _ in members]
    assert sorted(devices) == sorted(["Q1_0", "Q1_1", "Q1_2", "Q1_3", "Q2_0", "Q2_1", "Q2_2",
                                      "Q2_3", "Qr_0", "Qr_1", "Qsh"])
    assert set(v) == {(d, p) for d in devices for p in "cbe"}
    assert all(0 < ohms < 100 for ohms in v.values())


def test_the_report_groups_name_the_nets_of_sizes():
    """The per-instance table's nets (wire_resistance.GROUPS) are those of sizes.toml."""
    nets = {d: key for key, members in add_wire_r.hbt_groups().items() for d, _ in members}
    for _, names, pins in wr.GROUPS:
        for name in names:
            assert nets[name] == pins, name


@pytest.mark.parametrize("make", [
    lambda: wr.Wire(("Metal1",), 0.0, 1.0),          # no width
    lambda: wr.Wire(("Metal1",), 1.0, 0.0),          # no length
    lambda: wr.Wire(("Metal9",), 1.0, 1.0),          # no such layer
    lambda: wr.Vias("Via1", 0),                      # no cut
    lambda: wr.Vias("Via7", 1),                      # no such via
    lambda: wr.Vias("Via1", 1, 0.0),                 # no share of current
    lambda: wr.Wire(("Metal1",), 1.0, 1.0, 0.0),     # no share of current
])
def test_geometry_without_resistance_fails(make):
    with pytest.raises(wr.WireError):
        make()


def test_geometry_just_inside_gives_ohms():
    assert wr.Wire(("Metal1",), 0.001, 0.001).ohms == pytest.approx(0.110)
    assert wr.Vias("TopVia2", 1).ohms == pytest.approx(1.1)
    assert wr.Vias("Via1", 1425, 2.0).ohms == pytest.approx(18 / 1425)


def test_a_load_on_no_element_fails():
    net = wr.Net("t", "a", [("r", "a", "b", wr.Vias("Via1", 1))], {("Q", "c"): [("z", 1.0)]})
    with pytest.raises(wr.WireError):
        net.solve()


MESH = """.subckt pa_driver_5g RFIN RFOUT LC VDD VSS
X5 e1__label3xt0 VSS VSS rppd l=0.5u w=0.116m b=0 postsim=1
Rw0 e1 e1__label3xn1 1.0
Rw1 e1__label3xn1 e1__label3xt0 2.0
Rw2 e1__label3xn1 e1__label3xt1 3.0
Rw3 c1 c1__label1xn2 5.0
Rpin_Q1_0_e e1__pin_Q1_0_e e1 0.08
.ends pa_driver_5g
"""


def test_mesh_reduces_to_the_hand_figures():
    """Both pins drawing 1 A: Rw0 carries 2 A, 2 V at the inner node, then 2 + 2 = 4 ohm to
    xt0 and 2 + 3 = 5 ohm to xt1.  Each alone: 1 + 2 = 3 and 1 + 3 = 4 ohm.  The c1 resistor
    is not e1's; the pin resistor of add_wire_r.py hangs on e1 and carries nothing."""
    net = wr.mesh(MESH, "e1", ["e1__label3xt0", "e1__label3xt1"])
    assert len(net.elements) == 4
    together = net.solve()
    apart = wr.alone(net)
    assert together[("e1__label3xt0", "")] == pytest.approx(4.0)
    assert together[("e1__label3xt1", "")] == pytest.approx(5.0)
    assert apart[("e1__label3xt0", "")] == pytest.approx(3.0)
    assert apart[("e1__label3xt1", "")] == pytest.approx(4.0)


@pytest.mark.parametrize("text, net, nodes, message", [
    (MESH, "b1", ["b1__label2xt0"], "no resistor of b1"),
    (MESH, "e1", ["e1__label3xt7"], "no element reaches"),
    (MESH, "e1", [], "no node"),
    (MESH.replace("Rw1 e1__label3xn1 e1__label3xt0 2.0", "Rw1 e1__label3xn1 e1__label3xt0 2.0x"), "e1",
     ["e1__label3xt0"], "no value in ohms"),
    (MESH.replace("Rw1 e1__label3xn1 e1__label3xt0 2.0", "Rw1 e1__label3xn1 e1__label3xt0 0"), "e1",
     ["e1__label3xt0"], "0.0 ohm"),
])
def test_mesh_without_a_reduction_fails(text, net, nodes, message):
    with pytest.raises(wr.WireError, match=message):
        wr.mesh(text, net, nodes).solve()


def test_mesh_from_the_command_line(tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(MESH)
    assert wr.main(["--mesh", str(cells), "e1", "e1__label3xt0", "e1__label3xt1"]) == 0
    rows = [l.split() for l in capsys.readouterr().out.splitlines() if not l.startswith("#")]
    assert rows == [["e1__label3xt0", "3.0000", "4.0000"], ["e1__label3xt1", "4.0000", "5.0000"]]
    assert wr.main(["--mesh", str(tmp_path / "none.spice"), "e1", "e1__label3xt0"]) == 1
    assert wr.main(["--mesh", str(cells), "e1"]) == 2


def test_the_doc_holds_the_tables_as_the_script_prints_them():
    assert DOC.read_text().count(wr.report()) == 1, \
        "wire_resistance.md no longer holds the tables of wire_resistance.py"


def test_the_doc_per_instance_table_holds_the_values():
    """The note's table "Per instance" against values(), to its three decimals."""
    rows = {}
    names = {d for members in add_wire_r.hbt_groups().values() for d, _ in members}
    for line in DOC.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[0] in names:
            assert cells[0] not in rows, f"{cells[0]} twice in the doc's tables"
            rows[cells[0]] = [float(c.split()[0]) for c in cells[1:]]
    v = wr.values()
    assert set(rows) == {q for q, _ in v}
    for q, (c, b, e) in rows.items():
        assert (c, b, e) == tuple(round(v[(q, p)], 3) for p in "cbe"), q


# ----------------------------------------------------------------------------- add_wire_r
def test_two_hbts_get_their_resistors_and_nodes():
    out = add_wire_r.add(TWO, "cells.spice", wr.values(), TWO_GROUPS)
    lines = out.splitlines()
    assert "add_wire_r.py" in lines[0]
    assert "X16 c1__pin_Q1_0_c b1__pin_Q1_0_b e1__pin_Q1_0_e VSS npn13g2 nx=2" in lines
    assert "X17 c1__pin_Q1_1_c b1__pin_Q1_1_b e1__pin_Q1_1_e VSS npn13g2 nx=2" in lines
    r = resistors(out)
    assert len(r) == 6
    v = wr.values()
    for q in ("Q1_0", "Q1_1"):
        for pin, net in zip("cbe", ("c1", "b1", "e1")):
            node, joined, ohms = r[f"Rpin_{q}_{pin}"]
            assert (node, joined) == (f"{net}__pin_{q}_{pin}", net)
            assert ohms == pytest.approx(v[(q, pin)], rel=1e-5)
    # the rest untouched, the resistors inside the subcircuit
    assert "Rw9 e1 e1__label3xn326 0.0392518" in lines
    assert lines.index(".ends pa_driver_5g") > max(i for i, l in enumerate(lines) if l.startswith("Rpin_"))


def test_cell_vias_go_on_the_emitters_only():
    base = resistors(add_wire_r.add(TWO, "c", wr.values(), TWO_GROUPS))
    more = resistors(add_wire_r.add(TWO, "c", wr.values(), TWO_GROUPS, {2: 9 / 16}))
    assert more["Rpin_Q1_0_e"][2] == pytest.approx(base["Rpin_Q1_0_e"][2] + 9 / 16, rel=1e-5)
    assert more["Rpin_Q1_0_b"][2] == base["Rpin_Q1_0_b"][2]


def test_the_full_set_against_sizes_toml(tmp_path):
    """The sign-off's HBT lines: twelve single lines and the Qr pair merged (nx=2), 30
    resistors; the pair on two lines, 33."""
    source = tmp_path / "cells.spice"
    target = tmp_path / "out.spice"
    v = wr.values()
    source.write_text(ALL)
    assert add_wire_r.main([str(source), str(target)]) == 0
    out = target.read_text()
    r = resistors(out)
    assert len(r) == 30
    assert "X85 ref__pin_Qr_0_Qr_1_c ref__pin_Qr_0_Qr_1_b er__pin_Qr_0_Qr_1_e VSS npn13g2 nx=2" in out
    assert "XQsh cas__pin_Qsh_c m__pin_Qsh_b VSS__pin_Qsh_e VSS npn13g2 nx=1" in out
    assert "* X85 stands for Qr_0, Qr_1 (nx=2)" in out
    assert r["Rpin_Q2_3_b"][2] == pytest.approx(v[("Q2_3", "b")], rel=1e-5)
    assert r["Rpin_Qsh_e"] == ("VSS__pin_Qsh_e", "VSS", pytest.approx(v[("Qsh", "e")], rel=1e-5))
    source.write_text(ALL_SPLIT)
    assert add_wire_r.main([str(source), str(target)]) == 0
    r = resistors(target.read_text())
    assert len(r) == 33
    assert r["Rpin_Qr_1_c"][2] == pytest.approx(v[("Qr_1", "c")], rel=1e-5)


def test_a_merged_line_gets_the_mean_drop():
    """X85 (nx=2) for Qr_0 and Qr_1, both drawing alike: the merged device draws twice one's
    current, so its resistor is the mean of the two values over 2: (1.1532 + 4.4990) / 4 =
    1.4130 ohm on the collector.  The instances in the other order give the same."""
    v = wr.values()
    for groups in (QR_GROUPS, {key: members[::-1] for key, members in QR_GROUPS.items()}):
        r = resistors(add_wire_r.add(QR, "cells.spice", v, groups))
        assert len(r) == 3
        for pin in "cbe":
            name = "Rpin_" + "_".join(d for d, _ in next(iter(groups.values()))) + f"_{pin}"
            assert r[name][2] == pytest.approx((v[("Qr_0", pin)] + v[("Qr_1", pin)]) / 4, rel=1e-5)
    r = resistors(add_wire_r.add(QR, "cells.spice", v, QR_GROUPS))
    assert r["Rpin_Qr_0_Qr_1_c"][2] == pytest.approx(1.4130, abs=1e-4)
    more = resistors(add_wire_r.add(QR, "c", v, QR_GROUPS, {1: 9 / 8}))
    assert more["Rpin_Qr_0_Qr_1_e"][2] == pytest.approx(r["Rpin_Qr_0_Qr_1_e"][2] + 9 / 8 / 2, rel=1e-5)


def test_lines_in_either_order_get_the_same_resistors():
    """Two single Qr lines, and the group's instances in either order: each line gets one
    instance's values, and the set of resistors is the same but for the names."""
    v = wr.values()
    text = QR.replace("X85 ref ref er VSS npn13g2 nx=2",
                      "X85 ref ref er VSS npn13g2 nx=1\nX86 ref ref er VSS npn13g2 nx=1")
    one = resistors(add_wire_r.add(text, "c", v, QR_GROUPS))
    two = resistors(add_wire_r.add(text, "c", v, {k: m[::-1] for k, m in QR_GROUPS.items()}))
    assert one == two
    assert one["Rpin_Qr_1_c"][2] == pytest.approx(v[("Qr_1", "c")], rel=1e-5)


@pytest.mark.parametrize("text, groups, message", [
    (QR.replace("nx=2", "nx=3"), QR_GROUPS, "nx=3, Qr_0 Nx=1 \\+ Qr_1 Nx=1"),   # one past the pair
    (QR.replace("nx=2", "nx=1"), QR_GROUPS, "1 of 2"),                          # one instance short
    (QR.replace("nx=2", "nx=0"), QR_GROUPS, "not a count"),
    (QR.replace("nx=2", "nx=two"), QR_GROUPS, "not a count"),
    (QR, {("ref", "ref", "er"): [("Qr_0", 1), ("Qr_1", 2)]}, "nx=2, Qr_0 Nx=1 \\+ Qr_1 Nx=2"),
    (QR.replace("nx=2", "nx=3"), {("ref", "ref", "er"): [("Qr_0", 1), ("Qr_1", 2)]}, "unequal"),
    (QR, {("ref", "ref", "er"): [("Qr_0", 1), ("Qr_9", 1)]}, "no wire resistance for Qr_9.c"),
])
def test_bad_merges_fail(text, groups, message):
    with pytest.raises(add_wire_r.AddError, match=message):
        add_wire_r.add(text, "cells.spice", wr.values(), groups)


def test_a_merge_just_inside_passes():
    """Four Q1 lines of sizes.toml's Nx=2 may come as two lines of nx=4 (a merge of two)."""
    text = TWO.replace("X16 c1 b1 e1 VSS npn13g2 nx=2\nX17 c1 b1 e1 VSS npn13g2 nx=2",
                       "X16 c1 b1 e1 VSS npn13g2 nx=4\nX17 c1 b1 e1 VSS npn13g2 nx=4")
    groups = {("c1", "b1", "e1"): [(f"Q1_{i}", 2) for i in range(4)]}
    r = resistors(add_wire_r.add(text, "c", wr.values(), groups))
    assert sorted(r) == sorted(f"Rpin_{q}_{p}" for q in ("Q1_0_Q1_1", "Q1_2_Q1_3") for p in "cbe")


@pytest.mark.parametrize("text, message", [
    (TWO.replace("X17 c1 b1 e1", "X17 b1 c1 e1"), "unknown HBT pin order"),
    (TWO.replace("X17 c1 b1 e1 VSS npn13g2 nx=2\n", ""), "1 of 2"),             # one short
    (TWO.replace("X17", "X17 c1 b1 e1 VSS npn13g2 nx=2\nX18"), "more npn13g2"),  # one over
    (TWO.replace("X17 c1 b1 e1 VSS npn13g2 nx=2", "X17 c1 b1 e1 VSS npn13g2 nx=3"), "nx=3"),
    (TWO.replace("X17 c1 b1 e1 VSS npn13g2 nx=2", "X17 c1 b1 e1 npn13g2 nx=2"), "not as"),
    (TWO.replace("Rw9 e1 e1__label3xn326", "Rw9 e1 c1__pin_Q1_0_c"), "already"),
    (TWO.replace(".subckt pa_driver_5g", ".subckt other"), "'.subckt pa_driver_5g'"),
    (TWO.replace(".ends pa_driver_5g", ""), "no .ends"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(add_wire_r.AddError, match=message):
        add_wire_r.add(text, "cells.spice", wr.values(), TWO_GROUPS)


def test_missing_file_fails_and_writes_nothing(tmp_path, capsys):
    target = tmp_path / "out.spice"
    assert add_wire_r.main([str(tmp_path / "nothing.spice"), str(target)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not target.exists()


@pytest.mark.parametrize("data", [b"\x00\x01 not a netlist\n", b"\xff\xfe\x00garbage"])
def test_garbled_file_fails_and_writes_nothing(tmp_path, data):
    source = tmp_path / "cells.spice"
    source.write_bytes(data)
    target = tmp_path / "out.spice"
    assert add_wire_r.main([str(source), str(target)]) == 1
    assert not target.exists()


def test_sizes_with_no_npn_fails(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text('[[device]]\nname = "R1"\nkind = "rppd"\n')
    with pytest.raises(add_wire_r.AddError, match="no npn13G2"):
        add_wire_r.hbt_groups(sizes)
    with pytest.raises(add_wire_r.AddError, match="missing"):
        add_wire_r.hbt_groups(tmp_path / "none.toml")
