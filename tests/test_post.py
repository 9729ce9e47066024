"""The post scripts of the p1db and twotone benches (goulan.post) on synthetic run folders.

Each synthetic folder is written as the benches write theirs (a setup file and wrdata
captures of a window with both of its ends), with waveforms whose figures are known by hand.
"""

import math

import numpy as np
import pytest

from goulan import post, spectrum

F0 = 5e9
DRIVES = [-30, -12, -11, -10, -9, -8]
# compression (dB) at each drive: 1 dB halfway between -10 and -9 (P_in -9.5 dBm)
COMPRESSION = [0, 0.1, 0.3, 0.6, 1.4, 2.5]
GAIN = 13.0


def write(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in r) for r in rows) + "\n")


def p1db_folder(folder, q2_rest=0.9, qr=0.9, qsh=0.8, drives=DRIVES, window_periods=10, setup=None, skip=None,
                order=None):
    """A p1db run: at drive k, output tone from the gain curve, supply current 9 + k mA,
    Q2's VCE q2_rest +/- (0.1 + 0.05 k), Q1's 0.56 +/- (0.02 k), Qr's qr and Qsh's qsh flat.
    The captures are written in `order` (indices into drives; default as listed), as the
    bench's search writes them."""
    folder.mkdir(parents=True, exist_ok=True)
    order = list(range(len(drives))) if order is None else order
    listed = " ".join(str(drives[k]) for k in order)
    (folder / "p1db_setup.txt").write_text(setup if setup is not None else
                                          f"f0_hz = 5E+09\nr_load_ohm = 50\ndrives_dbm = {listed}\n")
    n = 10 * window_periods + 1
    t = 10e-9 + np.arange(n) * (1 / F0 / 10)
    w = np.cos(2 * np.pi * F0 * t)
    for position, k in enumerate(order):
        d = drives[k]
        if position == skip:
            continue
        a_in = math.sqrt(2 * 50 * 1e-3 * 10 ** (d / 10))          # matched: delivered = available
        a_out = math.sqrt(2 * 50 * 1e-3 * 10 ** ((d + GAIN - COMPRESSION[k]) / 10))
        s2, s1 = 0.1 + 0.05 * k, 0.02 * k
        vc1 = 0.56 - s1 * w
        cols = [t, np.full(n, float(d)), 2 * a_in * w, a_in * w, -a_out * w, np.full(n, 1.5),
                np.full(n, 9e-3 + k * 1e-3), vc1 + q2_rest - s2 * w, vc1, np.zeros(n), np.full(n, qr + 0.01), np.full(n, 0.01), np.full(n, qsh)]
        write(folder / f"p1db_{position}", ["time", *post.P1DB_COLUMNS], cols)
    return folder


def test_p1db_figures_by_hand(tmp_path):
    """P_in at P1dB -9.5 dBm, P_out +2.5 dBm; current halfway between 12 and 13 mA; Q2's
    least VCE 0.9 - (0.1 + 0.05 x 3.5) = 0.625 V, Q1's 0.56 - 0.07 = 0.49 V: the least is Q1;
    peak 0.9 + 0.275 = 1.175 V (Q2). PAE: (P_out - P_in) / (1.5 V x 12.5 mA)."""
    f, rows = post.p1db_figures(p1db_folder(tmp_path / "run"))
    assert len(rows) == len(DRIVES)
    assert f["op1db_dbm"] == pytest.approx(2.5, abs=1e-6)
    assert f["ip1db_dbm"] == pytest.approx(-9.5, abs=1e-6)
    assert f["gain_ss_db"] == pytest.approx(GAIN, abs=1e-6)
    assert f["idd_ma"] == pytest.approx(12.5, abs=1e-6)
    assert f["vce_min_q2_v"] == pytest.approx(0.625, abs=1e-6)
    assert f["vce_min_q1_v"] == pytest.approx(0.49, abs=1e-6)
    assert f["vce_min_v"] == pytest.approx(0.49, abs=1e-6)
    assert f["vce_peak_v"] == pytest.approx(1.175, abs=1e-6)
    pout = 0.5 * (10 ** ((-10 + 13 - 0.6) / 10) + 10 ** ((-9 + 13 - 1.4) / 10)) * 1e-3
    pin = 0.5 * (10 ** (-10 / 10) + 10 ** (-9 / 10)) * 1e-3
    assert f["pae_pct"] == pytest.approx(100 * (pout - pin) / (1.5 * 12.5e-3), rel=1e-6)
    assert f["fit_gap_db"] < 1e-6


def test_p1db_least_and_peak_vce_in_the_other_order(tmp_path):
    """Q2 at rest 0.7 V and Qr at 1.2 V: Q2's least VCE (0.7 - 0.275 = 0.425 V) is now below
    Q1's 0.49 V, and Qr's 1.2 V above Q2's peak 0.975 V: the least is Q2's, the peak Qr's."""
    f, _ = post.p1db_figures(p1db_folder(tmp_path / "run", q2_rest=0.7, qr=1.2))
    assert f["vce_min_v"] == pytest.approx(0.425, abs=1e-6)
    assert f["vce_min_v"] == f["vce_min_q2_v"] < f["vce_min_q1_v"]
    assert f["vce_peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert f["vce_peak_v"] == f["vce_peak_qr_v"] > f["vce_peak_q2_v"]


def test_p1db_peak_vce_of_qsh(tmp_path):
    """Qsh at 1.3 V lies above Q2's peak 1.175 V and Qr's 0.9 V: the peak is Qsh's; at 1.1 V
    it lies below Q2's, and the peak is Q2's again."""
    high, _ = post.p1db_figures(p1db_folder(tmp_path / "high", qsh=1.3))
    assert high["vce_peak_v"] == high["vce_peak_qsh_v"] == pytest.approx(1.3, abs=1e-6)
    low, _ = post.p1db_figures(p1db_folder(tmp_path / "low", qsh=1.1))
    assert low["vce_peak_v"] == low["vce_peak_q2_v"] == pytest.approx(1.175, abs=1e-6)
    assert low["vce_peak_qsh_v"] == pytest.approx(1.1, abs=1e-6)


def test_p1db_drives_in_the_order_of_a_search(tmp_path):
    """The search runs -30, then -10, -9 (compressed 1.4 dB), back to -11 and -12 in the
    bench's order of its captures: the figures are those of the sweep written in order."""
    listed, _ = post.p1db_figures(p1db_folder(tmp_path / "listed"))
    searched, rows = post.p1db_figures(p1db_folder(tmp_path / "searched", order=[0, 3, 4, 2, 1, 5]))
    assert [r["pav_dbm"] for r in rows] == DRIVES
    assert searched == pytest.approx(listed, abs=1e-12)


def test_p1db_drive_run_twice_is_refused(tmp_path):
    with pytest.raises(Exception, match="must rise"):
        post.p1db_figures(p1db_folder(tmp_path / "run", order=[0, 1, 2, 3, 3, 4, 5]))


@pytest.mark.parametrize("setup, message", [
    ("f0_hz = 5E+09\nr_load_ohm = 50\n", "no drives_dbm"),
    ("f0_hz = 5E+09\nr_load_ohm = 50 60\ndrives_dbm = -30 -12\n", "must be one number"),
    ("f0_hz = 5E+09\nr_load_ohm = fifty\ndrives_dbm = -30\n", "does not parse"),
    ("f0_hz 5E+09\n", "does not parse"),
])
def test_garbled_setup_is_refused(tmp_path, setup, message):
    with pytest.raises(post.PostError, match=message):
        post.p1db_figures(p1db_folder(tmp_path / "run", setup=setup))


def test_missing_setup_and_capture_are_refused(tmp_path):
    folder = p1db_folder(tmp_path / "run", skip=3)
    with pytest.raises(spectrum.SpectrumError, match="p1db_3"):
        post.p1db_figures(folder)
    (folder / "p1db_setup.txt").unlink()
    with pytest.raises(post.PostError, match="missing"):
        post.p1db_figures(folder)


def test_drive_that_differs_from_the_setup_is_refused(tmp_path):
    folder = p1db_folder(tmp_path / "run")
    (folder / "p1db_setup.txt").write_text("f0_hz = 5E+09\nr_load_ohm = 50\ndrives_dbm = -30 -12 -11 -10 -9 -7\n")
    with pytest.raises(post.PostError, match="where the setup lists -7"):
        post.p1db_figures(folder)


def test_window_not_whole_periods_is_refused(tmp_path):
    folder = p1db_folder(tmp_path / "run")
    text = (folder / "p1db_0").read_text().splitlines()
    (folder / "p1db_0").write_text("\n".join(text[:-1]) + "\n")     # one sample short
    with pytest.raises(post.PostError, match="not whole periods"):
        post.p1db_figures(folder)


def twotone_folder(folder, a=0.05, a1=3.0, a3=-40.0, ptone=-22):
    """A pure cubic of two tones at 4.995 and 5.000 GHz over 200 ns at 10 ps."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "twotone_setup.txt").write_text(
        f"f1_hz = 4.995E+09\nf2_hz = 5E+09\nr_load_ohm = 50\nptone_dbm = {ptone}\n")
    t = np.arange(20001) * 10e-12
    v = a * (np.cos(2 * np.pi * 4.995e9 * t) + np.cos(2 * np.pi * 5e9 * t))
    write(folder / "twotone_0", ["time", *post.TWOTONE_COLUMNS],
          [t, a1 * v + a3 * v ** 3, np.full(len(t), 1.5), np.full(len(t), 9.7e-3)])
    return folder


def test_twotone_figures_by_hand(tmp_path):
    """Tone a1 A + (9/4) a3 A^3 = 0.15 - 0.0113 V, product (3/4) |a3| A^3 = 3.75 mV:
    OIP3 = P_tone + (P_tone - P_IM3) / 2 with those amplitudes into 50 ohm."""
    f = post.twotone_figures(twotone_folder(tmp_path / "run"))
    tone = 3.0 * 0.05 - 2.25 * 40 * 0.05 ** 3
    im3 = 0.75 * 40 * 0.05 ** 3
    p_tone, p_im3 = spectrum.dbm(tone, 50), spectrum.dbm(im3, 50)
    assert f["ptone_lo_dbm"] == pytest.approx(p_tone, abs=1e-6)
    assert f["im3_hi_dbm"] == pytest.approx(p_im3, abs=1e-6)
    assert f["oip3_dbm"] == pytest.approx(p_tone + (p_tone - p_im3) / 2, abs=1e-6)
    assert f["idd_ma"] == pytest.approx(9.7)
    assert f["gain_tone_db"] == pytest.approx(p_tone + 22, abs=1e-6)


def test_twotone_too_near_compression_is_refused(tmp_path):
    """a1 A = 0.092 V against (9/4) |a3| A^3 = 0.090 V: the tone is 2 mV, the product 30 mV."""
    with pytest.raises(Exception, match="not below its tone"):
        post.twotone_figures(twotone_folder(tmp_path / "run", a=0.1, a1=0.92, a3=-40.0))


def test_main_prints_figures_or_one_error_and_exits_1(tmp_path, capsys):
    assert post.main(["p1db", str(p1db_folder(tmp_path / "good"))]) == 0
    out = capsys.readouterr().out
    assert "op1db_dbm = 2.5" in out and "vce_min_v = 0.49" in out
    bad = tmp_path / "bad"
    bad.mkdir()
    assert post.main(["twotone", str(bad)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.startswith("error:") and out.err.count("\n") == 1
    assert post.main(["p1db", str(tmp_path / "nowhere")]) == 1
    assert post.main(["noise"]) == 2
