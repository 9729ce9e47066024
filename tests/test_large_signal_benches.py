"""The p1db and twotone benches run by ngspice on the extracted netlist at tt: convergence
of each bench's fixed step and settle, the post scripts on real runs, and the second methods.

- p1db: the bench's 5 ps step against 2.5 ps: OP1dB within 0.1 dB, every VCE within 5 mV.
- p1db: twice the settle (10 ns at the small-signal drive, 30 ns at the others): the supply
  current at the P1dB drive within 0.05 mA, the small-signal gain within 0.005 dB.
- p1db: the output power of every drive from goulan.spectrum against ngspice's own
  `fourier` of the same run, within 0.05 dB (a factor of 2 in amplitude is 6 dB).
- p1db and twotone: the FFT against the least-squares fit (goulan.fourier_fit) on the real
  captures, within 0.05 dB (the post script fails a run past that; here it is asserted).
- twotone: half the step and half the reltol move OIP3 by at most 0.1 dB; the IM3 slope
  between -27 and -22 dBm a tone is 3 +/- 0.3 (third-order region).

The extracted netlist is the sign-off's (`make extract`, which `make pytest` runs first).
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
EXTRACTED = ROOT / "build" / "extracted" / "pa_driver_5g.spice"


def edit(deck: str, old: str, new: str) -> str:
    """Replace one exact line fragment of a bench; a bench that lacks it fails the test."""
    if deck.count(old) != 1:
        raise AssertionError(f"the bench has {deck.count(old)} copies of {old!r}, not one")
    return deck.replace(old, new)


def bench(name: str, **changes) -> str:
    """The bench `name` on the extracted netlist at tt, with each change (old, new) made."""
    if not EXTRACTED.is_file():
        raise AssertionError(f"no extracted netlist {EXTRACTED}: make extract writes it")
    deck = bench_deck(BLOCK / "benches" / f"{name}.sp", EXTRACTED)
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
    step = "tran 5p $&stop $&settle"
    jobs = [
        Job("p1db", bench("p1db"), [], base / "p1db"),
        Job("p1db_half_step", bench("p1db", step=(step, "tran 2.5p $&stop $&settle")), [], base / "p1db_half_step"),
        Job("p1db_twice_settle", bench("p1db", small=("let settle = 5n", "let settle = 10n"),
                                       driven=("let settle = 15n", "let settle = 30n")),
            [], base / "p1db_twice_settle"),
        Job("p1db_fourier", bench("p1db", fourier=(step, step + "\n  fourier 5e9 v(rfout)")), [], base / "p1db_fourier"),
        Job("twotone", bench("twotone"), [], base / "twotone"),
        Job("twotone_half", bench("twotone", step=("tran 5p 215n 15n 5p", "tran 2.5p 215n 15n 2.5p"),
                                         reltol=("option reltol=1e-5", "option reltol=5e-6")),
            [], base / "twotone_half"),
        Job("twotone_low", bench("twotone", level=("set ptone = -22", "set ptone = -27")), [], base / "twotone_low"),
    ]
    run_jobs(jobs)
    return base


VCES = ["vce_min_q1_v", "vce_min_q2_v"] + [f"vce_peak_{name}_v" for name in post.HBTS]


def test_p1db_step_converged(runs):
    bench, _ = post.p1db_figures(runs / "p1db")
    fine, _ = post.p1db_figures(runs / "p1db_half_step")
    print(f"\nOP1dB {bench['op1db_dbm']:.4f} dBm at 5 ps, {fine['op1db_dbm']:.4f} at 2.5 ps; VCE (V) "
          + ", ".join(f"{key} {bench[key]:.4f} / {fine[key]:.4f}" for key in VCES))
    assert abs(bench["op1db_dbm"] - fine["op1db_dbm"]) <= 0.1
    for key in VCES:
        assert abs(bench[key] - fine[key]) <= 5e-3, key


def test_p1db_settle_converged(runs):
    bench, _ = post.p1db_figures(runs / "p1db")
    long, _ = post.p1db_figures(runs / "p1db_twice_settle")
    print(f"\nI_dd at drive {bench['idd_ma']:.4f} mA, {long['idd_ma']:.4f} with twice the settle; "
          f"small-signal gain {bench['gain_ss_db']:.4f} and {long['gain_ss_db']:.4f} dB")
    assert abs(bench["idd_ma"] - long["idd_ma"]) <= 0.05
    assert abs(bench["gain_ss_db"] - long["gain_ss_db"]) <= 0.005


def test_p1db_fundamental_meets_ngspice_fourier(runs):
    folder = runs / "p1db_fourier"
    tables = fourier_fundamentals((folder / "run.log").read_text())
    drives = post.read_setup(folder / "p1db_setup.txt", (), ("drives_dbm",))["drives_dbm"]
    assert len(tables) == len(drives) >= 3
    for k, a_fourier in enumerate(tables):
        capture = post.whole_window(folder / f"p1db_{k}", post.P1DB_COLUMNS, 5e9)
        a_fft = spectrum.amplitude(capture, "vrfout", 5e9)
        assert abs(20 * math.log10(a_fft / a_fourier)) <= 0.05, drives[k]


def test_fft_meets_least_squares_on_real_runs(runs):
    p1, _ = post.p1db_figures(runs / "p1db")
    two = post.twotone_figures(runs / "twotone")
    assert p1["fit_gap_db"] <= 0.05
    assert two["fit_gap_db"] <= 0.05


def test_twotone_step_and_reltol_converged(runs):
    bench = post.twotone_figures(runs / "twotone")
    half = post.twotone_figures(runs / "twotone_half")
    print(f"\nOIP3 {bench['oip3_dbm']:.4f} dBm (5 ps, reltol 1e-5), {half['oip3_dbm']:.4f} (2.5 ps, 5e-6)")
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
        bench("p1db", step=("tran 3p $&stop $&settle", "tran 1p $&stop $&settle"))
