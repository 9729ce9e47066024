"""Reduced conduction angle (*Radio-Frequency Integrated Circuit Design*, "From class A to
class C"): closed forms against a numerical Fourier series, the class A and B figures
worked by hand, and the domain of each argument."""

import math

import numpy as np
import pytest

from goulan import conduction

PI = math.pi
ANGLES = [PI / 3, 2 * PI / 3, PI, 4 * PI / 3, 2 * PI]  # 60, 120, 180, 240, 360 degrees


@pytest.mark.parametrize("alpha", ANGLES)
def test_closed_forms_equal_numerical_fourier(alpha):
    """I_DC, I_1 and I_2 to I_5 in closed form equal the DFT of the sampled waveform
    (16384 points; the kinks leave about 1e-8 of I_max)."""
    numeric = conduction.fourier_numeric(0.1, alpha, 5)
    closed = [conduction.i_n(0.1, alpha, n) for n in range(6)]
    assert closed[0] == conduction.i_dc(0.1, alpha)
    assert closed[1] == conduction.i_1(0.1, alpha)
    np.testing.assert_allclose(closed, numeric, rtol=0, atol=1e-7 * 0.1)


def test_class_a_and_b_by_hand():
    """Class A, i = I_max (1 + cos theta)/2: I_DC = I_1 = I_max/2, no harmonics.
    Class B, a half-wave cosine: I_DC = I_max/pi, I_1 = I_max/2, I_2 = 2 I_max/(3 pi), I_3 = 0."""
    assert conduction.i_dc(0.1, 2 * PI) == pytest.approx(0.05, rel=1e-12)
    assert conduction.i_1(0.1, 2 * PI) == pytest.approx(0.05, rel=1e-12)
    assert conduction.i_n(0.1, 2 * PI, 2) == pytest.approx(0, abs=1e-15)
    assert conduction.i_dc(0.1, PI) == pytest.approx(0.1 / PI, rel=1e-12)
    assert conduction.i_1(0.1, PI) == pytest.approx(0.05, rel=1e-12)
    assert conduction.i_n(0.1, PI, 2) == pytest.approx(0.2 / (3 * PI), rel=1e-12)
    assert conduction.i_n(0.1, PI, 3) == pytest.approx(0, abs=1e-15)


def test_waveform_by_hand():
    """Class B at 60 degrees: I_max cos 60 = I_max/2; zero past 90 degrees; periodic in 2 pi.
    Class C at 120 degrees: (cos 30 - cos 60)/(1 - cos 60) = 0.7321 at 30 degrees, 0 at 61."""
    assert conduction.waveform(PI / 3, 0.1, PI) == pytest.approx(0.05, rel=1e-12)
    assert conduction.waveform(PI / 2 + 1e-6, 0.1, PI) == 0
    assert conduction.waveform(PI / 3 + 2 * PI, 0.1, PI) == pytest.approx(0.05, rel=1e-9)
    assert conduction.waveform(PI / 6, 1.0, 2 * PI / 3) == pytest.approx(0.7320508, rel=1e-6)
    assert conduction.waveform(math.radians(61), 1.0, 2 * PI / 3) == 0


def test_efficiency_class_a_half_and_class_b_pi_over_4():
    """Full swing: class A 1/2, class B pi/4; at half the swing class B gives pi/8."""
    assert conduction.efficiency(2 * PI) == pytest.approx(0.5, rel=1e-12)
    assert conduction.efficiency(PI) == pytest.approx(PI / 4, rel=1e-12)
    assert conduction.efficiency(PI, 0.5) == pytest.approx(PI / 8, rel=1e-12)


def test_gain_ratio_class_a_one_and_class_b_quarter():
    """Gt(2 pi) = GA; Gt(pi) = GA/4 = -6.02 dB. The notes' printed "2 - sin" would give 1/pi
    at 2 pi, which this is not."""
    assert conduction.gain_ratio(2 * PI) == pytest.approx(1.0, rel=1e-12)
    assert conduction.gain_ratio(PI) == pytest.approx(0.25, rel=1e-12)
    assert 10 * math.log10(conduction.gain_ratio(PI)) == pytest.approx(-6.02, abs=0.005)


@pytest.mark.parametrize("alpha", [PI / 2, PI, 3 * PI / 2])
def test_gain_ratio_against_a_driven_device(alpha):
    """Second method: a device i = g (v - V_th) above threshold, 0 below, driven by
    v = V_b + V_in cos theta with the peak at I_max and conduction over alpha. Its I_1 comes
    from a DFT of that current, not from `waveform`; at a fixed voltage swing the output
    power goes as I_1 and the available input power as V_in^2, so
    Gt/GA = (I_1 / I_1,A) (V_in,A / V_in)^2 against class A (V_in,A = I_max/(2 g))."""
    g, v_th, i_max = 0.2, 0.8, 0.02
    v_in = i_max / (g * (1 - math.cos(alpha / 2)))
    v_b = v_th - v_in * math.cos(alpha / 2)
    theta = 2 * PI * np.arange(1 << 14) / (1 << 14)
    i = np.maximum(g * (v_b + v_in * np.cos(theta) - v_th), 0)
    i1 = 2 * np.fft.rfft(i)[1].real / i.size
    v_in_a = i_max / (2 * g)
    expected = (i1 / (i_max / 2)) * (v_in_a / v_in) ** 2
    assert conduction.gain_ratio(alpha) == pytest.approx(expected, rel=1e-6)


def test_pae_by_hand():
    """PAE = eta (1 - 1/G): the notes' exercise at compression, 35 % at 19 dB (79.43) is 34.56 %."""
    assert conduction.pae(0.35, 10 ** 1.9) == pytest.approx(0.3456, abs=5e-5)
    assert conduction.pae(0.5, 0.5) == pytest.approx(-0.5)


def test_arrays_of_angles():
    """One call over the five angles gives what single calls give, each worked from
    I_1 = I_max (alpha - sin alpha)/(2 pi (1 - cos(alpha/2))) at I_max = 1:
    60 degrees (1.047198 - 0.866025)/(2 pi x 0.133975) = 0.2152232,
    120 degrees (2.094395 - 0.866025)/(2 pi x 0.5) = 0.3910022, 180 degrees pi/(2 pi) = 0.5,
    240 degrees (4.188790 + 0.866025)/(2 pi x 1.5) = 0.5363326, 360 degrees 2 pi/(4 pi) = 0.5."""
    expected = [0.2152232, 0.3910022, 0.5, 0.5363326, 0.5]
    out = conduction.i_1(1.0, np.array(ANGLES))
    assert out.shape == (5,)
    assert out == pytest.approx(expected, rel=1e-6)
    for alpha, value in zip(ANGLES, expected):
        assert conduction.i_1(1.0, alpha) == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("alpha", [0.0, -1e-12, 2 * PI + 1e-9, float("nan"), "abc"])
def test_angle_outside_its_domain(alpha):
    with pytest.raises(ValueError, match="alpha"):
        conduction.i_1(0.1, alpha)


def test_angle_just_inside_its_domain():
    """At alpha = 1 mrad, just above 0, and phi = alpha/2 the closed forms
    I_DC = I_max (2 sin phi - 2 phi cos phi)/(2 pi (1 - cos phi)) and
    I_1 = I_max (alpha - sin alpha)/(2 pi (1 - cos phi)) reduce to I_max alpha/(3 pi) and
    2 I_max alpha/(3 pi), the mean and fundamental of a narrow parabolic cap, to a part in 1e7.
    At 100 mA that is 0.1 x 1e-3/9.424778 = 10.61033 uA and 21.22066 uA.
    At the limit alpha = 2 pi, I_DC = 0.1 x (0 + 2 pi)/(2 pi x 2) = 50 mA and
    I_1 = 0.1 x (2 pi - 0)/(2 pi x 2) = 50 mA."""
    assert conduction.i_dc(0.1, 1e-3) == pytest.approx(10.61033e-6, rel=1e-6)
    assert conduction.i_1(0.1, 1e-3) == pytest.approx(21.22066e-6, rel=1e-6)
    assert conduction.i_dc(0.1, 2 * PI) == pytest.approx(0.05, rel=1e-12)
    assert conduction.i_1(0.1, 2 * PI) == pytest.approx(0.05, rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: conduction.i_dc(-1e-12, PI),
    lambda: conduction.i_n(-1e-12, PI, 3),
    lambda: conduction.waveform(0.0, -1e-12, PI),
    lambda: conduction.fourier_numeric(-1e-12, PI, 3),
])
def test_negative_current(call):
    with pytest.raises(ValueError, match="i_max"):
        call()


@pytest.mark.parametrize("n", [-1, 2.0, True, "3"])
def test_harmonic_number_must_be_whole(n):
    with pytest.raises(ValueError, match="n must"):
        conduction.i_n(0.1, PI, n)


def test_too_few_samples():
    """n_max = 5 needs more than 2 x 5 + 1 = 11 samples. At 12 the class B wave of 100 mA is
    sampled at 0, +/-30 and +/-60 degrees as 100, 86.60254 and 50 mA, and 0 elsewhere, so the
    mean is (100 + 2 x 86.60254 + 2 x 50)/12 = 31.100423 mA and harmonic n is
    (100 + 2 x 86.60254 cos(30 n) + 2 x 50 cos(60 n))/6: 50, 22.767090, 0, -6.1004234 and
    0 mA for n = 1 to 5."""
    with pytest.raises(ValueError, match="samples"):
        conduction.fourier_numeric(0.1, PI, 5, samples=11)
    coefficients = conduction.fourier_numeric(0.1, PI, 5, samples=12)
    assert len(coefficients) == 6
    np.testing.assert_allclose(
        coefficients, [0.031100423, 0.05, 0.022767090, 0.0, -0.0061004234, 0.0], rtol=0, atol=1e-9)


@pytest.mark.parametrize("v_ratio", [0.0, 1 + 1e-9, float("nan")])
def test_swing_ratio_outside_its_domain(v_ratio):
    with pytest.raises(ValueError, match="v_ratio"):
        conduction.efficiency(PI, v_ratio)


@pytest.mark.parametrize("eta, gain, name", [(0.0, 10, "eta"), (1 + 1e-9, 10, "eta"),
                                             (0.3, 0.0, "gain"), (0.3, "x", "gain")])
def test_pae_outside_its_domain(eta, gain, name):
    with pytest.raises(ValueError, match=name):
        conduction.pae(eta, gain)
