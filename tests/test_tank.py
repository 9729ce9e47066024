"""Tank, inductor loss and L-match relations of goulan.tank against hand calculations."""

import math

import pytest

from goulan.tank import (l_match, series_r, series_to_parallel, susceptance,
                         tank_capacitance)

F = 5e9
W = 2 * math.pi * F
L_TANK = 1.3e-9  # the bench's tank inductor


def test_susceptance_of_300_ff_at_5_ghz():
    # 2 pi x 5e9 x 0.3e-12 = 9.42478e-3 S. The notes' worked exercise ("Power Amplifiers
    # I & II", 1.1) prints 9.1425 mS, which this relation does not reproduce.
    b = susceptance(0.3e-12, F)
    assert b == pytest.approx(9.42478e-3, rel=1e-6)
    assert b != pytest.approx(9.1425e-3, rel=0.01)


def test_tank_capacitance_absorbs_c_out():
    """1/((2 pi 5e9)^2 x 1.3e-9) = 779.39 fF resonates 1.3 nH, and 300 fF of C_out leaves
    479.39 fF to add."""
    assert tank_capacitance(L_TANK, F, 0.0) == pytest.approx(779.394e-15, rel=1e-5, abs=0)
    assert tank_capacitance(L_TANK, F, 300e-15) == pytest.approx(479.394e-15, rel=1e-5, abs=0)


def test_tank_capacitance_too_large_l():
    # C_out 780 fF lies above the 779.39 fF that resonates 1.3 nH: C_tank would be -0.6 fF.
    # The largest L for 780 fF is 1/((2 pi 5e9)^2 x 780e-15) = 1.29899 nH, named in the message.
    with pytest.raises(ValueError, match=r"^l must not exceed .*1\.2989"):
        tank_capacitance(L_TANK, F, 780e-15)


def test_tank_capacitance_exactly_resonant_is_zero():
    """1/((2 pi x 5e9)^2 x 1.3e-9) = 779.3937 fF resonates 1.3 nH. C_out equal to it leaves
    C_tank = 0, which is no error, C_out 1 aF below it leaves that 1 aF to add, and 1 aF
    above it is an error."""
    c_res = 1 / ((2 * math.pi * F) ** 2 * L_TANK)
    assert c_res == pytest.approx(779.3937e-15, rel=1e-6, abs=0)
    assert tank_capacitance(L_TANK, F, c_res) == 0.0
    assert tank_capacitance(L_TANK, F, c_res - 1e-18) == pytest.approx(1e-18, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="^l must not exceed"):
        tank_capacitance(L_TANK, F, c_res + 1e-18)


def test_series_r_of_bench_tank():
    # 2 pi x 5e9 x 1.3e-9 / 10 = 40.841 / 10 = 4.0841 ohm (the bench's series R).
    assert series_r(L_TANK, F, 10) == pytest.approx(4.0841, rel=1e-4)


def test_series_to_parallel_of_bench_tank():
    """With Q = 10, R_p = 4.0841 x (1 + 100) = 412.49 ohm and L_p = 1.3 nH x (1 + 1/100)
    = 1.313 nH."""
    l_p, r_p = series_to_parallel(L_TANK, series_r(L_TANK, F, 10), F)
    assert r_p == pytest.approx(412.49, rel=1e-4)
    assert l_p == pytest.approx(1.313e-9, rel=1e-9, abs=0)


def test_l_match_50_to_200_ohm():
    """Q = sqrt(200/50 - 1) = 1.7321, X_s = 1.7321 x 50 = 86.603 ohm and X_p = 200/1.7321
    = 115.47 ohm. The low pass has L = 86.603/omega = 2.7566 nH and C = 1/(omega x 115.47)
    = 275.66 fF, the high pass C = 1/(omega x 86.603) = 367.55 fF and L = 115.47/omega
    = 3.6755 nH."""
    m = l_match(50, 200, F)
    assert (m.r_high, m.r_low) == (200, 50)
    assert m.q == pytest.approx(math.sqrt(3), rel=1e-12)
    assert m.x_series == pytest.approx(86.603, rel=1e-5)
    assert m.x_shunt == pytest.approx(115.470, rel=1e-5)
    assert m.l_series == pytest.approx(2.7566e-9, rel=1e-4, abs=0)
    assert m.c_shunt == pytest.approx(275.66e-15, rel=1e-4, abs=0)
    assert m.c_series == pytest.approx(367.55e-15, rel=1e-4, abs=0)
    assert m.l_shunt == pytest.approx(3.6755e-9, rel=1e-4, abs=0)


def test_l_match_either_order():
    """For 10 ohm and 50 ohm in either order Q = sqrt(50/10 - 1) = 2, X_series = 2 x 10 = 20 ohm
    and X_shunt = 50/2 = 25 ohm. At omega = 3.141593e10 rad/s the low pass has L = 20/omega =
    636.6198 pH and C = 1/(25 omega) = 1.273240 pF, the high pass C = 1/(20 omega) =
    1.591549 pF and L = 25/omega = 795.7747 pH."""
    for r_a, r_b in ((10, 50), (50, 10)):
        section = l_match(r_a, r_b, F)
        assert (section.r_high, section.r_low) == (50, 10)
        assert section.q == pytest.approx(2.0, rel=1e-12)
        assert (section.x_series, section.x_shunt) == pytest.approx((20.0, 25.0), rel=1e-12)
        elements = (section.l_series, section.c_shunt, section.c_series, section.l_shunt)
        assert elements == pytest.approx(
            (636.6198e-12, 1.273240e-12, 1.591549e-12, 795.7747e-12), rel=1e-6, abs=0)


def test_l_match_presents_r_low():
    # Second method, with complex impedances: seen from R_low, the series element in front of
    # R_high || shunt element is R_low, for the low-pass (jwL, 1/(jwC)) and high-pass
    # (1/(jwC), jwL) sections. A section with the shunt on the wrong side fails this.
    m = l_match(50, 200, F)

    def seen(z_series, z_shunt):
        return z_series + 1 / (1 / m.r_high + 1 / z_shunt)

    low = seen(1j * W * m.l_series, 1 / (1j * W * m.c_shunt))
    high = seen(1 / (1j * W * m.c_series), 1j * W * m.l_shunt)
    for z in (low, high):
        assert abs(z - 50) <= 1e-9 * 50


def test_l_match_equal_resistances_need_no_section():
    # Q = sqrt(50/50 - 1) = 0: series X 0 (L 0, C infinite: shorts), shunt X infinite
    # (C 0, L infinite: opens).
    m = l_match(50, 50, F)
    assert (m.q, m.x_series, m.x_shunt) == (0.0, 0.0, math.inf)
    assert (m.l_series, m.c_shunt, m.c_series, m.l_shunt) == (0.0, 0.0, math.inf, math.inf)


@pytest.mark.parametrize("call, name", [
    (lambda: susceptance(0.3e-12, 0.0), "f"),
    (lambda: susceptance(-1e-18, F), "c"),
    (lambda: susceptance("0.3p", F), "c"),
    (lambda: susceptance(0.3e-12, math.nan), "f"),
    (lambda: tank_capacitance(L_TANK, F, -1e-18), "c_out"),
    (lambda: tank_capacitance(0.0, F, 300e-15), "l"),
    (lambda: tank_capacitance(L_TANK, 0.0, 300e-15), "f"),
    (lambda: tank_capacitance(math.nan, F, 300e-15), "l"),
    (lambda: series_r(L_TANK, F, 0.0), "q"),
    (lambda: series_r(L_TANK, F, -1e-9), "q"),
    (lambda: series_r(L_TANK, F, "ten"), "q"),
    (lambda: series_r(L_TANK, 0.0, 10), "f"),
    (lambda: series_to_parallel(L_TANK, 0.0, F), "r_s"),
    (lambda: series_to_parallel(L_TANK, math.nan, F), "r_s"),
    (lambda: l_match(0.0, 50, F), "r_a"),
    (lambda: l_match(200, -1.0, F), "r_b"),
    (lambda: l_match(200, 50, 0.0), "f"),
    (lambda: l_match(200, "50", F), "r_b"),
    (lambda: l_match("fifty", 50, F), "r_a"),
])
def test_outside_domain_names_argument(call, name):
    # Just past each limit (f 0, C -1e-18 F, Q 0 and -1e-9, R 0) or garbled: a ValueError
    # whose message begins with the argument's name.
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        call()


def test_just_inside_limits():
    """C 0 gives B 0, C_out 0 gives the full 779.3937 fF, Q 1e-9 gives omega L/1e-9 and
    f 1 Hz is accepted. R_s 1e-12 ohm gives Q = 4.08e13, so L_p = L and
    R_p = (omega L)^2/R_s = 40.841^2/1e-12 = 1.668e15 ohm. R_low 1e-12 ohm against 50 ohm
    gives Q = sqrt(50/1e-12 - 1) = 7.071068e6, X_series = 7.071068e6 x 1e-12 = 7.071068e-6 ohm
    and X_shunt = 50/7.071068e6 = 7.071068e-6 ohm."""
    assert susceptance(0.0, F) == 0.0
    assert tank_capacitance(L_TANK, F, 0.0) == pytest.approx(779.3937e-15, rel=1e-6, abs=0)
    assert series_r(L_TANK, F, 1e-9) == pytest.approx(W * L_TANK / 1e-9)
    assert susceptance(1e-12, 1.0) == pytest.approx(2 * math.pi * 1e-12, rel=1e-6, abs=0)
    l_p, r_p = series_to_parallel(L_TANK, 1e-12, F)
    assert l_p == pytest.approx(L_TANK, rel=1e-12, abs=0)
    assert r_p == pytest.approx((W * L_TANK) ** 2 / 1e-12, rel=1e-12)
    section = l_match(1e-12, 50, F)
    assert (section.r_high, section.r_low) == (50, 1e-12)
    assert section.q == pytest.approx(7.071068e6, rel=1e-6)
    assert (section.x_series, section.x_shunt) == pytest.approx((7.071068e-6, 7.071068e-6),
                                                                rel=1e-6)
