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

from goulan.netlist_check import parse_subckt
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


def _mos_lists(deck_text: str) -> dict[str, list[str]]:
    """The dc bench's MOS list: '* NAME (d g s b = n1 n2 n3 n4)' and the four 'let q[i]' lines
    after it, each turned back into a net name (v(vdd) is VDD, 0 is VSS)."""
    out: dict[str, list[str]] = {}
    lines = deck_text.splitlines()
    for i, line in enumerate(lines):
        m = re.match(r"^\* (\w+) \(d g s b = (\S+) (\S+) (\S+) (\S+)\)$", line)
        if not m:
            continue
        said = list(m.groups()[1:])
        nets = []
        for k in range(4):
            q = re.match(rf"^let q\[{k}\] = (v\(vdd\)|0|v\(xdut\.(\w+)\))$", lines[i + 1 + k])
            assert q, f"{m.group(1)}: line {i + 2 + k} is not q[{k}]: {lines[i + 1 + k]!r}"
            nets.append("VDD" if q.group(1) == "v(vdd)" else "VSS" if q.group(1) == "0" else q.group(2))
        assert nets == said, f"{m.group(1)}: the comment says {said}, the lines read {nets}"
        assert re.match(rf"^let span\[\d+\] = vecmax\(q\) - vecmin\(q\)$", lines[i + 5])
        out[m.group(1)] = nets
    return out


def _netlist_mos(text: str) -> dict[str, list[str]]:
    sub = parse_subckt(text)
    return {name[1:]: inst.nets for name, inst in sub.instances.items()
            if inst.model in ("sg13_lv_nmos", "sg13_lv_pmos")}


def test_dc_bench_lists_every_mos_with_its_nets():
    """mos_vmax_v is taken over the MOS that the bench lists; the list must be the
    netlist's, device by device and net by net, and span[] must hold one place each."""
    deck = (BLOCK / "benches" / "dc.sp").read_text()
    listed, wanted = _mos_lists(deck), _netlist_mos(NETLIST.read_text())
    assert len(wanted) >= 9
    assert listed == wanted
    assert f"let span = vector({len(wanted)})" in deck


@pytest.mark.parametrize("change", ["drop MP3", "MNi gate", "extra device"])
def test_mos_list_check_catches(change):
    """The list check's own cases: a MOS missing from the bench, a wrong net, and a MOS of the
    netlist that the bench does not know all make the lists differ."""
    deck = (BLOCK / "benches" / "dc.sp").read_text()
    netlist = NETLIST.read_text()
    if change == "drop MP3":
        deck = re.sub(r"\* MP3 \(.*\)\n(let q.*\n){4}let span.*\n", "", deck)
    elif change == "MNi gate":
        netlist = netlist.replace("XMNi pg su VSS VSS", "XMNi pg VSS VSS VSS")
    else:
        netlist = netlist.replace(".ends", "XMN9 su su VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends")
    assert _mos_lists(deck) != _netlist_mos(netlist)


def _rppd_ohm(name: str) -> float:
    """Hand value of an rppd of sizes.toml: 260 ohm/sq over the drawn width plus 6 nm, and
    its two heads, 35 ohm um each over the width (the kit's typical sheet and head)."""
    dev = next(d for d in SIZES["device"] if d["name"] == name)
    assert dev["kind"] == "rppd"
    return 260 * dev["l"] / (dev["w"] + 0.006) + 2 * 35 / dev["w"]


def _width(name: str) -> float:
    return next(d for d in SIZES["device"] if d["name"] == name)["w"]


# The dc bench's two worst-pickers, mos_vmax_v (the greatest span of any MOS's four
# terminals) and vce_min_v (the lesser of Q1's and Q2's VCE), run on a stub of the cell whose
# inner nets are pinned by sources: the bench's own lines decide, in both orders.
STUB_NETS = ("nb", "nx", "pg", "ns", "su", "m", "ref", "er", "c1", "e1", "b1", "cas")


def _stub(volts: dict[str, float]) -> str:
    lines = [".subckt pa_driver_5g RFIN RFOUT LC VDD VSS"]
    for n in STUB_NETS:
        lines.append(f"V{n} {n} VSS {volts[n]}")
    lines += ["RLC LC VSS 1k", "RIN RFIN VSS 1k", "ROUT RFOUT VSS 1k", ".ends"]
    return "\n".join(lines) + "\n"


def _spans(volts: dict[str, float]) -> float:
    v = dict(volts, VDD=1.5, VSS=0.0)
    return max(max(v[n] for n in nets) - min(v[n] for n in nets)
               for nets in _netlist_mos(NETLIST.read_text()).values())


BASE_VOLTS = {"nb": 0.28, "nx": 0.65, "pg": 0.88, "ns": 0.10, "su": 0.02, "m": 0.79,
              "ref": 0.88, "er": 0.04, "c1": 0.53, "e1": 0.01, "b1": 0.88, "cas": 1.41}


@pytest.mark.parametrize("case", ["first device widest", "last device widest",
                                  "q1 least", "q2 least"])
def test_dc_bench_worst_pickers_in_both_orders(case, tmp_path):
    """mos_vmax_v is MP1's span in one case (the first device of the bench's list: pg pulled
    down to 0.05 V, 1.45 V from VDD) and MNd's in the other (the last: m lifted to 1.40 V);
    vce_min_v is Q1's VCE (c1 low) in one case and Q2's (c1 high, LC near 1.5 V) in the other.
    Each must equal the value computed here from the pinned voltages."""
    volts = dict(BASE_VOLTS)
    if case == "first device widest":
        volts["pg"] = 0.05
    elif case == "last device widest":
        volts["m"] = 1.40
    elif case == "q1 least":
        volts["c1"] = 0.30
    else:
        volts["c1"] = 1.20
    netlist = tmp_path / "stub.spice"
    netlist.write_text(_stub(volts))
    figs = run_deck(bench_deck(BLOCK / "benches" / "dc.sp", netlist), tmp_path / "run",
                    ["mos_vmax_v", "vce_min_v", "vce_q1_v", "vce_q2_v"])
    assert figs["mos_vmax_v"] == pytest.approx(_spans(volts), abs=1e-6)
    if case == "first device widest":
        assert figs["mos_vmax_v"] == pytest.approx(1.45, abs=1e-6)
    if case == "last device widest":
        assert figs["mos_vmax_v"] == pytest.approx(1.40, abs=1e-6)
    assert figs["vce_min_v"] == pytest.approx(min(figs["vce_q1_v"], figs["vce_q2_v"]), abs=1e-9)
    assert figs["vce_q1_v"] != pytest.approx(figs["vce_q2_v"], abs=0.05)
    want = "vce_q1_v" if case != "q2 least" else "vce_q2_v"
    if case in ("q1 least", "q2 least"):
        assert figs["vce_min_v"] == pytest.approx(figs[want], abs=1e-9)


def test_dc_bench_current(tmp_path):
    """Hand chain of the supply current (hand sizing, the CMOS reference), from the bench's own
    node voltages. The core current is V(ns) over Rbias (its hand value from sizes.toml,
    3456 ohm for 1 x 13.10 um); MP3 is 30 times MP1, so the feed into the Qr pair is 30 times
    that. The four Q1 (Nx = 2 each) and the two Qr (Nx = 1) share a base node, so Q1's total
    I1 solves I1 = 8/2 feed exp((V(er) - V(e1) - re2 I1/4 + re1 feed/2) / (nf VT))
    sqrt((1 + feed/2/ikf1) / (1 + I1/4/ikf2)), with the kit's VBIC emitter resistance re =
    7.13 ohm x 4/Nx, knee current ikf = 9 mA x Nx/4 and nf = 1.018 (typical). The cascode
    branch takes (VDD - V(cas)) / Rtop; the core 2 I_core, MNd (half of MN1's width) half of
    it; the start-up resistor (VDD - V(su)) / Rsu. Held within 7 %: MP3 half or twice as
    wide, or Q1 short of one instance, fails it."""
    figs = run_deck(bench_deck(BLOCK / "benches" / "dc.sp", NETLIST), tmp_path,
                    ["idd_ma", "vns_v", "ver_v", "ve1_v", "vcas_v", "vsu_v"])
    vt = 1.018 * 1.380649e-23 * 300.15 / 1.602176634e-19
    re1, re2, ikf1, ikf2 = 7.13 * 4, 7.13 * 2, 9e-3 / 4, 9e-3 / 2
    i_core = figs["vns_v"] / _rppd_ohm("Rbias")
    feed = _width("MP3") / _width("MP1") * i_core
    mnd = _width("MNd") / _width("MN1")

    def q1(i1):
        x = (figs["ver_v"] - figs["ve1_v"] - re2 * i1 / 4 + re1 * feed / 2) / vt
        return 4 * feed * math.exp(x) * math.sqrt((1 + feed / 2 / ikf1) / (1 + i1 / 4 / ikf2))

    lo, hi = 0.0, 0.1  # q1(i) - i falls with i: bisection
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if q1(mid) > mid else (lo, mid)
    hand_ma = 1e3 * (lo + feed + (1.5 - figs["vcas_v"]) / _rppd_ohm("Rtop") + (2 + mnd) * i_core
                     + (1.5 - figs["vsu_v"]) / _rppd_ohm("Rsu"))
    assert abs(_rppd_ohm("Rbias") - 3456) < 1 and _width("MP3") / _width("MP1") == 30
    assert figs["idd_ma"] == pytest.approx(hand_ma, rel=0.07), (figs, hand_ma)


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
