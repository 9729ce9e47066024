"""The reference-current bench (goulan.refcurrent): finding the devices by their nets, its
refusals, and one run at tt on the schematic held to a hand figure."""

from __future__ import annotations

import math
from pathlib import Path

import pytest

from goulan.ngspice import TT, run_deck
from goulan.refcurrent import RefError, deck, find_devices, main

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "design" / "pa_driver_5g" / "netlist" / "pa_driver_5g.spice"

EXTRACTED = """* extracted-style: renumbered devices, nets with suffixes, fingers apart, d and s swapped
.subckt pa_driver_5g RFIN RFOUT LC VDD VSS
X3 ref__label5xt2 pg__label9xt0 VDD__label11xt1 VDD sg13_lv_pmos l=0.5u w=75u ng=15
X4 VDD__label11xt0 pg ref__label5xt0 VDD sg13_lv_pmos l=0.5u w=75u ng=15
X7 pg__label9xt1 pg VDD VDD sg13_lv_pmos l=0.5u w=5u ng=1
X8 nx pg VDD VDD sg13_lv_pmos l=0.5u w=5u ng=1
X9 pg nb ns VSS sg13_lv_nmos l=1u w=160u ng=16
.ends
"""


def test_schematic_devices_found():
    assert find_devices(NETLIST.read_text()) == (["XMP3"], ["XMP1"])


def test_extracted_names_fingers_and_swapped_ends():
    """Both halves of the output mirror (one with d and s swapped) count; MP2 (drain nx) and
    the NMOS do not."""
    assert find_devices(EXTRACTED) == (["X3", "X4"], ["X7"])


@pytest.mark.parametrize("change, says", [
    (("X3 ref__label5xt2", "X3 nx"), None),                     # one mirror half left: still found
    (("ref__label5xt0", "ref2"), "output mirror"),               # ... and then none
    (("X7 pg__label9xt1 pg VDD", "X7 pg__label9xt1 nb VDD"), "core diode"),
    ((".subckt pa_driver_5g", ".subckt other"), "no .subckt"),
])
def test_refusals(change, says):
    text = EXTRACTED.replace(*change)
    if says is None:
        assert find_devices(text)[0] == ["X4"]
        return
    text = text.replace("X3 ref__label5xt2", "X3 nx") if says == "output mirror" else text
    with pytest.raises(RefError, match=says):
        find_devices(text)


def test_missing_environment_exits_2(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert main() == 2


def test_garbled_inputs_exit_1(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(TT.header())
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert main() == 1                                  # no netlist file
    netlist.write_text("garbage\n")
    assert main() == 1                                  # no cell in it
    netlist.write_text(NETLIST.read_text())
    monkeypatch.setenv("SIGNOFF_VDD", "1.5V")
    assert main() == 1                                  # a supply that does not parse
    assert "refcurrent:" in capsys.readouterr().err


def test_run_at_tt_against_hand_figure(tmp_path):
    """One run on the schematic at tt. Hand figure (hand sizing, the CMOS reference): in weak
    inversion the beta multiplier puts n VT ln K = 1.35 x 25.85 mV x ln 8 = 72.6 mV on Rbias
    (260 ohm/sq x 13.10 / 1.006 + 2 x 35 ohm = 3456 ohm): 21.0 uA. That is the lower bound:
    the core runs in moderate inversion, where the same K needs more voltage. Held between 1.0
    and 1.6 times it (half or twice the core current fails), MP3's current as the ratio times
    the core's, and the ratio within 5 % of the drawn 30."""
    header = tmp_path / "header.spice"
    header.write_text(TT.header() + ".temp 27\n")
    mirror, core = find_devices(NETLIST.read_text())
    figs = run_deck(deck(header, NETLIST, 1.5, mirror, core), tmp_path / "run",
                    ["iref_ua", "icore_ua", "ratio"])
    weak = 1.35 * 25.85e-3 * math.log(8) / 3456 * 1e6
    assert 1.0 * weak <= figs["icore_ua"] <= 1.6 * weak
    assert figs["iref_ua"] == pytest.approx(figs["ratio"] * figs["icore_ua"], rel=1e-4)
    assert figs["ratio"] == pytest.approx(30, rel=0.05)


def test_continuation_without_a_line_before_it_is_refused():
    with pytest.raises(RefError, match="continuation"):
        find_devices("+ w=1u\n" + EXTRACTED)
