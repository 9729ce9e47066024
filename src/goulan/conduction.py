"""Reduced conduction angle: the collector current of classes A, AB, B and C.

*Radio-Frequency Integrated Circuit Design*, section "From class A to class C". The
device conducts over an angle `alpha` of each period (2 pi in class A, pi in class B,
less in class C); with a tuned load the collector voltage stays sinusoidal and only the
current's harmonics change. Angles are in radians, currents in amperes; every function
takes numpy arrays of angles as well as single numbers.
"""

from __future__ import annotations

import math

import numpy as np

from goulan import domain


def _half(alpha):
    """cos and sin of the half angle, and 1 - cos of it (never zero inside the domain)."""
    phi = np.asarray(alpha, dtype=float) / 2
    return phi, np.cos(phi), np.sin(phi), 1 - np.cos(phi)



def waveform(theta, i_max, alpha):
    """Collector current at phase `theta` (radians, any real value, periodic in 2 pi).

    i(theta) = I_max (cos theta - cos(alpha/2)) / (1 - cos(alpha/2)) for |theta| < alpha/2
    (theta taken into (-pi, pi]), and 0 elsewhere: a cosine cap of height I_max.
    """
    i_max = domain.non_negative("i_max", i_max)
    alpha = domain.angle("alpha", alpha)
    theta = np.asarray(domain.finite("theta", theta))
    wrapped = np.angle(np.exp(1j * theta))
    _, c, _, one_minus_c = _half(alpha)
    i = i_max * (np.cos(wrapped) - c) / one_minus_c
    return domain.result(np.where(np.abs(wrapped) <= np.asarray(alpha) / 2, np.maximum(i, 0.0), 0.0))


def i_dc(i_max, alpha):
    """Mean current: I_max (2 sin(alpha/2) - alpha cos(alpha/2)) / (2 pi (1 - cos(alpha/2)))."""
    i_max = domain.non_negative("i_max", i_max)
    alpha = domain.angle("alpha", alpha)
    phi, c, s, one_minus_c = _half(alpha)
    return domain.result(i_max * (2 * s - 2 * phi * c) / (2 * math.pi * one_minus_c))


def i_1(i_max, alpha):
    """Fundamental amplitude: I_max (alpha - sin alpha) / (2 pi (1 - cos(alpha/2)))."""
    i_max = domain.non_negative("i_max", i_max)
    alpha = domain.angle("alpha", alpha)
    _, _, _, one_minus_c = _half(alpha)
    a = np.asarray(alpha)
    return domain.result(i_max * (a - np.sin(a)) / (2 * math.pi * one_minus_c))


def i_n(i_max, alpha, n: int):
    """Amplitude of harmonic n (n = 0 gives I_DC, n = 1 gives I_1), in closed form.

    For n >= 2, with phi = alpha/2:
    I_n = 2 I_max (sin(n phi) cos(phi) - n cos(n phi) sin(phi)) / (pi n (n^2 - 1) (1 - cos phi)),
    the integral (1/pi) of i(theta) cos(n theta) over one period. In class A (alpha = 2 pi)
    every I_n with n >= 2 is zero; in class B, I_2 = 2 I_max / (3 pi).
    """
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"n must be a whole number at or above 0, got {n!r}")
    if n == 0:
        return i_dc(i_max, alpha)
    if n == 1:
        return i_1(i_max, alpha)
    i_max = domain.non_negative("i_max", i_max)
    alpha = domain.angle("alpha", alpha)
    phi, c, s, one_minus_c = _half(alpha)
    num = np.sin(n * phi) * c - n * np.cos(n * phi) * s
    return domain.result(2 * i_max * num / (math.pi * n * (n * n - 1) * one_minus_c))


def fourier_numeric(i_max, alpha, n_max: int, samples: int = 1 << 14):
    """I_0 (the mean) to I_n_max from a DFT of the waveform sampled at `samples` points.

    A second method for the closed forms: the waveform is even in theta, so the
    cosine coefficients are 2 Re(X_n)/N and the mean is X_0/N. The kinks at
    +/-alpha/2 leave an error that falls as 1/samples^2.
    """
    if isinstance(n_max, bool) or not isinstance(n_max, (int, np.integer)) or n_max < 0:
        raise ValueError(f"n_max must be a whole number at or above 0, got {n_max!r}")
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) \
            or samples <= 2 * n_max + 1:
        raise ValueError(f"samples must be a whole number above 2 n_max + 1, got {samples!r}")
    alpha = domain.angle("alpha", alpha)
    if np.ndim(alpha) != 0:
        raise ValueError("alpha: one angle at a time")
    theta = 2 * math.pi * np.arange(samples) / samples
    x = np.fft.rfft(waveform(theta, i_max, alpha))
    coeff = 2 * x.real[: n_max + 1] / samples
    coeff[0] /= 2
    return coeff


def efficiency(alpha, v_ratio=1.0):
    """Collector efficiency eta = (I_1 / (2 I_DC)) (V_p / V_dc).

    `v_ratio` is the fundamental's voltage amplitude over the supply, V_p / V_dc, in
    (0, 1]; with the full swing (1) class A gives 1/2 and class B gives pi/4.
    """
    alpha = domain.angle("alpha", alpha)
    v_ratio = domain.fraction("v_ratio", v_ratio)
    return domain.result(i_1(1.0, alpha) / (2 * i_dc(1.0, alpha)) * v_ratio)


def gain_ratio(alpha):
    """Transducer gain against the class A gain, Gt(alpha)/GA, the load re-optimised at each angle.

    Gt(alpha)/GA = (alpha - sin alpha)(1 - cos(alpha/2)) / (4 pi): 1 at 2 pi, 1/4 (-6.02 dB)
    at pi. Derivation, after the notes: the drive amplitude that brings the current from
    zero at +/-alpha/2 up to I_max at the peak is V_in = V_T / (1 - cos(alpha/2)), so the
    available input power goes as (1 - cos(alpha/2))^-2; the output power at a fixed
    voltage swing is I_1 V/2 with I_1 as in `i_1`, proportional to
    (alpha - sin alpha)/(1 - cos(alpha/2)). Their ratio is (alpha - sin alpha)(1 - cos(alpha/2))
    times a constant, which 4 pi makes 1 at alpha = 2 pi. The notes print "2 - sin alpha" in
    place of "alpha - sin alpha"; that factor is not what I_1 gives, and it would make
    Gt/GA = 1/pi in class A, where the ratio must be 1.
    """
    alpha = domain.angle("alpha", alpha)
    a = np.asarray(alpha)
    return domain.result((a - np.sin(a)) * (1 - np.cos(a / 2)) / (4 * math.pi))


def pae(eta, gain):
    """Power-added efficiency eta (1 - 1/G), G the linear power gain (Gt in the notes).

    `eta` in (0, 1]; a gain below 1 gives a negative PAE, which is returned as it is.
    """
    eta = domain.fraction("eta", eta)
    gain = domain.positive("gain", gain)
    return domain.result(np.asarray(eta) * (1 - 1 / np.asarray(gain)))
