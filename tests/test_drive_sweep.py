"""The drive sweep of pa_driver_5g (benches/drive_sweep.sp) on the schematic netlist.

Second method for its output power: ngspice's `fourier` of the same run at one drive
(P_av = -10 dBm, a source amplitude of sqrt(8 x 50 ohm x 0.1 mW) = 0.2 V) must give the
same fundamental within 0.2 dB; a factor of 2 in amplitude is 6 dB. Run with -s to see the
table at tt, slow and fast (the hand sizing's step 7 quotes it).
"""

import math
import re
from pathlib import Path

import pytest

from goulan.ngspice import Corner, bench_deck, run_deck, RunError

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "design" / "pa_driver_5g"
NETLIST = BLOCK / "netlist" / "pa_driver_5g.spice"
CORNERS = {
    "tt": Corner(),
    "slow": Corner("hbt_wcs", "res_wcs", "cap_wcs", "mos_ss"),
    "fast": Corner("hbt_bcs", "res_bcs", "cap_bcs", "mos_ff"),
}


def sweep(corner, folder):
    figs = run_deck(bench_deck(BLOCK / "benches" / "drive_sweep.sp", NETLIST, corner),
                    folder, ["pout_dbm_0"])
    rows = []
    k = 0
    while f"pout_dbm_{k}" in figs:
        rows.append({key: figs[f"{key}_{k}"] for key in
                     ("pav_dbm", "pout_dbm", "vce2_max_v", "vce1_min_v", "idd_ma")})
        k += 1
    return rows


def fourier_fundamental(text):
    match = re.search(r"^\s*1\s+5e\+09\s+([-+0-9.eE]+)", text, re.M)
    if not match:
        raise RunError("no fundamental in the fourier table")
    return float(match.group(1))


@pytest.mark.parametrize("name", CORNERS)
def test_drive_table(name, tmp_path):
    rows = sweep(CORNERS[name], tmp_path / "run")
    assert len(rows) == 10
    print(f"\n{name}: P_av dBm, P_out dBm, gain dB, VCE2 max V, VCE1 min V, Idd mA")
    for r in rows:
        print(f"{r['pav_dbm']:6.1f} {r['pout_dbm']:7.2f} {r['pout_dbm'] - r['pav_dbm']:6.2f}"
              f" {r['vce2_max_v']:6.3f} {r['vce1_min_v']:6.3f} {r['idd_ma']:6.2f}")


def test_output_power_meets_fourier(tmp_path):
    rows = sweep(CORNERS["tt"], tmp_path / "sweep")
    row = next(r for r in rows if r["pav_dbm"] == -10)
    deck = bench_deck(ROOT / "tests" / "decks" / "drive_fourier.sp", NETLIST)
    run_deck(deck, tmp_path / "fourier", [])
    a1 = fourier_fundamental((tmp_path / "fourier" / "run.log").read_text())
    p_fourier = 10 * math.log10(a1 ** 2 / 100 / 1e-3)
    assert abs(row["pout_dbm"] - p_fourier) <= 0.2


def test_fourier_table_missing_fails():
    with pytest.raises(RunError):
        fourier_fundamental("Fourier analysis for v(rfout):\n 0 0 1e-4 0 0 0\n")
