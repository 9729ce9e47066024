"""The layout checks of pa_driver_5g (design/pa_driver_5g/layout/checks: guard_rings, lu_b,
wide_space) on the small drawn cases of tests/cases, each run as KLayout runs it
(klayout -b -r CHECK.py -rd gds=FILE ...): a case just past each limit and just short of it,
unequal values in both orders wherever a check picks a worst, and inputs that cannot be
checked (a missing, garbled or truncated GDS, a top cell that is not there or not unique, a
layer not drawn), which must exit 2.  Two figures are found a second way: the LU.b distance
of a copy of Q2_0 worked by hand from its coordinates, and a space measured by KLayout's own
DRC engine (tests/cases/space.lydrc).  The cases are written by tests/cases/make_cases.py
into build/test_cases before the tests run (the project commits no GDS)."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ROOT / "design" / "pa_driver_5g" / "layout" / "checks"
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
    written = sorted(p.name for p in tmp_path.glob("*.gds"))
    assert written == sorted(p.name for p in CASES.glob("*.gds")) and len(written) >= 40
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
