"""The npn13G2 device tables (*Goulan: architecture*, section 4.2; design review R4): the
generator's own pieces on worked cases, the committed tables against hand calculations from
the kit's model card, fT against a direct h21 simulation, and one corner regenerated and
held to the committed table.

Model card figures (the kit's npn13G2 VBIC card, per instance with Nx emitters, s = Nx/4):
cje = 8.418 fF s^0.975, cbeo = 0.800 fF s^0.975, pe = 0.92, me = 0.12 (B-E);
cjc = 1.53 fF s, cbco = 2.36 fF s, cjep = 3.56 fF s, pc = 0.558, mc = 0.12 (B-C);
cjcp = 4.56 fF s^0.8, ps = 0.46, ms = 0.23 (C-S); nf = 1.018; re = 7.13 ohm / s;
tf = 0.208 ps. V_T = k 300.15 K / q = 25.865 mV.
"""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from goulan import devices, tables
from goulan.ngspice import RunError, run_deck

ROOT = Path(__file__).resolve().parents[1]
TABLES = {c: ROOT / "tables" / f"npn13g2_{c}.csv" for c in tables.CORNERS}
VT = 1.380649e-23 * 300.15 / 1.602176634e-19


def rows(path):
    """The data rows of a table as dicts of floats."""
    lines = [l for l in Path(path).read_text().splitlines() if not l.startswith("#")]
    names = lines[0].split(",")
    return [dict(zip(names, map(float, l.split(",")))) for l in lines[1:]]


def row(corner, nx, vce, k):
    """Row k (0 = the lowest current) of the curve (nx, vce)."""
    curve = [r for r in rows(TABLES[corner]) if r["nx"] == nx and r["vce_v"] == vce]
    return curve[k]


def dep(c0, v_rev, p, m):
    """Depletion capacitance at a reverse voltage v_rev (negative: forward)."""
    return c0 * (1 + v_rev / p) ** (-m)


# -- the grid and the deck --------------------------------------------------------------

def test_grid_from_0_1_to_3_ma_an_emitter_and_one_step_beyond():
    """47.619 mA/um2 = 3 mA / 0.063 um2; log10(476.19) = 2.678 decades in 43 steps (16.06 a
    decade); the 45th point, 54.96 mA/um2, is the one beyond."""
    jc = tables.jc_grid()
    assert jc[0] == pytest.approx(0.1, rel=1e-12)
    assert jc[-2] == pytest.approx(3 / 0.063, rel=1e-12)
    assert len(jc) == 45
    assert np.log10(jc[1] / jc[0]) <= 1 / 16
    assert [tables.in_range(i, 4) for i in tables.ic_grid(4)[-2:]] == [True, False]
    assert tables.ic_grid(4)[-2] == pytest.approx(12e-3, rel=1e-12)


def test_deck_fields_filled_and_refused():
    deck = tables.deck("typ", 4)
    assert "Nx=4" in deck and ".lib cornerHBT.lib hbt_typ" in deck
    assert not re.search(r"\{\w+\}", deck)
    with pytest.raises(RunError, match="no field"):
        tables.fill("x {a}\n", b=1)
    with pytest.raises(RunError, match="not filled in"):
        tables.fill("x {a} {b}\n", a=1)
    with pytest.raises(ValueError, match="corner"):
        tables.deck("nokit", 4)
    with pytest.raises(ValueError, match="nx"):
        tables.deck("typ", 3)


# -- fT from |h21| ----------------------------------------------------------------------

FREQS = tables.AC_FREQS


def single_pole(beta0, ft):
    """h21 of a single pole: beta0 / (1 + j f beta0 / fT)."""
    return beta0 / (1 + 1j * FREQS * beta0 / ft)


@pytest.mark.parametrize("ft", [8e9, 100e9, 350e9])
def test_ft_of_a_single_pole(ft):
    """f |h21| = fT x / sqrt(1 + x^2), x = f beta0 / fT: the slope nears -1 as x grows, so
    the pick is the top candidate (|h21| >= 2, x >= 250 with beta0 500): fT within
    1/(2 x 250^2) = 8e-6. At 700 GHz the last frequency with a next one, 63 GHz, has |h21|
    11 (x 45): 2.5e-4. A factor of 2 in fT is seen."""
    assert tables.pick_ft(FREQS, single_pole(500, ft)) == pytest.approx(ft, rel=5e-4)
    assert tables.pick_ft(FREQS, single_pole(500, 2 * ft)) == pytest.approx(2 * ft, rel=5e-4)


def test_ft_without_a_20_db_region_fails():
    """A flat |h21| of 50, and one under 2 everywhere (beta 1.5, saturated), have no fT."""
    with pytest.raises(RunError, match="no 20 dB/decade"):
        tables.pick_ft(FREQS, np.full(FREQS.size, 50.0))
    with pytest.raises(RunError, match="no 20 dB/decade"):
        tables.pick_ft(FREQS, single_pole(1.5, 1e10))


def power_law(slope):
    """|h21| = 4 (f / 10 GHz)^slope: f |h21| moves by 10^(0.2 (1 + slope)) a step."""
    return 4 * (FREQS / 1e10) ** slope


def test_ft_slope_just_inside_and_just_past_its_limit():
    """Slope -0.91 (9 % off -1) everywhere: f |h21| moves 4.2 % a step, every frequency is a
    candidate and the lowest is taken, 100 MHz, where |h21| = 4 x 100^0.91 = 262.4:
    fT 26.24 GHz. Slope -0.89 (11 % off, 4.7 % a step) leaves no candidate."""
    assert tables.pick_ft(FREQS, power_law(-0.91)) == pytest.approx(1e8 * 4 * 100**0.91, rel=1e-9)
    with pytest.raises(RunError, match="no 20 dB/decade"):
        tables.pick_ft(FREQS, power_law(-0.89))


def test_ft_picks_the_slope_nearest_minus_one_in_either_order():
    """Two stretches of 20 dB/decade, one bent by 8 % of slope, one by 2 %: the pick is in
    the straighter stretch, whichever comes first in frequency. |h21| = 400 / (f / 1 GHz)^s
    with s = 0.92 below 1 GHz and 0.98 above gives fT from the 0.98 stretch, and the other
    order (0.98 below, 0.92 above) from the 0.98 stretch too."""
    f = FREQS / 1e9
    for lo, hi in ((0.92, 0.98), (0.98, 0.92)):
        h = np.where(f < 1, 400 * f ** -lo, 400 * f ** -hi)
        slope = np.diff(np.log10(h)) / np.diff(np.log10(FREQS))
        straight = [FREQS[k] * h[k] for k in range(slope.size) if abs(slope[k] + 0.98) < 1e-9]
        bent = [FREQS[k] * h[k] for k in range(slope.size) if abs(slope[k] + 0.92) < 1e-9]
        ft = tables.pick_ft(FREQS, h)
        assert min(abs(ft / p - 1) for p in straight) < 1e-12
        assert min(abs(ft / p - 1) for p in bent) > 1e-3


def test_ft_refuses_unequal_lengths():
    with pytest.raises(RunError):
        tables.pick_ft(FREQS[:-1], single_pole(500, 1e11))


# -- the knee ---------------------------------------------------------------------------

VCE = np.round(np.arange(101) * 0.01, 2)


def test_knee_of_a_piecewise_linear_curve():
    """Ic rises linearly from 0 at 0 V to 1 mA at 0.3 V, then stays: 90 % at 0.27 V."""
    ic = np.minimum(VCE / 0.3, 1.0) * 1e-3
    assert tables.knee(VCE, ic) == pytest.approx(0.27, abs=1e-12)


def test_knee_takes_the_first_crossing_from_1_v_down():
    """A dip to 0.8 mA between 0.5 and 0.6 V on top of the ramp: coming down from 1 V the
    curve first falls under 0.9 mA at 0.6 -> 0.59 V (linear: 0.595 V), not at 0.27 V."""
    ic = np.minimum(VCE / 0.3, 1.0) * 1e-3
    ic[(VCE > 0.5) & (VCE < 0.6)] = 0.8e-3
    assert tables.knee(VCE, ic) == pytest.approx(0.595, abs=1e-12)


def test_knee_without_a_crossing_fails():
    with pytest.raises(RunError, match="never falls"):
        tables.knee(VCE, np.full(VCE.size, 1e-3))


# -- reading ngspice's files ------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("1 2 3\n4 5\n", "2 numbers where 3 belong"),
    ("1 2 3\n4 5 x6\n", "not a number"),
    ("1 2 3\n4 5 nan\n", "where 3 belong"),
    ("1 2 3\n", "1 lines where 2 belong"),
    ("1 2 3\n4 5 6\n7 8 9\n", "3 lines where 2 belong"),
    ("", "0 lines where 2 belong"),
])
def test_read_columns_refuses(tmp_path, text, message):
    path = tmp_path / "x.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RunError, match=message):
        tables.read_columns(path, 3, 2)


def test_read_columns_reads(tmp_path):
    (tmp_path / "x.dat").write_text(" 1.0e+00  2.5e-03 \n-3 4\n")
    assert tables.read_columns(tmp_path / "x.dat", 2, 2).tolist() == [[1.0, 2.5e-3], [-3, 4]]


# -- the committed tables against the model card ----------------------------------------

def test_committed_tables_read():
    for path in TABLES.values():
        t = devices.read_table(path)
        assert t.nxs == tables.NX
        assert t.vces(4) == tables.VCE


@pytest.mark.parametrize("nx", tables.NX)
def test_gm_at_low_current_against_ic_over_nf_vt(nx):
    """typ, VCE 1.0 V, 0.1 mA/um2: gm = Ic/(nf V_T) / (1 + re Ic/(nf V_T)), re = 7.13 ohm x 4/Nx;
    held within 1.5 % (the reverse Early term of the card lowers gm a further 0.6 %)."""
    r = row("typ", nx, 1.0, 0)
    gm0 = r["ic_ma"] * 1e-3 / (1.018 * VT)
    gm = gm0 / (1 + gm0 * 7.13 * 4 / nx)
    assert r["gm_ms"] * 1e-3 == pytest.approx(gm, rel=0.015)


@pytest.mark.parametrize("nx", tables.NX)
def test_capacitances_at_low_current_against_the_model_card(nx):
    """typ, VCE 1.0 V, 0.1 mA/um2 (VBE 0.714 V, VBC -0.286 V, VCS 1.0 V), s = Nx/4:
    Cbe = cbeo + cje (1 - VBE/pe)^-me + tf gm (Nx 1: 0.207 + 2.607 + 0.049 = 2.863 fF);
    Cbc = cbco + (cjc + cjep)(1 + 0.286/pc)^-mc (Nx 1: 0.590 + 1.210 = 1.800 fF);
    Ccs = cjcp (1 + 1.0/ps)^-ms (Nx 1: 1.504 x 0.767 = 1.154 fF). Each within 1 %;
    a swapped y12 in Cbe would move it by 2 Cbc (over 100 %)."""
    r = row("typ", nx, 1.0, 0)
    s = nx / 4
    vbe, vbc = r["vbe_v"], r["vbe_v"] - 1.0
    cbe = 0.800 * s**0.975 + dep(8.418 * s**0.975, -vbe, 0.92, 0.12) + 0.208e-12 * r["gm_ms"] * 1e-3 * 1e15
    cbc = 2.36 * s + dep((1.53 + 3.56) * s, -vbc, 0.558, 0.12)
    ccs = dep(4.56 * s**0.8, 1.0, 0.46, 0.23)
    assert r["cbe_ff"] == pytest.approx(cbe, rel=0.01)
    assert r["cbc_ff"] == pytest.approx(cbc, rel=0.01)
    assert r["ccs_ff"] == pytest.approx(ccs, rel=0.01)


def test_capacitance_scales_with_nx_as_the_card():
    """Cbe(Nx)/Cbe(1) at low current against the card's (Nx)^0.975, within 1 %."""
    c1 = row("typ", 1, 1.0, 0)["cbe_ff"]
    for nx in tables.NX[1:]:
        assert row("typ", nx, 1.0, 0)["cbe_ff"] / c1 == pytest.approx(nx**0.975, rel=0.01)


@pytest.mark.parametrize("corner", tables.CORNERS)
@pytest.mark.parametrize("nx", tables.NX)
def test_peak_ft_density_at_1_v_as_the_design_review_measured(corner, nx):
    """Design review R4: fT peaks at 28 to 44 mA/um2 (VCE 0.5 to 1.5 V); at VCE = 1 V the
    peak lies between them, at every corner and Nx."""
    jc, ft = devices.read_table(TABLES[corner]).peak_ft(nx, 1.0)
    assert 28 <= jc <= 44
    assert 200 < ft < 500


def test_knee_as_the_design_review_measured():
    """Design review R4, typ: the knee by the 90 % definition is 0.10 V at 2.2 mA/um2 and
    0.42 V at 23 mA/um2; the table's self-heated knee of Nx 1 within 0.03 V of each."""
    t = devices.read_table(TABLES["typ"])
    for jc, v in ((2.2, 0.10), (23, 0.42)):
        assert t.at("vknee_v", 1, 1.0, jc) == pytest.approx(v, abs=0.03)
    assert t.knee(1, 2.2) == (0.4, True)


def test_knee_self_heated_grows_with_nx_isothermal_does_not():
    """typ, 23.25 mA/um2 (the grid's 39th current): the self-heated knee rises with Nx, as
    the temperature rise at VCE = 1 V does (rth scales as (4/Nx)^0.9, the power as Nx); the
    isothermal knee is the same for every Nx within 5 mV and lies under the self-heated one.
    Without self-heating the kit's card gives 0.222 V there at Nx 1 and 10 (a run of the
    knee sweep with selft = 0), which the isothermal knee, 3 K to 17 K warmer, meets within
    10 mV."""
    k = 38
    heated = [row("typ", nx, 1.0, k)["vknee_v"] for nx in tables.NX]
    iso = [row("typ", nx, 1.0, k)["vknee_iso_v"] for nx in tables.NX]
    assert heated == sorted(heated) and heated[-1] - heated[0] > 0.1
    assert max(iso) - min(iso) < 0.005
    assert all(i < h for i, h in zip(iso, heated))
    assert iso[0] == pytest.approx(0.222, abs=0.01)


# -- fT against a direct h21 simulation -------------------------------------------------

H21_DECK = """\
* npn13G2 h21 by an AC current into the base, collector at AC ground (test deck)
.lib cornerHBT.lib hbt_typ
Vb bx 0 DC {vbe}
Lb bx b 1
Ib 0 b DC 0 AC 1
Vc c 0 DC 1.0
XQ c b 0 0 npn13G2 Nx=2
.control
op
let ic_ma = -i(vc) * 1000
print ic_ma
ac lin 1 {f1} {f1}
let h21_f1 = mag(-i(vc))
print h21_f1
ac lin 1 {f2} {f2}
let h21_f2 = mag(-i(vc))
print h21_f2
.endc
.end
"""


def test_ft_against_a_direct_h21_simulation(tmp_path):
    """typ, Nx 2, VCE 1.0 V, the grid's 31st current (7.38 mA/um2): the base is biased at the
    table's VBE through 1 H and driven by a 1 A AC current, the collector held at 1.0 V, so
    h21 = ic/ib directly (no Y parameters). f |h21| at fT/20 and at fT/10 (|h21| near 20
    and 10) equals the table's fT within 1 %, and the current equals the table's within
    0.1 %."""
    r = row("typ", 2, 1.0, 30)
    ft = r["ft_ghz"] * 1e9
    deck = H21_DECK.format(vbe=r["vbe_v"], f1=ft / 20, f2=ft / 10)
    figs = run_deck(deck, tmp_path / "h21", ["ic_ma", "h21_f1", "h21_f2"])
    assert figs["ic_ma"] == pytest.approx(r["ic_ma"], rel=1e-3)
    assert ft / 20 * figs["h21_f1"] == pytest.approx(ft, rel=0.01)
    assert ft / 10 * figs["h21_f2"] == pytest.approx(ft, rel=0.01)


@pytest.mark.parametrize("k", [36, 40])
def test_h21_crosses_1_above_the_tables_ft(tmp_path, k):
    """ft_ghz is the slope's fT, not the |h21| = 1 crossing. typ, Nx 2, VCE 1.0 V, at the
    grid's 37th and 41st currents (17.5 and 31.0 mA/um2, about the present design's
    densities): a sweep to 4 THz put the crossing 24.5 and 22.8 % above the table's fT, so
    |h21| is still above 1 at 1.22 fT and below 1 at 1.26 fT."""
    r = row("typ", 2, 1.0, k)
    ft = r["ft_ghz"] * 1e9
    deck = H21_DECK.format(vbe=r["vbe_v"], f1=1.22 * ft, f2=1.26 * ft)
    figs = run_deck(deck, tmp_path / "h21", ["ic_ma", "h21_f1", "h21_f2"])
    assert figs["ic_ma"] == pytest.approx(r["ic_ma"], rel=1e-3)
    assert figs["h21_f1"] > 1 > figs["h21_f2"]


# -- a generated file equals its generator's output -------------------------------------

def numbers_equal(a: str, b: str) -> bool:
    """Two CSV data lines equal cell by cell, numbers within one unit of the 6th digit."""
    ca, cb = a.split(","), b.split(",")
    if len(ca) != len(cb):
        return False
    for x, y in zip(ca, cb):
        fx, fy = float(x), float(y)
        if abs(fx - fy) > 1e-5 * max(abs(fx), abs(fy)) + 1e-12:
            return False
    return True


def test_numbers_equal_by_cell():
    assert numbers_equal("1,0.400001,3", "1,0.400002,3")
    assert not numbers_equal("1,0.40001,3", "1,0.40003,3")
    assert not numbers_equal("1,2,3", "1,2")
    with pytest.raises(ValueError):
        numbers_equal("1,x", "1,2")


def test_typ_table_regenerated_equals_the_committed(tmp_path):
    """`goulan tables --corner typ` into a fresh folder: the comment lines and the header
    equal the committed file's, and every data line equals it within one unit of the last
    printed digit (ngspice on another CPU may round a last digit the other way)."""
    out = tables.generate(["typ"], tmp_path / "out", tmp_path / "runs")
    new = out[0].read_text().splitlines()
    old = TABLES["typ"].read_text().splitlines()
    assert len(new) == len(old)
    for n, (a, b) in enumerate(zip(old, new), start=1):
        if a.startswith("#") or n == sum(1 for l in old if l.startswith("#")) + 1:
            assert a == b, f"line {n}"
        else:
            assert numbers_equal(a, b), f"line {n}: {a} / {b}"


# -- the generator's reading of a run folder, on a synthetic device ---------------------

GM, BETA0, FT, CBC, CCS = 0.02, 400.0, 200e9, 2e-15, 1.5e-15


def fake_run(folder, nx, ic_scale=None):
    """A run folder of the main sweep for a device of known small-signal figures: y11 =
    (gm/beta0)(1 + j f beta0/fT) + j w Cbc, y21 = gm - j w Cbc, y12 = -j w Cbc, y_ss = j w Ccs,
    so Cbe = gm/(2 pi 200 GHz) = 15.92 fF, Cbc 2 fF, Ccs 1.5 fF, and h21 falls as a single
    pole to fT = gm / (2 pi (Cbe + Cbc)) = 177.7 GHz. `ic_scale` moves the
    current of chosen points off the grid: {point index: factor}."""
    folder.mkdir(parents=True)
    ic = np.tile(tables.ic_grid(nx), len(tables.VCE))
    for p, factor in (ic_scale or {}).items():
        ic[p] *= factor
    n, f = ic.size, tables.AC_FREQS
    w = 2 * np.pi * f
    with open(folder / "op.dat", "w") as out:
        for i in ic:
            out.write(f"0 -0.85 {-i:.12e} {-i / BETA0:.12e} 1.5\n")
    y11 = (GM / BETA0) * (1 + 1j * f * BETA0 / FT) + 1j * w * CBC
    y21 = GM - 1j * w * CBC
    with open(folder / "ac1.dat", "w") as out:
        for _ in range(n):
            for k in range(f.size):
                out.write(f"{f[k]:.9e} {-y11[k].real:.12e} {-y11[k].imag:.12e} "
                          f"{-y21[k].real:.12e} {-y21[k].imag:.12e}\n")
    w1 = 2 * np.pi * 1e9
    (folder / "ac2.dat").write_text(f"1e9 0 {w1 * CBC:.12e} 0 0\n" * n)
    (folder / "ac3.dat").write_text(f"1e9 0 {-w1 * CCS:.12e}\n" * n)
    return ic


def test_points_of_a_synthetic_device(tmp_path):
    """Every figure comes back: gm = Re(y21) = 20 mS, Cbe = Im(y11 + y12)/w = 15.92 fF,
    Cbc 2 fF, Ccs 1.5 fF, beta 400, fT = gm/(2 pi 17.92 fF) = 177.7 GHz within 1e-3 (the
    feed-through of C_bc bends |h21| at the top); a swapped sign of y12 would give Cbe
    19.92 fF, of y_ss a negative Ccs."""
    fake_run(tmp_path / "run", 2)
    pts = tables.points(tmp_path / "run", 2)
    assert len(pts) == 12 * 45
    pt = pts[100]
    assert pt.gm == pytest.approx(GM, rel=1e-9)
    assert pt.cbe == pytest.approx(GM / (2 * np.pi * FT), rel=1e-9)
    assert pt.cbc == pytest.approx(CBC, rel=1e-9)
    assert pt.ccs == pytest.approx(CCS, rel=1e-9)
    assert pt.ic / pt.ib == pytest.approx(BETA0, rel=1e-9)
    assert pt.ft == pytest.approx(GM / (2 * np.pi * (GM / (2 * np.pi * FT) + CBC)), rel=1e-3)
    assert pt.vce == tables.VCE[100 // 45] and pt.dt == 1.5


@pytest.mark.parametrize("point, factor, ok", [
    (10, 1 + 0.9e-3, True), (10, 1 + 1.1e-3, False), (10, 1 - 1.1e-3, False),
    (44, 0.91, True), (44, 0.89, False)])
def test_points_current_off_the_grid(tmp_path, point, factor, ok):
    """In range (point 11, 1.3 mA/um2) the current must land within 1e-3 of the grid's;
    beyond the range (point 45, the step past 3 mA an emitter) within 10 %."""
    fake_run(tmp_path / "run", 2, {point: factor})
    if ok:
        assert len(tables.points(tmp_path / "run", 2)) == 540
    else:
        with pytest.raises(RunError, match=f"point {point + 1}: Ic"):
            tables.points(tmp_path / "run", 2)


def test_points_refuse_a_short_file(tmp_path):
    fake_run(tmp_path / "run", 2)
    lines = (tmp_path / "run" / "ac3.dat").read_text().splitlines()
    (tmp_path / "run" / "ac3.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(RunError, match="539 lines where 540 belong"):
        tables.points(tmp_path / "run", 2)


def fake_knees(folder, at_1v, factor=1.0):
    """knee.dat for each point: both devices ramp from 0 at 0 V to the point's current at
    0.3 V and stay (knee 0.27 V); the first current scaled by `factor` at every VCE."""
    vce = tables.KNEE_VCE
    with open(folder / "knee.dat", "w") as out:
        for j, pt in enumerate(at_1v):
            i = pt.ic * (factor if j == 0 else 1.0)
            for v in vce:
                out.write(f"{v:.2f} {i * min(v / 0.3, 1):.12e} {i * min(v / 0.3, 1):.12e}\n")


@pytest.mark.parametrize("factor, ok", [(1 + 0.9e-3, True), (1 + 1.1e-3, False)])
def test_knees_meet_the_main_sweep_at_1_v(tmp_path, factor, ok):
    """Both knees 0.27 V; a knee sweep whose current at 1 V is off the main sweep's by more
    than 1e-3 fails."""
    fake_run(tmp_path / "run", 2)
    at_1v = [pt for pt in tables.points(tmp_path / "run", 2) if pt.vce == 1.0]
    fake_knees(tmp_path / "run", at_1v, factor)
    if ok:
        kn = tables.knees(tmp_path / "run", at_1v)
        assert kn.shape == (45, 2)
        assert kn == pytest.approx(0.27, abs=1e-12)
    else:
        with pytest.raises(RunError, match="at 1 V where the main sweep has"):
            tables.knees(tmp_path / "run", at_1v)


def test_in_range_just_past_3_ma_an_emitter():
    assert tables.in_range(12e-3, 4)
    assert not tables.in_range(12e-3 * (1 + 1e-8), 4)
