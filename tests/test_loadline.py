"""Load-line equations of goulan.loadline held to hand calculations.

The worked numbers are those of *Radio-Frequency Integrated Circuit Design*, sections
"Class A amplifier", "Class B amplifiers" and "Back-off and efficiency for classes A and
B", and its exercises "Power Amplifiers I & II", 1.1 and 3.1.
"""

import math

import numpy as np
import pytest

from goulan.loadline import class_a, class_b, efficiency_backoff_a, efficiency_backoff_b


def test_class_a_worked_example():
    """Exercise "Power Amplifiers I & II", 1.1: V_max 10 V, V_knee 2 V, I_max 100 mA.
    Swing 8 V / 2 = 4 V over 50 mA: P_RF = 1/2 x 4 V x 50 mA = 100 mW;
    V_q = (10 + 2)/2 = 6 V, I_q = 50 mA; R_opt = 8 V / 100 mA = 80 ohm;
    P_DC = 6 V x 50 mA = 300 mW; efficiency 100/300 = 1/3."""
    a = class_a(10.0, 2.0, 0.1)
    assert a.p_rf == pytest.approx(0.100, rel=1e-12)
    assert a.v_q == pytest.approx(6.0, rel=1e-12)
    assert a.i_dc == pytest.approx(0.050, rel=1e-12)
    assert a.r_opt == pytest.approx(80.0, rel=1e-12)
    assert a.p_dc == pytest.approx(0.300, rel=1e-12)
    assert a.efficiency == pytest.approx(1 / 3, rel=1e-12)


def test_class_b_same_device():
    """Same device in class B: R_opt 80 ohm and P_RF 100 mW as in class A;
    I_DC = 100 mA / pi = 31.83 mA; P_DC = 6 V x 31.83 mA = 190.99 mW;
    efficiency (pi/4) x 8/12 = pi/6 = 52.36 %."""
    b = class_b(10.0, 2.0, 0.1)
    assert b.r_opt == pytest.approx(80.0, rel=1e-12)
    assert b.p_rf == pytest.approx(0.100, rel=1e-12)
    assert b.v_q == pytest.approx(6.0, rel=1e-12)
    assert b.i_dc == pytest.approx(0.1 / math.pi, rel=1e-12)
    assert b.p_dc == pytest.approx(0.6 / math.pi, rel=1e-12)
    assert b.efficiency == pytest.approx(math.pi / 6, rel=1e-12)


def test_zero_knee_efficiencies():
    """Zero knee: class A P_RF/P_DC = (V I/8)/(V/2 x I/2) = 1/2;
    class B (V I/8)/(V/2 x I/pi) = pi/4 = 78.54 %."""
    assert class_a(1.5, 0.0, 0.01).efficiency == pytest.approx(0.5, rel=1e-12)
    assert class_b(1.5, 0.0, 0.01).efficiency == pytest.approx(math.pi / 4, rel=1e-12)


def test_p_rf_factor_of_two():
    """P_RF = (1.5 V - 0.4 V) x 20 mA / 8 = 1.1 x 0.02 / 8 = 2.75 mW exactly in both
    classes; a 1/4 or 1/16 in place of 1/8 gives 5.5 or 1.375 mW."""
    assert class_a(1.5, 0.4, 0.020).p_rf == pytest.approx(2.75e-3, rel=1e-12)
    assert class_b(1.5, 0.4, 0.020).p_rf == pytest.approx(2.75e-3, rel=1e-12)


def test_class_a_backoff_exercise():
    """Exercise "Power Amplifiers I & II", 3.1: class A at 20 W (43 dBm) output at 1 dB
    compression, efficiency 35 %.
    C/IM3 from 15 to 30 dBc needs 7.5 dB of input back-off, so the linear output goes
    from 43 + 1 = 44 dBm to 36.5 dBm: 6.5 dB of output back-off from the compression
    point, and eta = 0.35 x 10^-0.65 = 7.84 %.
    The notes take 36.5 dBm = 4.467 W over P_DC = 20 W / 0.35 = 57.14 W = 7.818 %; there
    20 W is 43.01 dBm, not 43, so their back-off is 6.51 dB. Both round to 7.8 %, which is
    the figure held here, within 0.05 points. (The solution prints 4,667 W; 10^3.65 mW is
    4.467 W, and 7.818 % follows from 4.467 W.)"""
    p_compression_dbm = 43.0
    p_out_dbm = p_compression_dbm + 1.0 - 7.5
    eta = efficiency_backoff_a(0.35, p_compression_dbm - p_out_dbm)
    assert eta == pytest.approx(0.078, abs=0.0005)
    assert eta == pytest.approx(0.35 * 10 ** -0.65, rel=1e-12)


def test_class_b_backoff_6db():
    """6 dB of back-off: r = 10^-0.6 = 0.2512, sqrt(r) = 0.5012; class B keeps
    eta_max x 0.501 where class A keeps eta_max x 0.251."""
    assert efficiency_backoff_b(math.pi / 4, 6.0) == pytest.approx(
        math.pi / 4 * 0.501, abs=1e-3 * math.pi / 4)
    assert efficiency_backoff_b(1.0, 6.0) == pytest.approx(10 ** -0.3, rel=1e-12)
    assert efficiency_backoff_a(1.0, 6.0) == pytest.approx(0.251, abs=1e-3)


def test_backoff_array():
    """An array of back-off for plotting: 0, 3, 10, 20 dB gives r = 1, 0.501, 0.1, 0.01;
    class A at eta_max 0.5 gives 0.5 r, class B at pi/4 gives (pi/4) sqrt(r)."""
    backoff = np.array([0.0, 3.0, 10.0, 20.0])
    r = 10 ** (-backoff / 10)
    eta_a = efficiency_backoff_a(0.5, backoff)
    eta_b = efficiency_backoff_b(math.pi / 4, backoff)
    assert eta_a.shape == eta_b.shape == (4,)
    assert eta_a == pytest.approx(0.5 * r, rel=1e-12)
    assert eta_b == pytest.approx(math.pi / 4 * np.sqrt(r), rel=1e-12)
    assert eta_a[2] == pytest.approx(0.05, rel=1e-12)
    assert eta_b[3] == pytest.approx(math.pi / 40, rel=1e-12)


CLASSES = [class_a, class_b]
BACKOFFS = [efficiency_backoff_a, efficiency_backoff_b]


@pytest.mark.parametrize("stage", CLASSES)
@pytest.mark.parametrize("v_max, v_knee, i_max, name", [
    (10.0, 10.0, 0.1, "v_knee"),              # knee equal to V_max
    (10.0, 10.0 + 1e-9, 0.1, "v_knee"),       # knee a hair above V_max
    (10.0, -1e-12, 0.1, "v_knee"),            # negative knee
    (10.0, 2.0, 0.0, "i_max"),                # zero peak current
    (10.0, 2.0, -1e-12, "i_max"),             # negative peak current
    (0.0, 0.0, 0.1, "v_max"),                 # no swing at all
    ("abc", 2.0, 0.1, "v_max"),               # garbled
    (10.0, float("nan"), 0.1, "v_knee"),
    (10.0, 2.0, "abc", "i_max"),
])
def test_swing_out_of_domain(stage, v_max, v_knee, i_max, name):
    """Each value lies just past its limit: V_knee < V_max, V_knee >= 0, I_max > 0."""
    with pytest.raises(ValueError, match=name):
        stage(v_max, v_knee, i_max)


@pytest.mark.parametrize("stage, v_max, v_knee, i_max, expected", [
    # knee a hair below V_max
    (class_a, 10.0, 10.0 - 1e-9, 0.1, (1e-8, 1.25e-11, 10.0, 0.05, 0.5, 2.5e-11)),
    (class_b, 10.0, 10.0 - 1e-9, 0.1, (1e-8, 1.25e-11, 10.0, 0.03183099, 0.3183099, 3.926991e-11)),
    # zero knee
    (class_a, 10.0, 0.0, 0.1, (100.0, 0.125, 5.0, 0.05, 0.25, 0.5)),
    (class_b, 10.0, 0.0, 0.1, (100.0, 0.125, 5.0, 0.03183099, 0.1591549, 0.7853982)),
    # a picoampere of peak current
    (class_a, 10.0, 2.0, 1e-12, (8e12, 1e-12, 6.0, 5e-13, 3e-12, 0.3333333)),
    (class_b, 10.0, 2.0, 1e-12, (8e12, 1e-12, 6.0, 3.183099e-13, 1.909859e-12, 0.5235988)),
])
def test_swing_just_inside(stage, v_max, v_knee, i_max, expected):
    """R_opt = (V_max - V_knee)/I_max, P_RF = (V_max - V_knee) I_max/8, V_q = (V_max + V_knee)/2
    and P_DC = V_q I_DC, with I_DC = I_max/2 in class A and I_max/pi in class B.
    With the knee 1 nV below 10 V at 100 mA, R_opt = 1e-9/0.1 = 10 nohm, P_RF = 1e-9 x 0.1/8
    = 12.5 pW and V_q = 10 V. Class A draws 50 mA, so P_DC = 0.5 W and the efficiency is
    12.5 pW/0.5 W = 2.5e-11. Class B draws 31.83099 mA, 318.3099 mW and gives 3.926991e-11.
    With zero knee, 10 V and 100 mA, R_opt = 100 ohm, P_RF = 10 x 0.1/8 = 125 mW and V_q = 5 V.
    Class A gives 250 mW and 1/2, class B 5 V x 31.83099 mA = 159.1549 mW and pi/4 = 0.7853982.
    At 1 pA peak, 10 V and a 2 V knee, R_opt = 8/1e-12 = 8e12 ohm, P_RF = 8 x 1e-12/8 = 1 pW and
    V_q = 6 V. Class A draws 0.5 pA, 3 pW and gives 1/3, class B 0.3183099 pA, 1.909859 pW and
    pi/6 = 0.5235988."""
    full = stage(v_max, v_knee, i_max)
    figures = (full.r_opt, full.p_rf, full.v_q, full.i_dc, full.p_dc, full.efficiency)
    assert figures == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("curve", BACKOFFS)
@pytest.mark.parametrize("eta_max, backoff_db, name", [
    (0.5, -1e-9, "backoff_db"),                 # negative back-off
    (0.5, np.array([0.0, -1e-9]), "backoff_db"),
    (0.0, 3.0, "eta_max"),                      # efficiency at zero
    (1 + 1e-9, 3.0, "eta_max"),                 # efficiency a hair above 1
    (0.5, "abc", "backoff_db"),                 # garbled
    (float("nan"), 3.0, "eta_max"),
])
def test_backoff_out_of_domain(curve, eta_max, backoff_db, name):
    """Back-off at or above 0 dB, eta_max in (0, 1]."""
    with pytest.raises(ValueError, match=name):
        curve(eta_max, backoff_db)


@pytest.mark.parametrize("curve, eta_max, backoff_db, expected", [
    (efficiency_backoff_a, 0.5, 0.0, 0.5),              # no back-off
    (efficiency_backoff_b, 0.5, 0.0, 0.5),
    (efficiency_backoff_a, 1.0, 3.0, 0.5011872),        # eta_max at its limit of 1
    (efficiency_backoff_b, 1.0, 3.0, 0.7079458),
    (efficiency_backoff_a, 1e-9, 3.0, 5.011872e-10),    # eta_max just above 0
    (efficiency_backoff_b, 1e-9, 3.0, 7.079458e-10),
])
def test_backoff_just_inside(curve, eta_max, backoff_db, expected):
    """At 3 dB r = 10^-0.3 = 0.5011872, so class A keeps eta_max x 0.5011872 and class B
    eta_max x sqrt(0.5011872) = eta_max x 0.7079458. At 0 dB both keep exactly eta_max."""
    eta = curve(eta_max, backoff_db)
    assert eta == pytest.approx(expected, rel=1e-6, abs=0)
    if backoff_db == 0:
        assert eta == eta_max
