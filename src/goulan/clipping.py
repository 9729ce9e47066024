"""Clipping model of class A: a linear gain followed by a hard limiter.

*Radio-Frequency Integrated Circuit Design*, section "Clipping model for class A". A
sinusoid of amplitude A is cut at the level A_c; xi = A_c / A (at most 1 once it clips)
and, in powers, xi = sqrt(P_in,clip / P_in). The fundamental that comes through is
N(xi) A, N the describing function of the limiter:

- both sides clip (the notes' model, current limited at zero and at 2 I_q):
  N(xi) = (2/pi)(asin xi + xi sqrt(1 - xi^2));
- one side clips (cut-off only, the knee not reached; *Goulan: architecture*, section 4.3,
  second review case 2): each side takes away the same share of the fundamental, so
  N(xi) = (1 + N_both(xi)) / 2, and the mean rises as the lost half-wave is not mirrored.

Pout = G P_in N(xi)^2 above the onset, G P_in below. Powers are in watts, gains linear.
The limiter is memoryless and linear below its onset, so it adds no intermodulation
there: it has no IP3 and is no part of an IP3 cascade.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from goulan import domain

SATURATION_RATIO = 16 / math.pi**2
"""Psat / P_clip with both sides clipping: (4/pi)^2, +2.10 dB."""

ONE_DB = 10 ** (-1 / 20)
"""The describing function's value at 1 dB of gain compression."""


def _sides(sides: int) -> int:
    if sides not in (1, 2) or isinstance(sides, bool):
        raise ValueError(f"sides must be 1 (cut-off only) or 2 (both), got {sides!r}")
    return sides



def describing_gain(xi, sides: int = 2):
    """N(xi): the fundamental out over the fundamental in; 1 at and above xi = 1."""
    sides = _sides(sides)
    xi = np.minimum(np.asarray(domain.positive("xi", xi)), 1.0)
    both = (2 / math.pi) * (np.arcsin(xi) + xi * np.sqrt(1 - xi * xi))
    return domain.result(both if sides == 2 else (1 + both) / 2)


def amplitude_ratio(xi, sides: int = 2):
    """Output amplitude over the amplitude at the clip onset, N(xi)/xi (k in the sizing steps)."""
    xi = domain.positive("xi", xi)
    return domain.result(describing_gain(xi, sides) / np.asarray(xi))


def dc_rise(xi, sides: int = 2):
    """Rise of the mean output over the clip level A_c (over I_q for cut-off at zero current).

    One side clipping: (sqrt(1 - xi^2) - xi acos xi) / (pi xi), the mean of the cut-away
    cap; both sides: 0, as the two caps cancel. 0 below the onset.
    """
    sides = _sides(sides)
    xi = np.minimum(np.asarray(domain.positive("xi", xi)), 1.0)
    if sides == 2:
        return domain.result(np.zeros_like(xi))
    return domain.result((np.sqrt(1 - xi * xi) - xi * np.arccos(xi)) / (math.pi * xi))


def hard_limit(x, level, sides: int = 2):
    """The limiter in the time domain: x cut at -level (and at +level with both sides)."""
    sides = _sides(sides)
    level = domain.positive("level", level)
    x = np.asarray(domain.finite("x", x))
    return domain.result(np.clip(x, -level, level) if sides == 2 else np.maximum(x, -level))


def pout(p_in, gain, p_in_clip, sides: int = 2):
    """Output power (W) at input power `p_in` (W), linear gain `gain`, clip onset `p_in_clip` (W)."""
    p_in = np.asarray(domain.non_negative("p_in", p_in))
    gain = domain.positive("gain", gain)
    p_in_clip = domain.positive("p_in_clip", p_in_clip)
    with np.errstate(divide="ignore"):
        xi = np.where(p_in > 0, np.sqrt(p_in_clip / np.where(p_in > 0, p_in, 1.0)), 1.0)
    return domain.result(gain * p_in * np.asarray(describing_gain(xi, sides)) ** 2)


def psat(gain, p_in_clip):
    """Saturated output power with both sides clipping: (16/pi^2) G P_in,clip."""
    gain = domain.positive("gain", gain)
    p_in_clip = domain.positive("p_in_clip", p_in_clip)
    return SATURATION_RATIO * gain * p_in_clip


@dataclass(frozen=True)
class P1dB:
    """The 1 dB compression point of the clipping model."""

    xi: float               # A_c / A at the point
    input_over_onset_db: float
    output_over_clip_db: float
    k: float                # output amplitude over the amplitude at the onset
    dc_rise: float          # rise of the mean over the clip level (one side clipping)
    p_in: float             # W
    p_out: float            # W


def p1db(gain, p_in_clip, sides: int = 2) -> P1dB:
    """Where the gain has fallen 1 dB: N(xi) = 10^(-1/20), solved by bracketing.

    Both sides clipping: 2.00 dB of input and 1.00 dB of output above the onset,
    k = 1.122, and Psat lies 1.10 dB above OP1dB. One side: xi = 0.668, k = 1.334.
    """
    sides = _sides(sides)
    gain = domain.positive("gain", gain)
    p_in_clip = domain.positive("p_in_clip", p_in_clip)
    # N runs from 4 xi/pi (both) or 1/2 (one side) near 0 up to 1 at xi = 1, rising.
    xi = brentq(lambda x: describing_gain(x, sides) - ONE_DB, 1e-9, 1.0, xtol=1e-15, rtol=1e-15)
    n = describing_gain(xi, sides)
    p_in = p_in_clip / xi**2
    return P1dB(xi=xi, input_over_onset_db=-20 * math.log10(xi),
                output_over_clip_db=20 * math.log10(n / xi), k=n / xi,
                dc_rise=dc_rise(xi, sides), p_in=p_in, p_out=gain * p_in * n * n)
