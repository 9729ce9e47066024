"""Load line of a class A or class B stage: optimum load, bias, P_RF, P_DC, efficiency.

The collector swings between the knee voltage V_knee and V_max, the largest collector
voltage allowed, and its current between zero and the peak current I_max. SI units in
and out: volts, amperes, watts, ohms; efficiencies are fractions (0..1) and back-off is
the output back-off in dB. The equations are those of the lecture notes
*Radio-Frequency Integrated Circuit Design*, sections "Class A amplifier", "Class B
amplifiers" and "Back-off and efficiency for classes A and B".
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from goulan import domain


@dataclass(frozen=True)
class FullDrive:
    """The optimum load and the figures at full drive (swing from V_knee to V_max).

    r_opt: optimum load, ohm; p_rf: fundamental power into it, W; v_q: DC collector
    voltage, V; i_dc: mean collector current at full drive, A (in class A the bias
    current, the same at any drive; in class B I_max/pi, falling with the drive);
    p_dc: supply power at full drive, W; efficiency: p_rf / p_dc.
    """

    r_opt: float
    p_rf: float
    v_q: float
    i_dc: float
    p_dc: float
    efficiency: float


def _swing(v_max, v_knee, i_max):
    """The checked swing limits and peak current."""
    v_max = domain.positive("v_max", v_max)
    v_knee = domain.non_negative("v_knee", v_knee)
    v_knee = domain.below("v_knee", v_knee, v_max, "v_max")
    i_max = domain.positive("i_max", i_max)
    return v_max, v_knee, i_max


def _full_drive(v_max, v_knee, i_max, i_dc):
    """Figures common to classes A and B: the voltage swings (V_max - V_knee)/2 about
    V_q = (V_max + V_knee)/2 and the fundamental current is I_max/2."""
    r_opt = (v_max - v_knee) / i_max
    p_rf = (v_max - v_knee) * i_max / 8
    v_q = (v_max + v_knee) / 2
    p_dc = v_q * i_dc
    return FullDrive(r_opt, p_rf, v_q, i_dc, p_dc, p_rf / p_dc)


def class_a(v_max: float, v_knee: float, i_max: float) -> FullDrive:
    """Class A stage at full swing.

    From *Radio-Frequency Integrated Circuit Design*, section "Class A amplifier":
    R_opt = (V_max - V_knee)/I_max; P_RF = (V_max - V_knee) I_max / 8; bias point
    V_q = (V_max + V_knee)/2, I_q = I_max/2; P_DC = V_q I_q; efficiency P_RF/P_DC =
    (V_max - V_knee)/(2 (V_max + V_knee)), 50 % with zero knee.
    """
    v_max, v_knee, i_max = _swing(v_max, v_knee, i_max)
    return _full_drive(v_max, v_knee, i_max, i_max / 2)


def class_b(v_max: float, v_knee: float, i_max: float) -> FullDrive:
    """Class B stage (conduction angle pi, tuned load) at full swing.

    From *Radio-Frequency Integrated Circuit Design*, section "Class B amplifiers":
    the half-wave current has DC part I_max/pi and fundamental I_max/2, so R_opt and
    P_RF are those of class A, R_opt = (V_max - V_knee)/I_max and
    P_RF = (V_max - V_knee) I_max / 8; P_DC = V_q I_max/pi with V_q = (V_max + V_knee)/2;
    efficiency (pi/4)(V_max - V_knee)/(V_max + V_knee), pi/4 with zero knee.
    """
    v_max, v_knee, i_max = _swing(v_max, v_knee, i_max)
    return _full_drive(v_max, v_knee, i_max, i_max / math.pi)


def _power_ratio(backoff_db):
    """r = P_RF/P_RF,max for an output back-off in dB (at or above zero)."""
    return 10.0 ** (-domain.non_negative("backoff_db", backoff_db) / 10)


def efficiency_backoff_a(eta_max, backoff_db):
    """Class A efficiency at an output back-off: eta = eta_max * r.

    r = P_RF/P_RF,max = 10^(-backoff_db/10).

    From *Radio-Frequency Integrated Circuit Design*, section "Back-off and efficiency
    for classes A and B": the bias point, hence P_DC, does not move with the signal.
    backoff_db may be an array (returns an array); eta_max lies in (0, 1].
    """
    eta_max = domain.fraction("eta_max", eta_max)
    return eta_max * _power_ratio(backoff_db)


def efficiency_backoff_b(eta_max, backoff_db):
    """Class B efficiency at an output back-off: eta = eta_max * sqrt(r).

    r = P_RF/P_RF,max = 10^(-backoff_db/10).

    From *Radio-Frequency Integrated Circuit Design*, section "Back-off and efficiency
    for classes A and B": the DC current I_L/pi follows the signal amplitude I_L, so
    P_DC falls as sqrt(P_RF). backoff_db may be an array (returns an array); eta_max
    lies in (0, 1].
    """
    eta_max = domain.fraction("eta_max", eta_max)
    return eta_max * np.sqrt(_power_ratio(backoff_db))
