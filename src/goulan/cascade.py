"""Noise factor and third-order intercept of a cascade of stages, and two-tone figures.

Relations of *Radio-Frequency Integrated Circuit Design*, section "Cascade of blocks".
Noise factors and gains are linear ratios (gains are available power gains), intercepts
are powers in W unless the name ends in _dbm; stage 1 is the input stage.
"""

from __future__ import annotations

import numpy as np

from goulan import domain


def _list(name, values, check, allow_empty=False):
    """A list of numbers as a 1-D float array, each value held to `check`."""
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError(f"{name} must be a list of numbers, got {values!r}")
    if len(values) == 0 and allow_empty:
        return np.empty(0)
    arr = np.asarray(check(name, values), dtype=float)
    if arr.ndim != 1:
        raise ValueError(f"{name} must be a flat list of numbers, got {values!r}")
    return arr


def _gains(gains, n, stages_name, last_optional=True):
    """Available gains of n stages; with `last_optional` the last stage's may be left out."""
    g = _list("gains", gains, domain.positive, allow_empty=last_optional)
    allowed = (n, n - 1) if last_optional else (n,)
    if len(g) not in allowed:
        want = f"{n} or {n - 1}" if last_optional else f"{n}"
        raise ValueError(f"gains must hold {want} values for {n} {stages_name}, "
                         f"got {len(g)}")
    return g


def dbm_to_w(p_dbm):
    """Power in W of `p_dbm` dBm."""
    return 1e-3 * 10 ** (domain.finite("p_dbm", p_dbm) / 10)


def w_to_dbm(p_w):
    """Power in dBm of `p_w` W."""
    return 10 * np.log10(domain.positive("p_w", p_w) / 1e-3)


def friis(noise_factors, gains):
    """Noise factor of a cascade: F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ...

    `noise_factors` are linear (at least 1); `gains` the stages' available gains, one per
    stage (the last one unused) or one fewer.
    """
    f = _list("noise_factors", noise_factors, domain.finite)
    if np.any(f < 1):
        raise ValueError(f"noise_factors must be at least 1 each, got {noise_factors!r}")
    g = _gains(gains, len(f), "noise_factors")
    g_before = np.concatenate(([1.0], np.cumprod(g[:len(f) - 1])))
    return float(f[0] + np.sum((f[1:] - 1) / g_before[1:]))


def iip3_cascade(iip3s, gains):
    """Input IP3 in W of a cascade: 1/IIP3 = 1/IIP3_1 + G1/IIP3_2 + G1 G2/IIP3_3 + ...

    Each stage's IIP3 referred to the cascade's input; `gains` one per stage (the last one
    unused) or one fewer.
    """
    p = _list("iip3s", iip3s, domain.positive)
    g = _gains(gains, len(p), "iip3s")
    g_before = np.concatenate(([1.0], np.cumprod(g[:len(p) - 1])))
    return float(1 / np.sum(g_before / p))


def oip3_cascade(oip3s, gains):
    """Output IP3 in W of a cascade: 1/OIP3 = 1/OIP3_n + 1/(G_n OIP3_(n-1)) + ...

    Each stage's OIP3 referred to the cascade's output by the gains of the stages after it;
    `gains` one per stage (the first one unused). It equals IIP3 x G_total of
    `iip3_cascade` with OIP3_k = G_k IIP3_k.
    """
    p = _list("oip3s", oip3s, domain.positive)
    g = _gains(gains, len(p), "oip3s", last_optional=False)
    g_after = np.concatenate((np.cumprod(g[:0:-1])[::-1], [1.0]))
    return float(1 / np.sum(1 / (g_after * p)))


def oip3_two_tone(p_tone_dbm, p_im3_dbm):
    """Output IP3 in dBm from a two-tone test: OIP3 = P_tone + (P_tone - P_IM3)/2.

    `p_tone_dbm` is one tone's output power, `p_im3_dbm` one third-order product's; the
    product must lie below the tone.
    """
    p_tone = domain.finite("p_tone_dbm", p_tone_dbm)
    p_im3 = domain.below("p_im3_dbm", p_im3_dbm, p_tone, "p_tone_dbm")
    return p_tone + (p_tone - p_im3) / 2


def im3_slope(p_in_dbm_pair, p_im3_dbm_pair):
    """Slope in dB/dB of the IM3 product against drive between two drives (3 for a cubic)."""
    p_in = _list("p_in_dbm_pair", p_in_dbm_pair, domain.finite)
    p_im3 = _list("p_im3_dbm_pair", p_im3_dbm_pair, domain.finite)
    for name, arr, given in (("p_in_dbm_pair", p_in, p_in_dbm_pair),
                             ("p_im3_dbm_pair", p_im3, p_im3_dbm_pair)):
        if len(arr) != 2:
            raise ValueError(f"{name} must hold two values, got {given!r}")
    if p_in[1] == p_in[0]:
        raise ValueError(f"p_in_dbm_pair must hold two different drives, got {p_in_dbm_pair!r}")
    return float((p_im3[1] - p_im3[0]) / (p_in[1] - p_in[0]))


def backoff_for_c_im3(c_im3_now_dbc, c_im3_target_dbc):
    """Input back-off in dB that raises the carrier-to-IM3 ratio from now to the target.

    Each dB of back-off lowers the tone by 1 dB and the IM3 product by 3 dB, so C/IM3 rises
    2 dB: back-off = (target - now)/2. A target below now is a ValueError.
    """
    now = domain.finite("c_im3_now_dbc", c_im3_now_dbc)
    target = domain.finite("c_im3_target_dbc", c_im3_target_dbc)
    if target < now:
        raise ValueError(f"c_im3_target_dbc must not lie below c_im3_now_dbc ({now!r}), "
                         f"got {c_im3_target_dbc!r}")
    return (target - now) / 2


def c_im3_after_backoff(c_im3_dbc, backoff_db):
    """Carrier-to-IM3 ratio in dBc after `backoff_db` dB of input back-off: C/IM3 + 2 x back-off."""
    c = domain.finite("c_im3_dbc", c_im3_dbc)
    return c + 2 * domain.non_negative("backoff_db", backoff_db)
