"""Cascade noise factor and IP3, and two-tone figures of goulan.cascade, against hand
calculations."""

import math

import pytest

from goulan.cascade import (backoff_for_c_im3, c_im3_after_backoff, dbm_to_w, friis,
                            iip3_cascade, im3_slope, oip3_cascade, oip3_two_tone, w_to_dbm)


def db(x):
    return 10 ** (x / 10)


def test_dbm_w_round_trip():
    # 0 dBm = 1 mW, 10 dBm = 10 mW, -30 dBm = 1 uW.
    assert dbm_to_w(0.0) == pytest.approx(1e-3, rel=1e-12)
    assert dbm_to_w(10.0) == pytest.approx(10e-3, rel=1e-12)
    assert w_to_dbm(1e-6) == pytest.approx(-30.0, abs=1e-12)


def test_friis_notes_exercise():
    # *Radio-Frequency Integrated Circuit Design*, exercise "Power Amplifiers I & II", 5.2:
    # NF 1.1 dB (F 1.2882), G 8 dB (6.3096), then NF 2 dB (F 1.5849), G 20 dB:
    # F = 1.2882 + (1.5849 - 1)/6.3096 = 1.3809.
    f = friis([db(1.1), db(2.0)], [db(8.0), db(20.0)])
    assert f == pytest.approx(1.3809, rel=1e-4)


def test_friis_other_order():
    # The 2 dB / 20 dB stage first: F = 1.5849 + (1.2882 - 1)/100 = 1.5878 (the notes print
    # 1.589); the order swap is caught.
    f = friis([db(2.0), db(1.1)], [db(20.0), db(8.0)])
    assert f == pytest.approx(1.5878, rel=1e-4)


def test_friis_last_gain_optional():
    """F = 1.288250 + (1.584893 - 1)/6.309573 = 1.380949 whether the last stage's gain is left
    out or given as 1e6. One stage alone is its own F."""
    assert friis([db(1.1), db(2.0)], [db(8.0)]) == pytest.approx(1.380949, rel=1e-6)
    assert friis([db(1.1), db(2.0)], [db(8.0), 1e6]) == pytest.approx(1.380949, rel=1e-6)
    assert friis([db(1.1)], []) == pytest.approx(db(1.1), rel=1e-15)


def test_iip3_cascade_both_orders():
    # A: IIP3 10 mW, G 10; B: IIP3 100 mW, G 2.
    # A then B: 1/IIP3 = 1/10 + 10/100 = 0.2 /mW -> 5 mW.
    # B then A: 1/IIP3 = 1/100 + 2/10 = 0.21 /mW -> 4.762 mW.
    assert iip3_cascade([10e-3, 100e-3], [10, 2]) == pytest.approx(5e-3, rel=1e-12)
    assert iip3_cascade([100e-3, 10e-3], [2, 10]) == pytest.approx(1 / 0.21 * 1e-3, rel=1e-12)
    assert iip3_cascade([10e-3, 100e-3], [10]) == pytest.approx(5e-3, rel=1e-12)


def test_oip3_cascade_agrees_with_iip3_times_gain():
    # OIP3_A = 10 x 10 mW = 100 mW, OIP3_B = 2 x 100 mW = 200 mW.
    # A then B: 1/OIP3 = 1/200 + 1/(2 x 100) = 0.01 /mW -> 100 mW = 5 mW x 20.
    # B then A: 1/OIP3 = 1/100 + 1/(10 x 200) = 0.0105 /mW -> 95.24 mW = 4.762 mW x 20.
    assert oip3_cascade([100e-3, 200e-3], [10, 2]) == pytest.approx(100e-3, rel=1e-12)
    for iip3s, gains in (([10e-3, 100e-3], [10, 2]), ([100e-3, 10e-3], [2, 10]),
                         ([3e-3, 40e-3, 0.5], [4.0, 12.0, 1.5])):
        oip3s = [p * g for p, g in zip(iip3s, gains)]
        assert oip3_cascade(oip3s, gains) == pytest.approx(
            iip3_cascade(iip3s, gains) * math.prod(gains), rel=1e-12)
    assert oip3_cascade([200e-3, 100e-3], [2, 10]) == pytest.approx(1 / 0.0105 * 1e-3,
                                                                     rel=1e-12)


def test_oip3_two_tone():
    # -10 + (-10 - (-50))/2 = -10 + 20 = +10 dBm.
    assert oip3_two_tone(-10.0, -50.0) == pytest.approx(10.0, abs=1e-12)


def test_im3_slope():
    # (-54 - (-60)) / (-23 - (-25)) = 6 / 2 = 3.0 dB/dB.
    assert im3_slope([-25.0, -23.0], [-60.0, -54.0]) == pytest.approx(3.0, abs=1e-12)


def test_backoff_notes_exercise_3_1():
    # Exercise "Power Amplifiers I & II", 3.1: C/IM3 from 15 to 30 dBc: (30 - 15)/2 = 7.5 dB; and back: 15 + 2 x 7.5 = 30 dBc.
    assert backoff_for_c_im3(15.0, 30.0) == pytest.approx(7.5, abs=1e-12)
    assert c_im3_after_backoff(15.0, 7.5) == pytest.approx(30.0, abs=1e-12)


@pytest.mark.parametrize("call, name", [
    (lambda: friis([1 - 1e-9, 2.0], [10.0]), "noise_factors"),
    (lambda: friis([1.5, 2.0], [0.0]), "gains"),
    (lambda: friis([1.5, 2.0], [10.0, 2.0, 3.0]), "gains"),
    (lambda: friis([1.5, 2.0, 3.0], [10.0]), "gains"),
    (lambda: friis([], []), "noise_factors"),
    (lambda: friis([1.5, math.nan], [10.0]), "noise_factors"),
    (lambda: friis("1.5", [10.0]), "noise_factors"),
    (lambda: friis([1.5, 2.0], ["ten"]), "gains"),
    (lambda: friis([1.5, 2.0], 10.0), "gains"),
    (lambda: iip3_cascade([0.0, 0.1], [10.0]), "iip3s"),
    (lambda: iip3_cascade([0.01, 0.1], [-1.0]), "gains"),
    (lambda: iip3_cascade([], [10.0]), "iip3s"),
    (lambda: iip3_cascade([0.01, 0.1], [10.0, 2.0, 3.0]), "gains"),
    (lambda: oip3_cascade([0.1, 0.2], [10.0]), "gains"),
    (lambda: oip3_cascade([0.1, math.nan], [10.0, 2.0]), "oip3s"),
    (lambda: oip3_two_tone(-10.0, -10.0), "p_im3_dbm"),
    (lambda: oip3_two_tone(math.nan, -50.0), "p_tone_dbm"),
    (lambda: im3_slope([-25.0, -25.0], [-60.0, -54.0]), "p_in_dbm_pair"),
    (lambda: im3_slope([-25.0, -23.0, -21.0], [-60.0, -54.0]), "p_in_dbm_pair"),
    (lambda: im3_slope([-25.0, -23.0], [-60.0, "x"]), "p_im3_dbm_pair"),
    (lambda: backoff_for_c_im3(15.0, 15.0 - 1e-9), "c_im3_target_dbc"),
    (lambda: backoff_for_c_im3("fifteen", 30.0), "c_im3_now_dbc"),
    (lambda: c_im3_after_backoff(15.0, -1e-9), "backoff_db"),
    (lambda: w_to_dbm(0.0), "p_w"),
    (lambda: dbm_to_w(math.inf), "p_dbm"),
])
def test_outside_domain_names_argument(call, name):
    # Just past each limit (F 1 - 1e-9, G 0, IIP3 0, IM3 at the tone, equal drives, target
    # 1e-9 dB below now, back-off -1e-9 dB), wrong list lengths, empty lists, garbled values:
    # a ValueError whose message begins with the argument's name.
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        call()


def test_just_inside_limits():
    """F = 1 exactly is a noiseless stage, F = 1 + (1 - 1)/1e-300 = 1, and a gain of 1e-300
    just above 0 divides the next stage's F - 1 = 1, giving 1 + 1/1e-300 = 1e300.
    IM3 1e-9 dB below the tone gives OIP3 = -10 + 1e-9/2 = -9.9999999995 dBm.
    A target equal to now needs no back-off and one 1e-9 dB above it needs 0.5e-9 dB.
    No back-off leaves C/IM3 at 15 dBc and 1e-9 dB raises it to 15 + 2e-9 = 15.000000002 dBc."""
    assert friis([1.0, 1.0], [1e-300]) == 1.0
    assert friis([1.0, 2.0], [1e-300]) == pytest.approx(1e300, rel=1e-12)

    assert oip3_two_tone(-10.0, -10.0 - 1e-9) == pytest.approx(-9.9999999995, abs=1e-13)

    assert backoff_for_c_im3(15.0, 15.0) == 0.0
    assert backoff_for_c_im3(15.0, 15.0 + 1e-9) == pytest.approx(0.5e-9, rel=1e-6, abs=0)
    assert c_im3_after_backoff(15.0, 0.0) == 15.0
    assert c_im3_after_backoff(15.0, 1e-9) == pytest.approx(15.000000002, abs=1e-13)
