"""The p1db and twotone benches run by ngspice on the schematic netlist at tt: convergence
of each bench's fixed step, the post scripts on real runs, and the second methods.

- p1db: the bench's 4 ps step against 1 ps: OP1dB within 0.1 dB, the least and the largest
  VCE within 5 mV (the bench wants the largest step that passes: a 4 ps drive costs about
  1.5 s of CPU, a 1 ps one 4.5 s).
- p1db: the output power of one drive (P_av = -8 dBm) from goulan.spectrum against
  ngspice's own `fourier` of the same run, within 0.05 dB (a factor of 2 in amplitude is 6 dB).
- p1db and twotone: the FFT against the least-squares fit (goulan.fourier_fit) on the real
  captures, within 0.05 dB (the post script fails a run past that; here it is asserted).
- twotone: half the step and half the reltol move OIP3 by at most 0.1 dB; the IM3 slope
  between -27 and -22 dBm a tone is 3 +/- 0.3 (third-order region).

All runs go into one process pool (one ngspice thread each), so that two cores share them.
"""

import math
import re
from pathlib import Path

import pytest

from goulan import post, spectrum
from goulan.ngspice import Job, RunError, bench_deck, run_jobs

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "design" / "pa_driver_5g"
NETLIST = BLOCK / "netlist" / "pa_driver_5g.spice"


def edit(deck: str, old: str, new: str) -> str:
    """Replace one exact line fragment of a bench; a bench that lacks it fails the test."""
    if deck.count(old) != 1:
        raise AssertionError(f"the bench has {deck.count(old)} copies of {old!r}, not one")
    return deck.replace(old, new)


def bench(name: str, **changes) -> str:
    """The bench `name` on the schematic netlist at tt, with each change (old, new) made."""
    deck = bench_deck(BLOCK / "benches" / f"{name}.sp", NETLIST)
    for old, new in changes.values():
        deck = edit(deck, old, new)
    return deck


FOURIER_LINE = re.compile(r"^\s*1\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s", re.M)


def fourier_fundamentals(text: str) -> list[float]:
    """The magnitude of harmonic 1 of each fourier table, whose frequency must be 5 GHz."""
    found = [float(mag) for freq, mag in FOURIER_LINE.findall(text) if float(freq) == 5e9]
    if not found:
        raise RunError("no fundamental in the fourier tables")
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("large_signal")
    jobs = [
        Job("p1db", bench("p1db"), [], base / "p1db"),
        Job("p1db_1ps", bench("p1db", step=("tran 4p 17n 15n", "tran 1p 17n 15n")), [], base / "p1db_1ps"),
        Job("p1db_fourier", bench("p1db",
            drives=("set drives = ( -30 -12 -11 -10 -9 -8 -7 -6 )", "set drives = ( -30 -8 )"),
            fourier=("  tran 4p 17n 15n\n", "  tran 4p 17n 15n\n  fourier 5e9 v(rfout)\n")),
            [], base / "p1db_fourier"),
        Job("twotone", bench("twotone"), [], base / "twotone"),
        Job("twotone_half", bench("twotone", step=("tran 2p 215n 15n", "tran 1p 215n 15n"),
                                         reltol=("option reltol=1e-5", "option reltol=5e-6")),
            [], base / "twotone_half"),
        Job("twotone_low", bench("twotone", level=("set ptone = -22", "set ptone = -27")), [], base / "twotone_low"),
    ]
    run_jobs(jobs)
    return base


def test_p1db_step_converged(runs):
    bench, _ = post.p1db_figures(runs / "p1db")
    fine, _ = post.p1db_figures(runs / "p1db_1ps")
    print(f"\nOP1dB {bench['op1db_dbm']:.3f} dBm at 4 ps, {fine['op1db_dbm']:.3f} at 1 ps")
    assert abs(bench["op1db_dbm"] - fine["op1db_dbm"]) <= 0.1
    for key in ("vce_min_q1_v", "vce_min_q2_v", "vce_peak_v"):
        assert abs(bench[key] - fine[key]) <= 5e-3, key


def test_p1db_fundamental_meets_ngspice_fourier(runs):
    folder = runs / "p1db_fourier"
    a_fourier = fourier_fundamentals((folder / "run.log").read_text())[1]
    capture = post.whole_window(folder / "p1db_1", post.P1DB_COLUMNS, 5e9)
    assert capture.column("pav")[0] == -8
    a_fft = spectrum.amplitude(capture, "vrfout", 5e9)
    assert abs(20 * math.log10(a_fft / a_fourier)) <= 0.05


def test_fft_meets_least_squares_on_real_runs(runs):
    p1, _ = post.p1db_figures(runs / "p1db")
    two = post.twotone_figures(runs / "twotone")
    assert p1["fit_gap_db"] <= 0.05
    assert two["fit_gap_db"] <= 0.05


def test_twotone_step_and_reltol_converged(runs):
    bench = post.twotone_figures(runs / "twotone")
    half = post.twotone_figures(runs / "twotone_half")
    print(f"\nOIP3 {bench['oip3_dbm']:.3f} dBm (2 ps, reltol 1e-5), {half['oip3_dbm']:.3f} (1 ps, 5e-6)")
    assert abs(bench["oip3_dbm"] - half["oip3_dbm"]) <= 0.1


def test_im3_slope_is_three(runs):
    high = post.twotone_figures(runs / "twotone")
    low = post.twotone_figures(runs / "twotone_low")
    slope = (high["im3_lo_dbm"] - low["im3_lo_dbm"]) / (high["ptone_in_dbm"] - low["ptone_in_dbm"])
    print(f"\nIM3 slope {slope:.3f} between -27 and -22 dBm a tone")
    assert abs(slope - 3) <= 0.3


def test_fourier_table_missing_fails():
    with pytest.raises(RunError):
        fourier_fundamentals("Fourier analysis for v(rfout):\n 0 0 1e-4 0 0 0\n")
    with pytest.raises(RunError):
        fourier_fundamentals(" 1       4000000000      0.04813838689   178.0789003     1    0\n")
    assert fourier_fundamentals(" 1       5000000000      0.04813838689   178.0789003     1    0\n") == [0.04813838689]


def test_an_edit_the_bench_lacks_fails():
    with pytest.raises(AssertionError, match="not one"):
        bench("p1db", step=("tran 3p 17n 15n", "tran 1p 17n 15n"))
