"""The sparam and dc benches of pa_driver_5g, on the schematic netlist at the typical corner.

Second method for the sparam bench's figures: ngspice's .sp analysis of the same circuit
gives S21 and S11 at 5 GHz; the bench's two-source AC method must agree within 0.1 dB.
Its worst S11 and gain ripple are held to the same bands measured on the .sp sweep.
A factor of 2 in a port voltage is 6 dB, a swapped port is tens of dB: both are caught.
"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from goulan.ngspice import bench_deck, run_deck

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "design" / "pa_driver_5g"
NETLIST = BLOCK / "netlist" / "pa_driver_5g.spice"
SIZES = tomllib.loads((BLOCK / "sizes.toml").read_text())
# every deck that drives the block carries the bench tank
DECKS = sorted((BLOCK / "benches").glob("*.sp")) + sorted((ROOT / "tests" / "decks").glob("*.sp"))


@pytest.fixture(scope="module")
def sparam(tmp_path_factory):
    deck = bench_deck(BLOCK / "benches" / "sparam.sp", NETLIST)
    return run_deck(deck, tmp_path_factory.mktemp("sparam"),
                    ["s21_db", "s11_db", "s11_worst_db", "gain_ripple_db", "k_min"])


# The specification's bands, measured on the second method's own sweep (301 points,
# 3.5 to 6.5 GHz, 10 MHz apart: every band edge is a sweep point).
BAND_MEASURES = """meas sp sp_s11_worst_db max s11db from=4.75e9 to=5.25e9
meas sp sp_s21_hi max s21db from=4e9 to=6e9
meas sp sp_s21_lo min s21db from=4e9 to=6e9
"""


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    deck = bench_deck(ROOT / "tests" / "decks" / "sparam_sp.sp", NETLIST)
    assert deck.count(".endc\n") == 1, "sparam_sp.sp: no single .endc line"
    deck = deck.replace(".endc\n", BAND_MEASURES + ".endc\n")
    return run_deck(deck, tmp_path_factory.mktemp("sp"),
                    ["sp_s21_db", "sp_s11_db", "sp_s11_worst_db", "sp_s21_hi", "sp_s21_lo"])


def test_s21_meets_sp_analysis(sparam, second):
    assert abs(sparam["s21_db"] - second["sp_s21_db"]) <= 0.1


def test_s11_meets_sp_analysis(sparam, second):
    assert abs(sparam["s11_db"] - second["sp_s11_db"]) <= 0.1


def test_worst_s11_meets_sp_analysis_over_the_band(sparam, second):
    """The bench's largest S11 over 4.75 to 5.25 GHz against the largest of the .sp sweep over
    the same band, within 0.02 dB (the two methods agree to 1e-4 dB at 5 GHz). The worst lies
    at the 4.75 GHz edge, 0.4 dB above the 5 GHz value, and S11 rises about 0.3 dB a 100 MHz
    below it: a bench that read S11 at 5 GHz only, over a band 50 MHz wider or shifted, or with
    a wrong S11 formula, misses by more than 0.02 dB."""
    assert abs(sparam["s11_worst_db"] - second["sp_s11_worst_db"]) <= 0.02
    assert second["sp_s11_worst_db"] - second["sp_s11_db"] >= 0.1  # the case can tell them apart


def test_ripple_meets_sp_analysis_over_4_to_6_ghz(sparam, second):
    """The bench's gain ripple against the largest minus the smallest S21 of the .sp sweep over
    4 to 6 GHz, within 0.02 dB. S21 is 13.9 dB at 5 GHz, 13.46 dB at both band edges and
    12.7 dB at 3.5 GHz: a bench that took the whole sweep reads 1.2 dB, one that took S11, S22
    or a narrower band reads another figure."""
    assert abs(sparam["gain_ripple_db"] - (second["sp_s21_hi"] - second["sp_s21_lo"])) <= 0.02
    assert second["sp_s21_hi"] - second["sp_s21_lo"] >= 0.1  # the case can tell them apart


def test_dc_bench_current(tmp_path):
    """Hand figure (hand sizing, step 6): I_ref = (1.5 - 0.877 V) / 669 ohm = 0.93 mA, Q1 eight
    times that (8 emitters to 1, the same degeneration on both sides) = 7.45 mA, the cascode
    divider 1.5 V / 16.3 kohm = 0.09 mA: 8.47 mA, less the base currents that the
    reference feeds. Held within 7 %: a Q1 one instance short (a quarter of its emitters) fails it."""
    figs = run_deck(bench_deck(BLOCK / "benches" / "dc.sp", NETLIST), tmp_path,
                    ["idd_ma", "vce_q1_v", "vce_q2_v"])
    assert 7.8 <= figs["idd_ma"] <= 9.0


@pytest.mark.parametrize("deck", DECKS, ids=lambda p: p.name)
def test_bench_tank_is_the_stated_one(deck):
    assert len(DECKS) >= 6
    """Every bench's tank is the L and Q stated in sizes.toml (R = 2 pi f L / Q at 5 GHz)."""
    text = deck.read_text()
    l_nh = SIZES["bench"]["l_tank_nh"]
    r_ohm = 2 * math.pi * 5e9 * l_nh * 1e-9 / SIZES["bench"]["q_tank"]
    l_line = re.search(r"^Ltank\s+lc\s+ltk\s+([0-9.]+)n\s*$", text, re.M)
    r_line = re.search(r"^Rtank\s+ltk\s+vdd\s+([0-9.]+)\s*$", text, re.M)
    assert l_line and r_line, f"{deck.name}: no Ltank/Rtank line"
    assert float(l_line.group(1)) == pytest.approx(l_nh, rel=1e-9)
    assert float(r_line.group(1)) == pytest.approx(r_ohm, rel=1e-4)
