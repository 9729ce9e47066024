"""Output tank and L-match of a driver stage.

Relations of *Radio-Frequency Integrated Circuit Design*: the exercise of "Power
Amplifiers I & II", 1.1 (the output network with the device's C_DS absorbed into the
tank) and section "Class A amplifier" (optimum design for class A: the output match).
Scalars in SI units: F, H, ohm, S, Hz; omega = 2 pi f.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from goulan import domain


def _omega(f):
    return 2 * math.pi * domain.positive("f", f)


def susceptance(c, f):
    """Susceptance B = omega C in S of a capacitance `c` at frequency `f`."""
    c = domain.non_negative("c", c)
    return _omega(f) * c


def tank_capacitance(l, f, c_out):
    """Capacitance to add to the inductor `l` so that the tank resonates at `f`.

    C_tank = 1/(omega^2 L) - C_out: the device's output capacitance `c_out` is part of the
    tank ("Power Amplifiers I & II", exercise 1.1). C_tank = 0 is allowed (the device's C
    alone tunes L); a negative C_tank is a ValueError naming `l`, which is then too large
    for `c_out`: the largest L allowed is 1/(omega^2 C_out).
    """
    l = domain.positive("l", l)
    w = _omega(f)
    c_out = domain.non_negative("c_out", c_out)
    c_tank = 1 / (w**2 * l) - c_out
    if c_tank < 0:
        l_max = 1 / (w**2 * c_out)
        raise ValueError(
            f"l must not exceed 1/(omega^2 C_out) = {l_max!r} H with c_out = {c_out!r} F "
            f"at f = {f!r} Hz (C_tank would be {c_tank!r} F), got {l!r}")
    return c_tank


def series_r(l, f, q):
    """Series loss resistance R_s = omega L / Q in ohm of an inductor of quality `q`."""
    l = domain.positive("l", l)
    w = _omega(f)
    q = domain.positive("q", q)
    return w * l / q


def series_to_parallel(l, r_s, f):
    """Parallel equivalent (L_p, R_p) of the inductor `l` with series loss `r_s` at `f`.

    Q = omega L / R_s, R_p = R_s (1 + Q^2), L_p = L (1 + 1/Q^2); exact at `f` only.
    """
    l = domain.positive("l", l)
    r_s = domain.positive("r_s", r_s)
    q = _omega(f) * l / r_s
    return l * (1 + 1 / q**2), r_s * (1 + q**2)


@dataclass(frozen=True)
class LMatch:
    """An L-section between the resistances r_high and r_low at one frequency.

    The shunt element sits across r_high, the series element between it and r_low; seen
    from r_low the section with r_high behind it is r_low. x_series and x_shunt are the
    reactance magnitudes in ohm. Low-pass: series L (l_series) and shunt C (c_shunt).
    High-pass: series C (c_series) and shunt L (l_shunt).
    """

    r_high: float
    r_low: float
    q: float
    x_series: float
    x_shunt: float
    l_series: float
    c_shunt: float
    c_series: float
    l_shunt: float


def l_match(r_a, r_b, f):
    """L-section matching the resistances `r_a` and `r_b` at `f`, in either order.

    Section "Class A amplifier", output match: with R_high the larger and R_low the
    smaller, Q = sqrt(R_high/R_low - 1), X_series = Q R_low, X_shunt = R_high / Q; low
    pass L = X_series/omega, C = 1/(omega X_shunt); high pass C = 1/(omega X_series),
    L = X_shunt/omega. Equal resistances need no section: Q = 0, X_series = 0 and
    X_shunt infinite, so both series elements are shorts (L 0, C infinite) and both shunt
    elements opens (C 0, L infinite).
    """
    r_a = domain.positive("r_a", r_a)
    r_b = domain.positive("r_b", r_b)
    w = _omega(f)
    r_high, r_low = max(r_a, r_b), min(r_a, r_b)
    q = math.sqrt(r_high / r_low - 1)
    if q == 0:
        return LMatch(r_high, r_low, 0.0, 0.0, math.inf, 0.0, 0.0, math.inf, math.inf)
    x_s = q * r_low
    x_p = r_high / q
    return LMatch(r_high, r_low, q, x_s, x_p,
                  l_series=x_s / w, c_shunt=1 / (w * x_p),
                  c_series=1 / (w * x_s), l_shunt=x_p / w)
