"""The npn13G2 pin wire resistance of pa_driver_5g: the hand estimate's arithmetic
(layout/wire_resistance.py) against figures worked by hand, and add_wire_r.py, which writes
those values into an extracted netlist: a synthetic netlist gets the right resistors and new
nodes; an unknown pin order, a group one line short or one line over, another Nx, a node name
already taken, a missing or a garbled file each fail."""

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
    y 34.37 to the bar's middle at 36.66): 2.29 / 3.70 = 0.6189 squares x 0.088 ohm/sq =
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


def test_the_doc_holds_the_tables_as_the_script_prints_them():
    assert DOC.read_text().count(wr.report()) == 1, \
        "wire_resistance.md no longer holds the tables of wire_resistance.py"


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
