"""Clipping model of class A (*Radio-Frequency Integrated Circuit Design*, "Clipping model
for class A"): saturation at 16/pi^2, the 1 dB point, the describing function against the
DFT of a clipped sinusoid, and no intermodulation below the onset (design review, R5)."""

import math

import numpy as np
import pytest

from goulan import clipping

N = 1 << 14
THETA = 2 * math.pi * np.arange(N) / N


def _dft(x):
    """Cosine amplitudes and mean of one sampled period."""
    X = np.fft.rfft(x)
    return X[0].real / N, 2 * np.abs(X) / N


def test_saturation_is_16_over_pi_squared():
    """Psat/P_clip = (4/pi)^2 = 1.6211 = +2.10 dB; the model's Pout tends to it as the drive
    grows (1e8 times the onset: xi = 1e-4, N = (4/pi) xi (1 - xi^2/6), within 1e-8)."""
    g, p_clip_in = 100.0, 1e-5
    assert clipping.psat(g, p_clip_in) / (g * p_clip_in) == pytest.approx(16 / math.pi**2, rel=1e-12)
    assert 10 * math.log10(clipping.SATURATION_RATIO) == pytest.approx(2.10, abs=0.005)
    assert clipping.pout(1e8 * p_clip_in, g, p_clip_in) == pytest.approx(
        clipping.psat(g, p_clip_in), rel=1e-8)


def test_p1db_two_db_in_one_db_out():
    """Both sides clipping: (2/pi)(asin xi + xi sqrt(1 - xi^2)) = 10^(-1/20) at xi = 0.7939,
    20 log(1/xi) = 2.00 dB of input above the onset, 2.00 - 1 = 1.00 dB of output above
    P_clip; k = N/xi = 10^(1.004/20) = 1.1226 (the plan rounds it to 1.122); Psat lies 2.10 - 1.00 = 1.09 dB above OP1dB."""
    g, p_clip_in = 100.0, 1e-5
    p = clipping.p1db(g, p_clip_in)
    assert round(p.input_over_onset_db, 2) == 2.00
    assert round(p.output_over_clip_db, 2) == 1.00
    assert p.k == pytest.approx(1.1226, abs=5e-4)
    assert p.p_in == pytest.approx(p_clip_in * 10 ** (p.input_over_onset_db / 10), rel=1e-12)
    assert 10 * math.log10(clipping.pout(p.p_in, g, p_clip_in) / (g * p.p_in)) == pytest.approx(-1, abs=1e-9)
    assert 10 * math.log10(clipping.psat(g, p_clip_in) / p.p_out) == pytest.approx(1.094, abs=0.001)
    assert p.dc_rise == 0


def test_p1db_one_side():
    """Cut-off only: N = (1 + N_both)/2 = 10^(-1/20) at xi = 0.668, k = 1.334 (the plan's
    1.333), and the mean rises by (sqrt(1 - xi^2) - xi acos xi)/(pi xi) = 8.7 % of I_q."""
    p = clipping.p1db(1.0, 1e-3, sides=1)
    assert p.xi == pytest.approx(0.668, abs=5e-4)
    assert p.k == pytest.approx(1.333, abs=2e-3)
    assert p.dc_rise == pytest.approx(0.087, abs=5e-4)


def test_below_the_onset_the_gain_is_linear():
    """Pout = G Pin up to the onset, and exactly at it."""
    assert clipping.pout(0.5e-5, 100.0, 1e-5) == pytest.approx(0.5e-3, rel=1e-15)
    assert clipping.pout(1e-5, 100.0, 1e-5) == pytest.approx(1e-3, rel=1e-15)
    assert clipping.pout(0.0, 100.0, 1e-5) == 0


@pytest.mark.parametrize("sides", [1, 2])
@pytest.mark.parametrize("xi", [0.2, 0.5, 0.668, 0.8, 0.95])
def test_describing_function_against_a_clipped_sinusoid(xi, sides):
    """Second method: a sinusoid of amplitude 1 cut at xi by `hard_limit`, its fundamental and
    mean from a DFT, against N(xi) and the mean's rise xi * dc_rise(xi)."""
    y = clipping.hard_limit(np.cos(THETA), xi, sides)
    mean, amp = _dft(y)
    assert clipping.describing_gain(xi, sides) == pytest.approx(amp[1], abs=1e-7)
    assert xi * clipping.dc_rise(xi, sides) == pytest.approx(mean, abs=1e-7)
    assert clipping.amplitude_ratio(xi, sides) == pytest.approx(amp[1] / xi, abs=1e-6)


def test_no_clipping_above_xi_one():
    """Just inside, xi = cos 0.1 = 0.9950042 cuts 0.1 rad either side of each peak, so
    asin xi = pi/2 - 0.1, sqrt(1 - xi^2) = sin 0.1 = 0.0998334166 and acos xi = 0.1. Then
    N_both = 1 - (2/pi)(0.1 - 0.0998334166 x 0.9950041653) = 1 - (2/pi) x 6.653346e-4
    = 0.9995764, N_one = (1 + N_both)/2 = 0.9997882, k = N_both/xi = 1.004595, and the mean
    rises by (0.0998334166 - 0.0995004165)/(pi x 0.9950041653) = 3.330001e-4/3.125898
    = 1.065294e-4 with one side clipping. At xi = 1 and above nothing is cut: N = 1,
    k = 1/xi and no rise."""
    xi = math.cos(0.1)
    assert clipping.describing_gain(xi) == pytest.approx(0.9995764, rel=1e-6)
    assert clipping.describing_gain(xi, sides=1) == pytest.approx(0.9997882, rel=1e-6)
    assert clipping.amplitude_ratio(xi) == pytest.approx(1.004595, rel=1e-6)
    assert clipping.dc_rise(xi, sides=1) == pytest.approx(1.065294e-4, rel=1e-6)

    for xi in (1.0, 1.0 + 1e-9, 1.5, 2.0):
        for sides in (1, 2):
            assert clipping.describing_gain(xi, sides) == 1
            assert clipping.amplitude_ratio(xi, sides) == pytest.approx(1 / xi, rel=1e-12)
            assert clipping.dc_rise(xi, sides) == 0


def _im3(peak, level):
    """Two equal tones on bins 40 and 41 of a 16384-point period, summed peak `peak`, through
    the limiter; the IM3 bins are 39 and 42. Returns (tone, IM3) amplitudes."""
    x = peak / 2 * (np.cos(40 * THETA) + np.cos(41 * THETA))
    _, amp = _dft(clipping.hard_limit(x, level))
    return amp[40], max(amp[39], amp[42])


def test_clipper_adds_no_im3_below_its_onset():
    """Design review R5: below the onset the limiter passes the two tones unchanged, so its
    IM3 is zero (DFT noise, under 1e-12 of the tone) and it has no IP3 to cascade. Just past
    the onset (peak 1.05 times the level) IM3 appears, so the test can tell the two apart."""
    tone, im3 = _im3(0.95, 1.0)
    assert tone == pytest.approx(0.475, rel=1e-12)
    assert im3 < 1e-12 * tone
    tone, im3 = _im3(1.05, 1.0)
    assert im3 > 1e-4 * tone


@pytest.mark.parametrize("xi", [0.0, -1e-12, float("nan"), "abc"])
def test_xi_outside_its_domain(xi):
    with pytest.raises(ValueError, match="xi"):
        clipping.describing_gain(xi)


@pytest.mark.parametrize("sides", [0, 3, True, "2"])
def test_sides_must_be_one_or_two(sides):
    with pytest.raises(ValueError, match="sides"):
        clipping.p1db(1.0, 1e-3, sides=sides)


@pytest.mark.parametrize("args, name", [
    ((-1e-12, 10.0, 1e-3), "p_in"),
    ((1e-3, 0.0, 1e-3), "gain"),
    ((1e-3, 10.0, 0.0), "p_in_clip"),
    ((float("nan"), 10.0, 1e-3), "p_in"),
    (("x", 10.0, 1e-3), "p_in"),
])
def test_pout_outside_its_domain(args, name):
    with pytest.raises(ValueError, match=name):
        clipping.pout(*args)


def test_limit_level_must_be_positive():
    with pytest.raises(ValueError, match="level"):
        clipping.hard_limit(np.cos(THETA), 0.0)
