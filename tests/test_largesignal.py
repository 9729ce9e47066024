"""goulan.largesignal: P1dB of a drive sweep, PAE and OIP3, against hand values."""

import pytest

from goulan.largesignal import LargeSignalError, oip3, p1db, pae_pct

PAV = [-30, -12, -11, -10, -9, -8]


def sweep(compressions, gain=13.0):
    """Output powers of a sweep with the given compression (dB) at each drive."""
    return [p + gain - c for p, c in zip(PAV, compressions)]


def test_crossing_interpolated_by_hand():
    """Compression 0.6 dB at -10 and 1.4 dB at -9: 1 dB halfway, P_in -9.5 dBm,
    P_out = -9.5 + 13 - 1 = +2.5 dBm; a figure 10 at -10 and 20 at -9 reads 15 there."""
    b = p1db(PAV, sweep([0, 0.1, 0.3, 0.6, 1.4, 2.5]))
    assert (b.k, b.t) == (4, pytest.approx(0.5))
    assert b.pin_db == pytest.approx(-9.5)
    assert b.pout_db == pytest.approx(2.5)
    assert b.gain_ss_db == pytest.approx(13.0)
    assert b.at([0, 0, 0, 10, 20, 0]) == pytest.approx(15.0)


def test_just_past_and_just_short_of_one_db():
    past = p1db(PAV, sweep([0, 0.1, 0.3, 0.6, 0.8, 1.001]))
    assert past.k == 5 and past.t == pytest.approx(0.2 / 0.201)
    with pytest.raises(LargeSignalError, match="never compresses"):
        p1db(PAV, sweep([0, 0.1, 0.3, 0.6, 0.8, 0.999]))


def test_compressed_at_the_second_drive_is_an_error():
    with pytest.raises(LargeSignalError, match="second drive"):
        p1db(PAV, sweep([0, 1.0, 1.5, 2, 2.5, 3]))
    # just short of it at the second drive is a figure
    assert p1db(PAV, sweep([0, 0.99, 1.5, 2, 2.5, 3])).k == 2


def test_first_crossing_is_taken_when_the_gain_recovers():
    b = p1db(PAV, sweep([0, 0.2, 1.2, 0.8, 1.5, 2.0]))
    assert b.k == 2


@pytest.mark.parametrize("pav, pout, message", [
    ([-30, -20], [-17, -7], "at least 3"),
    ([-30, -20, -20], [-17, -7, -8], "rise"),
    ([-30, -20, -10], [-17, -7], "equal length"),
    ([-30, -20, -10], [-17, float("nan"), 2], "not a number"),
])
def test_bad_sweeps_are_refused(pav, pout, message):
    with pytest.raises(LargeSignalError, match=message):
        p1db(pav, pout)


def test_pae_by_hand():
    """(10 mW - 1 mW) / 20 mW = 45 %."""
    assert pae_pct(10e-3, 1e-3, 20e-3) == pytest.approx(45.0)
    with pytest.raises(LargeSignalError):
        pae_pct(1e-3, 0, 0)


def test_oip3_by_hand_and_the_worse_product_in_both_orders():
    """Tone -8 dBm, product -56 dBm: OIP3 = -8 + 48 / 2 = +16 dBm; the other side's product
    2 dB higher gives +15 dBm, and the figure is the lesser whichever side it is on."""
    a = oip3(-8, -8, -56, -54)
    assert (a["oip3_lo_dbm"], a["oip3_hi_dbm"], a["oip3_dbm"]) == (16, 15, 15)
    b = oip3(-8, -8, -54, -56)
    assert (b["oip3_lo_dbm"], b["oip3_hi_dbm"], b["oip3_dbm"]) == (15, 16, 15)


def test_oip3_refuses_a_product_above_its_tone_and_a_nan():
    with pytest.raises(LargeSignalError, match="not below"):
        oip3(-8, -8, -7, -50)
    with pytest.raises(LargeSignalError, match="finite"):
        oip3(-8, float("nan"), -50, -50)
