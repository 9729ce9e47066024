"""The npn13G2 pin wire resistance of pa_driver_5g: the hand estimate's arithmetic
(layout/wire_resistance.py) against figures worked by hand, its reduction of Magic's resistor
mesh on a small synthetic mesh, and add_wire_r.py, which writes those values into an
extracted netlist: a synthetic netlist gets the right resistors and new nodes; an unknown pin
order, a group one line short or one line over, another Nx, a node name already taken, a
missing or a garbled file each fail."""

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

ALL = """* The cells of bench sparam
.subckt pa_driver_5g RFIN RFOUT LC VDD VSS
X16 c1 b1 e1 VSS npn13g2 nx=2
X17 c1 b1 e1 VSS npn13g2 nx=2
X18 c1 b1 e1 VSS npn13g2 nx=2
X19 c1 b1 e1 VSS npn13g2 nx=2
XQr ref ref er VSS npn13g2 nx=1
X21 LC cas c1 VSS npn13g2 nx=2
X22 LC cas c1 VSS npn13g2 nx=2
X23 LC cas c1 VSS npn13g2 nx=2
X24 LC cas c1 VSS npn13g2 nx=2
.ends pa_driver_5g
"""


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
    """Q2 bases on the cas line, all four drawing 1 A: the 0.5 um of 0.6 um Metal1 from the
    label to Q2_3 carries 4 A, 0.833 sq x 0.110 = 0.0917 ohm, so Q2_3 sees 4 x 0.0917 = 0.367
    ohm.  Each further step is a 3.8 um strip and 6.75 um of Metal1, both 0.24 um high,
    (15.83 + 28.13) sq x 0.110 = 4.835 ohm, carrying 3, 2 and 1 A: Q2_0 sees
    0.367 + (3 + 2 + 1) x 4.835 = 29.38 ohm."""
    v = wr.values()
    step = (3.8 + 6.75) / 0.24 * 0.110
    first = 4 * 0.5 / 0.6 * 0.110
    assert v[("Q2_3", "b")] == pytest.approx(first, rel=1e-9)
    assert v[("Q2_0", "b")] == pytest.approx(first + 6 * step, rel=1e-9)
    assert v[("Q2_0", "b")] == pytest.approx(29.38, abs=0.01)


def test_lc_collector_equals_the_hand_figure():
    """Q2_3's collector to the LC label, all four drawing 1 A: its own stack, 9 Via1 cuts
    (1.000 ohm), 48 cuts each of Via2..Via4 (3 x 9 / 48 = 0.5625 ohm) and 9 TopVia1 cuts
    (2.2 / 9 = 0.2444 ohm), 1.8069 ohm; then the bus, TopMetal1 || TopMetal2 (0.018 || 0.011 =
    0.006828 ohm/sq) 4.0 um wide, from the stack's middle at x 111.025 to the label over Cout
    at 147.88: 36.855 / 4.0 = 9.214 sq, 0.06291 ohm, carrying 4 A.  1.8069 + 4 x 0.06291 =
    2.0586 ohm."""
    stack = 9 / 9 + 3 * 9 / 48 + 2.2 / 9
    bus = (147.88 - 111.025) / 4.0 / (1 / 0.018 + 1 / 0.011)
    assert wr.values()[("Q2_3", "c")] == pytest.approx(stack + 4 * bus, rel=1e-9)
    assert wr.values()[("Q2_3", "c")] == pytest.approx(2.0586, abs=1e-4)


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


def test_every_pin_has_one_positive_value():
    v = wr.values()
    pins = {(f"Q{g}_{i}", p) for g in (1, 2) for i in range(4) for p in "cbe"}
    pins |= {("Qr", p) for p in "cbe"}
    assert set(v) == pins
    assert all(0 < ohms < 100 for ohms in v.values())


@pytest.mark.parametrize("make", [
    lambda: wr.Wire(("Metal1",), 0.0, 1.0),          # no width
    lambda: wr.Wire(("Metal1",), 1.0, 0.0),          # no length
    lambda: wr.Wire(("Metal9",), 1.0, 1.0),          # no such layer
    lambda: wr.Vias("Via1", 0),                      # no cut
    lambda: wr.Vias("Via7", 1),                      # no such via
])
def test_geometry_without_resistance_fails(make):
    with pytest.raises(wr.WireError):
        make()


def test_geometry_just_inside_gives_ohms():
    assert wr.Wire(("Metal1",), 0.001, 0.001).ohms == pytest.approx(0.110)
    assert wr.Vias("TopVia2", 1).ohms == pytest.approx(1.1)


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
    for line in DOC.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[0] in {f"Q{g}_{i}" for g in (1, 2) for i in range(4)} | {"Qr"}:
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
    source = tmp_path / "cells.spice"
    source.write_text(ALL)
    target = tmp_path / "out.spice"
    assert add_wire_r.main([str(source), str(target)]) == 0
    out = target.read_text()
    r = resistors(out)
    assert len(r) == 27
    assert "XQr ref__pin_Qr_c ref__pin_Qr_b er__pin_Qr_e VSS npn13g2 nx=1" in out
    assert r["Rpin_Q2_3_b"][2] == pytest.approx(wr.values()[("Q2_3", "b")], rel=1e-5)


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
