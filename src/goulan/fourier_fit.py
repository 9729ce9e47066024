"""Tone amplitudes by a least-squares fit of sinusoids at known frequencies.

The second method for `goulan.spectrum`, written apart from it: no FFT and no bin
arithmetic. The samples x(t) are fitted by a constant plus a cosine and a sine at each
given frequency (numpy's lstsq); the peak amplitude of a tone is the root of the sum of the
squares of its two coefficients. On a capture of whole periods every tone that is fitted is
orthogonal to every other tone on the capture's grid, so the fit and the FFT must agree;
they disagree where one of them reads the wrong frequency, scale or sample.
"""

from __future__ import annotations

import numpy as np


def fit_amplitudes(time, x, freqs) -> dict[float, float]:
    """Peak amplitude of x at each frequency in freqs (Hz), fitted together with a constant."""
    t = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    freqs = [float(f) for f in freqs]
    if t.shape != x.shape or t.ndim != 1:
        raise ValueError("time and x must be one-dimensional and of equal length")
    if len(set(freqs)) != len(freqs) or any(f <= 0 for f in freqs):
        raise ValueError(f"frequencies must be distinct and above 0: {freqs}")
    if len(t) < 2 * len(freqs) + 1:
        raise ValueError("fewer samples than fitted coefficients")
    t0 = t - t[0]
    basis = [np.ones_like(t0)]
    for f in freqs:
        basis += [np.cos(2 * np.pi * f * t0), np.sin(2 * np.pi * f * t0)]
    coef, *_ = np.linalg.lstsq(np.column_stack(basis), x, rcond=None)
    return {f: float(np.hypot(coef[1 + 2 * i], coef[2 + 2 * i])) for i, f in enumerate(freqs)}
