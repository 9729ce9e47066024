"""The layout checks of pa_driver_5g (design/pa_driver_5g/layout/checks: guard_rings, lu_b,
wide_space, current_density) on the small drawn cases of tests/cases, each run as KLayout runs
it (klayout -b -r CHECK.py -rd gds=FILE ...): a case just past each limit and just short of
it, unequal values in both orders wherever a check picks a worst, and inputs that cannot be
checked (a missing, garbled or truncated GDS, a top cell that is not there or not unique, a
layer not drawn; for current_density also a missing or garbled current file, one at another
corner, a device or terminal the layout does not have, a net that does not add up), which
must exit 2.  Figures found a second way: the LU.b distance of a copy of Q2_0 worked by hand
from its coordinates, a space measured by KLayout's own DRC engine (tests/cases/space.lydrc),
and a wire's current over its width and a via array's current a cut worked by hand.  The
generator of the current file (design/pa_driver_5g/layout/currents.py) is tested on a small
netlist and on captures written here.  The cases are written by tests/cases/make_cases.py
into build/test_cases before the tests run (the project commits no GDS)."""

from __future__ import annotations

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "design" / "pa_driver_5g" / "layout"
CHECKS = LAYOUT / "checks"
SOURCES = ROOT / "tests" / "cases"
CASES = ROOT / "build" / "test_cases"
KLAYOUT = shutil.which("klayout")


def klayout(script, *settings):
    assert KLAYOUT, "klayout is not on PATH: the layout checks run in KLayout"
    args = [KLAYOUT, "-b", "-r", str(script)]
    for setting in settings:
        args += ["-rd", setting]
    done = subprocess.run(args, cwd=ROOT, capture_output=True, text=True, timeout=300,
                          stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout + done.stderr


def run(check, case, *settings):
    gds = case if os.path.isabs(case) else str(CASES / f"{case}.gds")
    return klayout(CHECKS / f"{check}.py", f"gds={gds}", *settings)


def figure(out, name):
    found = re.findall(rf"^{re.escape(name)} = (.+)$", out, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times in:\n{out}"
    return found[0]


def verdict(out):
    last = [line for line in out.splitlines() if line.startswith(("PASS", "FAIL"))]
    assert last, out
    return last[-1]


# ---------------------------------------------------------------- the cases, written afresh
@pytest.fixture(scope="module", autouse=True)
def cases():
    """Every case written by the generator into build/test_cases before the tests."""
    shutil.rmtree(CASES, ignore_errors=True)
    CASES.mkdir(parents=True)
    code, out = klayout(SOURCES / "make_cases.py", f"out={CASES}")
    assert code == 0, out
    return CASES


def test_the_generator_writes_the_same_bytes_twice(tmp_path):
    code, out = klayout(SOURCES / "make_cases.py", f"out={tmp_path}")
    assert code == 0, out
    written = sorted(p.name for p in tmp_path.iterdir())
    assert written == sorted(p.name for p in CASES.iterdir())
    assert len([n for n in written if n.endswith(".gds")]) >= 60
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# ---------------------------------------------------------------- guard_rings
def test_guard_ring_closed_contacted_on_vss_passes():
    code, out = run("guard_rings", "gr_pass")
    assert code == 0, out
    assert "Q1 at (0.000, 0.000): PASS ring closed, contacts left 9, right 9, bottom 9, top 9" in out
    assert figure(out, "guard_rings_failed") == "0"
    assert verdict(out).startswith("PASS guard_rings")


@pytest.mark.parametrize("case, fault", [
    ("gr_left_open", "no contact under Metal1 on the left side (contacts: left 0, right 9"),
    ("gr_top_bare", "no contact under Metal1 on the top side (9 Cont in the ring without "
                    "Metal1 over it)"),
    ("gr_gap", "ring of Activ+pSD open: gap on the top side at x -0.300..0.300, y 4.000"),
    ("gr_no_vss", "no path to VSS from the ring's Metal1"),
    ("gr_no_ring", "no Activ+pSD ring around it (none within 5 um)"),
])
def test_guard_ring_fault_is_named(case, fault):
    code, out = run("guard_rings", case)
    assert code == 1, out
    line = [l for l in out.splitlines() if l.startswith("guard_rings Q1 at (0.000, 0.000): FAIL")]
    assert len(line) == 1 and fault in line[0], out
    assert figure(out, "guard_rings_failed") == "1"
    assert verdict(out).startswith("FAIL guard_rings: 1 of 1 npn13G2")


@pytest.mark.parametrize("case, bad, good", [("gr_two_q2_bad", "Q2", "Q1"),
                                             ("gr_two_q1_bad", "Q1", "Q2")])
def test_guard_rings_name_the_bad_device_in_either_order(case, bad, good):
    code, out = run("guard_rings", case)
    assert code == 1, out
    assert re.search(rf"^guard_rings {bad} at .*: FAIL ring closed; no contact under Metal1 on "
                     r"the bottom side", out, re.M), out
    assert re.search(rf"^guard_rings {good} at .*: PASS", out, re.M), out
    assert figure(out, "guard_rings_devices") == "2"
    assert figure(out, "guard_rings_failed") == "1"


@pytest.mark.parametrize("case, why", [("gr_no_npn", "no shape on TRANS (26/0)"),
                                       ("gr_no_label", "no label VSS in the top cell")])
def test_guard_rings_cannot_run_without_devices_or_vss_label(case, why):
    code, out = run("guard_rings", case)
    assert code == 2, out
    assert verdict(out).startswith("FAIL guard_rings: cannot run") and why in out


# ---------------------------------------------------------------- lu_b
@pytest.mark.parametrize("case, code, um", [
    ("lub_19p9", 0, "19.900"),   # farthest point 19.9 um; its nearest edge is 8 um away
    ("lub_20p1", 1, "20.100"),
    ("lub_uncontacted", 1, "30.000"),  # Activ+pSD 1 um off, without Cont or without Metal1
    ("lub_nwell", 0, "5.000"),   # N+ 40 um off but in an n-well is no N+ of LU.b
    ("lub_no_tie", 1, "inf"),
])
def test_lu_b_figure_and_verdict(case, code, um):
    got, out = run("lu_b", case)
    assert got == code, out
    assert figure(out, "lu_b_um") == um
    assert verdict(out).startswith("PASS LU.b" if code == 0 else "FAIL LU.b")


@pytest.mark.parametrize("case, worst", [("lub_order_a", "(0.500, 20.000) in NB (cell case_NB)"),
                                         ("lub_order_b", "(20.000, 1.500) in NA (cell case_NA)")])
def test_lu_b_takes_the_farther_of_two_in_either_order(case, worst):
    code, out = run("lu_b", case)
    assert code == 0, out
    assert figure(out, "lu_b_um") == "18.000"
    assert figure(out, "lu_b_worst").startswith(worst)


def test_lu_b_farthest_point_inside_the_area():
    """Ties at both ends of a 41 um strip (x 2.5..43.5, y 0.5..1.5; ties end at x 2 and
    begin at x 44): the farthest point is mid-strip, x 23, 21 um from either tie, and no
    vertex; the bisection finds it within 0.005 um."""
    code, out = run("lu_b", "lub_between")
    assert code == 1, out
    assert abs(float(figure(out, "lu_b_um")) - 21.0) <= 0.005
    assert figure(out, "lu_b_worst").startswith("(23.000,")


def test_lu_b_of_q2_0_by_hand():
    """Q2_0 as placed in pa_driver_5g, origin (78.45, 127.24): the PCell's collector strips,
    Activ (-0.925, 0.98; 0.925, 1.28) and (0.925, 0.98; 2.775, 1.28), not under pSD, make one
    N+ area x 77.525..81.225, y 128.22..128.52.  Its Activ+pSD ring has no contact and ties
    nothing.  The lower VSS rail (x 74.3..168.8, top y -0.2) lies under the whole strip, so
    each point of it is y + 0.2 from the rail: 128.52 + 0.2 = 128.72 um at the strip's top.
    lub_npn adds a contacted tie (60..70, 100..110); every N+ point lies above and right of
    its corner (70, 110) and at least 128.42 um from the rail, so the corner decides, and the
    distance to a box, convex, is largest at a vertex, the farthest one (81.225, 128.52):
    sqrt(11.225^2 + 18.52^2) = sqrt(126.000625 + 342.9904) = sqrt(468.991025) = 21.656 um."""
    code, out = run("lu_b", "lub_npn_rail")
    assert code == 1, out
    assert figure(out, "lu_b_um") == "128.720"
    assert figure(out, "lu_b_worst").startswith("(77.525, 128.520) in Q2_0 (cell case_Q2_0)")
    code, out = run("lu_b", "lub_npn")
    assert code == 1, out
    by_hand = math.sqrt(11.225 ** 2 + 18.52 ** 2)
    assert figure(out, "lu_b_um") == f"{by_hand:.3f}" == "21.656"
    assert figure(out, "lu_b_worst") == ("(81.225, 128.520) in Q2_0 (cell case_Q2_0), nearest "
                                         "contacted tie at (70.000, 110.000)")


def test_lu_b_cannot_run_without_activ():
    code, out = run("lu_b", "lub_no_activ")
    assert code == 2, out
    assert "no shape on Activ (1/0)" in verdict(out)


# ---------------------------------------------------------------- wide_space
WIDE = [
    # case, layers, exit, {figure: value}
    ("ws_m1e_under", "Metal1", 1, {"M1.e": "0.210"}),   # M1.e 0.22
    ("ws_m1e_over", "Metal1", 0, {"M1.e": "0.230"}),
    ("ws_m1e_w30", "Metal1", 0, {"M1.e": "none"}),     # 0.30 is not wider than 0.3
    ("ws_m1e_w31", "Metal1", 1, {"M1.e": "0.210"}),
    ("ws_m1e_run099", "Metal1", 0, {"M1.e": "none"}),  # a run of 0.99 is not above 1.0
    ("ws_m1e_run101", "Metal1", 1, {"M1.e": "0.210"}),
    ("ws_m1f_under", "Metal1", 1, {"M1.e": "0.590", "M1.f": "0.590"}),  # M1.f 0.60
    ("ws_m1f_over", "Metal1", 0, {"M1.f": "0.610"}),
    ("ws_m2e_w39", "Metal2", 0, {"M2.e": "none"}),     # 0.39 is not wider than 0.39
    ("ws_m2e_w40", "Metal2", 1, {"M2.e": "0.230"}),
    ("ws_m2e_two_wide", "Metal2", 1, {"M2.e": "0.230"}),  # both lines wide
    ("ws_mne_under", "Metal2,Metal3,Metal4,Metal5", 1,  # Mn.e 0.24 on each layer
     {"M2.e": "0.230", "M3.e": "0.230", "M4.e": "0.230", "M5.e": "0.230"}),
    ("ws_mne_over", "Metal2,Metal3,Metal4,Metal5", 0,
     {"M2.e": "0.250", "M3.e": "0.250", "M4.e": "0.250", "M5.e": "0.250"}),
    ("ws_m4f_under", "Metal4", 1, {"M4.e": "0.590", "M4.f": "0.590"}),  # Mn.f 0.60
    ("ws_m4f_over", "Metal4", 0, {"M4.f": "0.610"}),
    ("ws_m4f_run99", "Metal4", 0, {"M4.e": "0.590", "M4.f": "none"}),
    ("ws_m4f_w10", "Metal4", 0, {"M4.e": "0.590", "M4.f": "none"}),  # 10.0 not wider than 10
    ("ws_tm2_under", "TopMetal2", 1, {"TM2.bR": "4.900"}),  # TM2.bR 5.0
    ("ws_tm2_over", "TopMetal2", 0, {"TM2.bR": "5.100"}),
    ("ws_tm2_run499", "TopMetal2", 0, {"TM2.bR": "none"}),
    ("ws_tm2_w49", "TopMetal2", 0, {"TM2.bR": "none"}),
    ("ws_tm2_ind", "TopMetal2", 0, {"TM2.bR": "none"}),  # not checked within IND
]


@pytest.mark.parametrize("case, layers, code, figures", WIDE, ids=[w[0] for w in WIDE])
def test_wide_space(case, layers, code, figures):
    got, out = run("wide_space", case, f"layers={layers}")
    assert got == code, out
    for rule, value in figures.items():
        assert figure(out, f"{rule}_least_space_um") == value
    assert verdict(out).startswith("PASS wide_space" if code == 0 else "FAIL wide_space")


@pytest.mark.parametrize("case", ["ws_order_a", "ws_order_b"])
def test_wide_space_least_of_two_in_either_order_and_every_place(case):
    """A wide Metal2 line with a neighbour 0.21 um off on one side and 0.23 um on the other,
    the two sides swapped between the cases: the least is 0.21 and both places are listed."""
    code, out = run("wide_space", case, "layers=Metal2")
    assert code == 1, out
    assert figure(out, "M2.e_least_space_um") == "0.210"
    under = re.findall(r"^wide_space M2\.e under 0\.24 um: (\S+) um", out, re.M)
    assert under == ["0.210", "0.230"], out
    assert verdict(out) == "FAIL wide_space: 2 places under the space beside a wide line (M2.e 2)"


@pytest.mark.parametrize("case, layer, run_um, window, rule", [
    ("ws_order_a", "10", "1.0", "1.0", "M2.e"),
    ("ws_order_b", "10", "1.0", "1.0", "M2.e"),
    ("ws_m4f_under", "50", "10.0", "1.6", "M4.f"),
])
def test_wide_space_equals_klayout_drc_engine(case, layer, run_um, window, rule):
    code, out = klayout(SOURCES / "space.lydrc", f"gds={CASES / (case + '.gds')}",
                        f"layer={layer}", f"run={run_um}", f"window={window}")
    assert code == 0, out
    drc = figure(out, "drc_space_um")
    layers = {"10": "Metal2", "50": "Metal4"}[layer]
    code, out = run("wide_space", case, f"layers={layers}")
    assert figure(out, f"{rule}_least_space_um") == drc != "none"


@pytest.mark.parametrize("settings, why", [
    ((), "no shape on Metal1 (8/0)"),  # the default layers, and only Metal2 drawn
    (("layers=Metal9",), "layers=Metal9"),
])
def test_wide_space_cannot_run_without_its_layers(settings, why):
    code, out = run("wide_space", "ws_order_a", *settings)
    assert code == 2, out
    assert verdict(out).startswith("FAIL wide_space: cannot run") and why in verdict(out)


# ---------------------------------------------------------------- current_density
def density(case, currents=None, pins=None, *settings):
    currents = currents or str(CASES / f"{case}_currents.txt")
    pins = pins or str(CASES / f"{case}_pins.tcl")
    return run("current_density", case, f"currents={currents}", f"pins={pins}", *settings)


STRAIGHT = [
    # case, layer, exit, percent of the limit, mA, width um
    ("cd_m1_wide_over", "Metal1", 1, "101.00", "1.0100", "1.000"),    # 1 mA/um
    ("cd_m1_wide_under", "Metal1", 0, "99.00", "0.9900", "1.000"),
    ("cd_m1_narrow_over", "Metal1", 1, "101.00", "0.3636", "0.300"),  # 0.36 mA up to 0.36 um
    ("cd_m1_narrow_under", "Metal1", 0, "99.00", "0.3564", "0.300"),
    ("cd_m2_over", "Metal2", 1, "101.00", "1.0100", "0.500"),         # 2 mA/um
    ("cd_m2_under", "Metal2", 0, "99.00", "0.9900", "0.500"),
    ("cd_tm1_over", "TopMetal1", 1, "101.00", "30.3000", "2.000"),    # 15 mA/um
    ("cd_tm1_under", "TopMetal1", 0, "99.00", "29.7000", "2.000"),
]


@pytest.mark.parametrize("case, layer, code, pct, ma, width", STRAIGHT, ids=[s[0] for s in STRAIGHT])
def test_current_density_straight_wire(case, layer, code, pct, ma, width):
    got, out = density(case)
    assert got == code, out
    assert figure(out, f"{layer}_worst_pct") == pct
    assert figure(out, f"{layer}_worst_ma") == ma
    assert figure(out, f"{layer}_worst_width_um") == width
    assert figure(out, f"{layer}_pieces_over") == ("1" if code else "0")
    assert figure(out, "current_density_over") == ("1" if code else "0")
    assert verdict(out).startswith("PASS current_density" if code == 0 else "FAIL current_density")


def test_current_density_by_hand():
    """cd_m1_wide_over: R1 draws 1.01 mA from VDD through a Metal1 wire 1.0 um wide (y 1.5
    to 2.5), so I / w = 1.01 / 1.0 = 1.01 mA/um against 1 mA/um.  cd_via_over: 2.02 mA crosses
    a row of 5 Via1 cuts, each in the middle of a fifth of a wire 2.5 um wide, the Metal1 below
    and the Metal2 above both 2.5 um wide and uniform across it, so every cut carries
    2.02 / 5 = 0.404 mA against 0.4 mA.  A factor of two either way fails."""
    code, out = density("cd_m1_wide_over")
    assert code == 1, out
    by_hand = 1.01 / 1.0
    assert abs(float(figure(out, "Metal1_worst_ma_per_um")) - by_hand) <= 1e-3 * by_hand
    code, out = density("cd_via_over")
    assert code == 1, out
    by_hand = 2.02 / 5
    assert abs(float(figure(out, "Via1_worst_ma")) - by_hand) <= 1e-3 * by_hand
    assert abs(float(figure(out, "Via1_worst_pct")) - 100 * by_hand / 0.4) <= 0.1


@pytest.mark.parametrize("case, code, pct, over", [("cd_via_over", 1, "101.00", "5"),
                                                    ("cd_via_under", 0, "99.00", "0")])
def test_current_density_via_array(case, code, pct, over):
    got, out = density(case)
    assert got == code, out
    assert figure(out, "Via1_worst_pct") == pct
    assert figure(out, "Via1_cuts_over") == over
    if code:
        assert "current_density Via1 over: net VDD, 5 of 5 cuts over" in out
    assert figure(out, "Metal1_pieces_over") == "0" and figure(out, "Metal2_pieces_over") == "0"


@pytest.mark.parametrize("case, worse, lesser", [("cd_order_a", ("VDD", "1.500..2.500"),
                                                  ("LC", "31.500..32.500")),
                                                 ("cd_order_b", ("LC", "31.500..32.500"),
                                                  ("VDD", "1.500..2.500"))])
def test_current_density_worst_of_two_in_either_order(case, worse, lesser):
    """Two Metal1 wires 1.0 um wide at 1.2 and 1.1 mA: the worse is drawn and listed first
    (a) or second (b).  The worst is 120 % wherever it is, and both are listed, worse first."""
    code, out = density(case)
    assert code == 1, out
    assert figure(out, "Metal1_worst_pct") == "120.00"
    assert re.search(rf"^current_density Metal1 worst: net {worse[0]}, across y -9\.500, "
                     rf"x {re.escape(worse[1])}:", out, re.M), out
    over = re.findall(r"^current_density Metal1 over: net (\S+), x (\S+), .* (\S+) %", out, re.M)
    assert over == [(worse[0], worse[1], "120.0"), (lesser[0], lesser[1], "110.0")], out
    assert figure(out, "Metal1_pieces_over") == "2"


@pytest.mark.parametrize("case, code, figures", [
    ("cd_body_over", 1, {"body_worst_pct": "101.00", "bodies_over": "1"}),      # rppd 1.2 mA/um
    ("cd_body_under", 0, {"body_worst_pct": "99.00", "bodies_over": "0"}),
    ("cd_body_rhigh_over", 1, {"body_worst_pct": "101.00", "bodies_over": "1"}),  # rhigh 0.6
    ("cd_cont_over", 1, {"Cont_worst_pct": "101.00", "Cont_terminals_over": "1"}),  # 0.3 mA
    ("cd_cont_under", 0, {"Cont_worst_pct": "99.00", "Cont_terminals_over": "0"}),
])
def test_current_density_bodies_and_contacts(case, code, figures):
    got, out = density(case)
    assert got == code, out
    for name, value in figures.items():
        assert figure(out, name) == value
    if case.startswith("cd_body"):
        kind = "rhigh" if "rhigh" in case else "rppd"
        assert re.search(rf"^current_density body R1 \({kind}, w 1 um\): .* "
                         rf"{'over' if code else 'within'}$", out, re.M), out


def test_current_density_places_swapped_heads_by_the_labels():
    """R1 is drawn with head 2 on VDD; the current file has head 1 on VDD.  Placed as drawn,
    neither net would add up; the labels tell the way round."""
    code, out = density("cd_swapped")
    assert code == 0, out
    assert "current_density R1: its heads are drawn the other way round" in out
    assert figure(out, "Metal1_worst_ma") == "0.5000"


@pytest.mark.parametrize("case, swapped, strip", [("cd_mos", False, "M1 S1 (net VSS)"),
                                                  ("cd_mos_swapped", True, "M1 S1 (net VDD)")])
def test_current_density_splits_mos_strips_by_their_fingers(case, swapped, strip):
    """An nmos of 3 fingers at 0.6 mA: D0 and S1 serve two fingers, 0.4 mA each over 13
    contacts, 0.0308 mA a contact.  Drawn with its source strips on VDD, the drain's current
    goes onto them, S1 taking two thirds, and the source's onto D0 and D1."""
    code, out = density(case)
    assert code == 0, out
    assert ("current_density M1: its source and drain are drawn the other way round" in out) == swapped
    assert figure(out, "Cont_worst_ma") == f"{0.4 / 13:.4f}"
    assert f"current_density Cont worst: {strip}, 13 contacts" in out
    assert figure(out, "Metal1_worst_ma") == "0.4000"


def test_current_density_notes_what_it_leaves_out():
    code, out = density("cd_m1_wide_under")
    assert code == 0, out
    notes = [line for line in out.splitlines() if line.startswith("note:")]
    assert len(notes) == 3 and "DC only" in notes[0] and "below Metal1" in notes[1]


@pytest.mark.parametrize("case, currents, why", [
    ("cd_inputs", "no_such_file.txt", "no such file"),
    ("cd_inputs", "cd_inputs_garbled_currents.txt", "line 6 does not parse: 'R1 2 VSS -0.5 mA'"),
    ("cd_inputs", "cd_inputs_corner_currents.txt", "not fast, 85 C, 1.575 V"),
    ("cd_inputs", "cd_inputs_device_currents.txt", "device R2 of the current file is not in "
                                                   "the layout"),
    ("cd_inputs", "cd_inputs_terminal_currents.txt", "terminal 3 of R1"),
    ("cd_inputs", "cd_inputs_kcl_currents.txt", "net VSS does not add up"),
    ("cd_unlisted", "cd_unlisted_currents.txt", "device R2 (rppd) has no current for 1, 2"),
    ("cd_mos_swapped", "cd_mos_gate_currents.txt", "terminal G0 of M1 (nmos, current file) is "
                                                   "no terminal"),
    ("cd_stranger", "cd_stranger_currents.txt", "the instance of case_X1 holds Cont but is no "
                                                "device of the pins file"),
    ("no_such_file", "cd_inputs_currents.txt", "no such file"),
    ("garbled", "cd_inputs_currents.txt", "could not be read as a layout"),
    ("truncated", "cd_inputs_currents.txt", "could not be read as a layout"),
])
def test_current_density_cannot_run(case, currents, why):
    pins = CASES / (f"{case}_pins.tcl" if case.startswith(("cd_unlisted", "cd_mos", "cd_stranger"))
                    else "cd_inputs_pins.tcl")
    code, out = density(case, str(CASES / currents), str(pins))
    assert code == 2, out
    assert verdict(out).startswith("FAIL current_density: cannot run") and why in verdict(out), out


def test_current_density_inputs_case_itself_passes():
    code, out = density("cd_inputs", None, None)
    assert code == 0, out


@pytest.mark.parametrize("settings, why", [
    ((), "no current file given"),
    (("currents=CURRENTS", "pins=no_such_pins.tcl"), "pins file no_such_pins.tcl: no such file"),
    (("currents=CURRENTS", "pins=PINS", "mesh=fine"), "mesh=fine"),
    (("currents=CURRENTS", "pins=PINS", "python=no_such_python"), "no Python at no_such_python"),
])
def test_current_density_cannot_run_without_its_settings(settings, why):
    given = [s.replace("CURRENTS", str(CASES / "cd_inputs_currents.txt"))
             .replace("PINS", str(CASES / "cd_inputs_pins.tcl")) for s in settings]
    code, out = run("current_density", "cd_inputs", *given)
    assert code == 2, out
    assert why in verdict(out), out


# ---------------------------------------------------------------- the current file's generator
def load_currents():
    spec = importlib.util.spec_from_file_location("currents", LAYOUT / "currents.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["currents"] = module  # dataclasses look their module up
    spec.loader.exec_module(module)
    return module


currents = load_currents()


def test_currents_run_the_p1db_benchs_step_settle_and_window():
    """The generator's transient copies the bench's driven drives: its step, its 15 ns settle
    and its window of 10 periods of 5 GHz (2 ns)."""
    bench = (ROOT / "design" / "pa_driver_5g" / "benches" / "p1db.sp").read_text()
    step_ps = round(currents.STEP_S * 1e12, 6)
    assert f"  tran {step_ps:g}p $&stop $&settle\n" in bench
    assert f"    let settle = {round(currents.SETTLE_S * 1e9, 6):g}n\n" in bench
    assert "  let stop = settle + 2n\n" in bench
    assert currents.PERIODS / currents.F0_HZ == pytest.approx(2e-9, rel=1e-12)
    assert "set f0 = 5e9\n" in bench and currents.F0_HZ == 5e9

NETLIST = """* a test cell
.subckt pa_driver_5g RFIN RFOUT LC VDD VSS
XQ1 LC b1 VSS VSS npn13G2 Nx=2
XRB VDD b1 VSS rppd w=8e-6 l=0.84e-6 m=1 b=0
XMP1 b1 pg VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XC1 RFIN b1 cap_cmim w=10e-6 l=10e-6 m=1
.ends
"""


def capture(path, columns, values, garble=None):
    """A window of 10 periods of 5 GHz on the generator's grid, both ends written, each column
    constant; `garble` replaces one value of row 7."""
    rows = ["time " + " ".join(columns)]
    samples = round(currents.PERIODS / currents.F0_HZ / currents.STEP_S) + 1
    for k in range(samples):
        words = [f"{15e-9 + currents.STEP_S * k:.10e}"] + [f"{v:.10e}" for v in values]
        if garble and k == 7:
            words[1] = garble
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")


def test_generator_probes_every_pin_and_splits_the_strips():
    cell, pins, found = currents.probed(NETLIST)
    assert len(pins) == 4 + 3 + 4 + 2
    assert "vp_q1_0 LC p_q1_0 0" in cell and "XQ1 p_q1_0 p_q1_1 p_q1_2 p_q1_3 npn13G2 nx=2" in cell
    strips = [(t.device, t.terminal, t.net, t.share) for t in found if t.device == "MP1"]
    assert strips == [("MP1", "D0", "b1", 1.0), ("MP1", "S0", "VDD", 0.5), ("MP1", "S1", "VDD", 0.5)]
    assert [t.terminal for t in found if t.device == "Q1"] == ["C", "B", "E"]
    assert [t.terminal for t in found if t.device == "RB"] == ["1", "2"]
    assert not [t for t in found if t.device == "C1"]
    assert currents.strips(3) == [("S0", 1), ("D0", 2), ("S1", 2), ("D1", 1)]


def balanced(pins):
    """Pin currents of NETLIST that add up: Q1 takes 3 mA at C and 30 uA at B from b1; RB
    gives 20 uA and MP1 10 uA into b1; the capacitor and the substrate carry nothing."""
    amps = {("Q1", 0): 3e-3, ("Q1", 1): 3e-5, ("Q1", 2): -3.03e-3, ("RB", 0): 2e-5,
            ("RB", 1): -2e-5, ("MP1", 0): -1e-5, ("MP1", 2): 1e-5}
    out, seen = {}, {}
    for pin in pins:
        k = seen.get(pin.device, 0)
        seen[pin.device] = k + 1
        out[pin.column] = amps.get((pin.device, k), 0.0)
    out.update({"isupply": -(3e-3 + 3e-5), "itank": -3e-3, "isource": 0.0, "iload": 0.0})
    return out


def test_generator_file_reads_back_in_the_check(tmp_path):
    cell, pins, found = currents.probed(NETLIST)
    amps, ports, rows = currents.currents(pins, found, balanced(pins))
    assert ports["VDD"] == pytest.approx(3e-5) and ports["VSS"] == pytest.approx(-3.03e-3)
    assert dict(((t.device, t.terminal), a) for t, a in amps)[("MP1", "S0")] == pytest.approx(5e-6)
    text = currents.text(amps, ports, rows, -7.5, tmp_path / "run.sp", tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("# Terminal currents of pa_driver_5g at the P1dB drive: written by "
                               "design/pa_driver_5g/layout/currents.py")
    assert lines[2] == "# corner: fast, 85 C, 1.575 V"
    assert lines[3].startswith("# drive: -7.5000 dBm")
    assert "RB 1 VDD 2.000000e-05" in lines and "port VDD 3.000000e-05" in lines
    # the check takes the generator's form: R1 of cd_m1_wide_under at 0.99 mA, as the generator writes it
    r1 = [currents.Terminal("R1", "1", "VDD", "x", 1.0), currents.Terminal("R1", "2", "VSS", "x", 1.0)]
    written = currents.text([(r1[0], 0.99e-3), (r1[1], -0.99e-3)], {"VDD": 0.99e-3, "VSS": -0.99e-3,
                            "LC": 0.0, "RFIN": 0.0, "RFOUT": 0.0}, [("VDD", 0.0, 1e-6)], -7.5,
                            tmp_path / "run.sp", tmp_path)
    (tmp_path / "currents.txt").write_text(written)
    code, out = density("cd_m1_wide_under", str(tmp_path / "currents.txt"))
    assert code == 0, out
    assert figure(out, "Metal1_worst_pct") == "99.00"


def test_generator_refuses_a_net_that_does_not_add_up():
    cell, pins, found = currents.probed(NETLIST)
    means = balanced(pins)
    rb = [p.column for p in pins if p.device == "RB"]
    means[rb[0]] += 5e-6  # RB's head 1 draws 5 uA more than head 2 gives
    with pytest.raises(currents.CurrentsError, match="net VDD does not add up"):
        currents.currents(pins, found, means)


def test_generator_refuses_a_dc_net_off_by_more_than_its_tolerance():
    """Every pin adds up, but 2 uA runs from RFIN through the capacitor into b1 and RB gives
    2 uA less: the DC terminals of b1 and RFIN alone are 2 uA off, over the 1 uA allowed."""
    cell, pins, found = currents.probed(NETLIST)
    means = balanced(pins)
    cap = [p.column for p in pins if p.device == "C1"]
    rb = [p.column for p in pins if p.device == "RB"]
    means[cap[0]] += 2e-6
    means[cap[1]] -= 2e-6
    means[rb[0]] -= 2e-6
    means[rb[1]] += 2e-6
    means["isupply"] += 2e-6
    means["isource"] -= 2e-6
    currents.kcl([(p.net, means[p.column]) for p in pins], currents.port_currents(means), 1e-9, 1e-6)
    with pytest.raises(currents.CurrentsError, match=r"does not add up: .* \(2 net\(s\) over\)"):
        currents.currents(pins, found, means)


def test_generator_refuses_a_capture_with_a_garbled_line(tmp_path):
    columns = ["i0", "i1"]
    capture(tmp_path / "good", columns, [1e-3, -1e-3])
    assert currents.means(tmp_path / "good", columns) == {"i0": pytest.approx(1e-3),
                                                         "i1": pytest.approx(-1e-3)}
    capture(tmp_path / "bad", columns, [1e-3, -1e-3], garble="1.0e-3mA")
    with pytest.raises(currents.CurrentsError, match="line 9 does not parse"):
        currents.means(tmp_path / "bad", columns)
    with pytest.raises(currents.CurrentsError, match="no column 'i2'"):
        currents.means(tmp_path / "good", columns + ["i2"])
    with pytest.raises(currents.CurrentsError, match="cannot be read"):
        currents.means(tmp_path / "missing", columns)


@pytest.mark.parametrize("printed, why", [
    ("p1db fast temp=85.0 vdd=1.575: gain_ss_db=14.3, op1db_dbm=5.4\n", "no ip1db_dbm"),
    ("p1db fast temp=85.0 vdd=1.575: ip1db_dbm=-7.9x, idd_ma=13.6\n", "is no number"),
    ("SIGNOFF ERROR: no bench p1db\n", "printed no figure line"),
])
def test_generator_refuses_a_sign_off_run_without_its_figure(monkeypatch, tmp_path, printed, why):
    def fake(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, stdout=printed, stderr="")
    monkeypatch.setattr(currents.subprocess, "run", fake)
    with pytest.raises(currents.CurrentsError, match=why):
        currents.sim_drive(tmp_path)


# ---------------------------------------------------------------- inputs that cannot be checked
CHECK_NAMES = ["guard_rings", "lu_b", "wide_space"]


@pytest.mark.parametrize("check", CHECK_NAMES)
@pytest.mark.parametrize("case, settings, why", [
    ("no_such_file", (), "no such file"),
    ("garbled", (), "could not be read as a layout"),
    ("truncated", (), "could not be read as a layout"),
    ("lub_19p9", ("top=no_such_cell",), "has no cell no_such_cell"),
    ("two_tops", (), "2 top cells"),
])
def test_input_that_cannot_be_checked_fails(check, case, settings, why):
    code, out = run(check, case, *settings)
    assert code == 2, out
    assert verdict(out).startswith(f"FAIL {check}: cannot run") and why in out


@pytest.mark.parametrize("check", CHECK_NAMES)
def test_no_gds_given_fails(check):
    code, out = klayout(CHECKS / f"{check}.py")
    assert code == 2, out
    assert "no GDS given" in verdict(out)


def test_top_cell_given_picks_one_of_two():
    code, out = run("lu_b", "two_tops", "top=case")
    assert code == 0, out
    assert figure(out, "lu_b_um") == "5.000"
