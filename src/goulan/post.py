"""Post scripts of the large-signal benches: read what a run of the deck wrote, print figures.

    python -m goulan.post p1db [FOLDER]      # FOLDER defaults to $SIGNOFF_DIR
    python -m goulan.post twotone [FOLDER]

The p1db bench (design/pa_driver_5g/benches/p1db.sp) writes p1db_setup.txt (f0_hz,
r_load_ohm, drives_dbm in the order run) and one capture p1db_K a drive, the small-signal
drive first and then the drives of its search in the order it ran them; the rows are sorted
by drive before the compression is read. The twotone bench writes
twotone_setup.txt (f1_hz, f2_hz, r_load_ohm, ptone_dbm) and the capture twotone_0. Each
capture is a window written with both of its ends, so its last sample repeats the first
one period later; the last sample is dropped before the FFT.

Figures are printed as "name = number" lines, the sign-off's form. Every power comes from
goulan.spectrum (FFT) and is held against goulan.fourier_fit (least squares) on the same
samples: a gap above FIT_GAP_DB fails the run. Any missing file, column or key, a garbled
line, a drive run twice, a sweep without a bracketed 1 dB compression or a product above
its tone prints one 'error:' line on stderr and exits 1: no figure is printed then.
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from goulan import fourier_fit, spectrum
from goulan.largesignal import LargeSignalError, oip3, p1db, pae_pct

FIT_GAP_DB = 0.05
P1DB_COLUMNS = ("pav", "vsrc", "vrfin", "vrfout", "vsup", "isup", "vlc", "vc1", "ve1", "vref", "ver", "vcas")
HBTS = ("q1", "q2", "qr", "qsh")
TWOTONE_COLUMNS = ("vrfout", "vsup", "isup")


class PostError(RuntimeError):
    """A run folder that gives no figure."""


def read_setup(path: Path, keys: tuple[str, ...], lists: tuple[str, ...] = ()) -> dict:
    """KEY = VALUE lines; every key in `keys` and `lists` must be there. A key of `lists`
    holds one number or more (a list), every other key exactly one."""
    try:
        text = path.read_text()
    except OSError:
        raise PostError(f"{path}: missing") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        key, sep, value = line.partition("=")
        try:
            numbers = [float(word) for word in value.split()]
        except ValueError:
            numbers = []
        if not sep or not numbers or not all(math.isfinite(v) for v in numbers):
            raise PostError(f"{path}: line {number} does not parse: {line.strip()[:60]!r}")
        found[key.strip()] = numbers
    for key in keys + lists:
        if key not in found:
            raise PostError(f"{path}: no {key}")
        if key not in lists and len(found[key]) != 1:
            raise PostError(f"{path}: {key} must be one number, got {len(found[key])}")
    return {key: (v if key in lists else v[0]) for key, v in found.items()}


def whole_window(path: Path, columns, f_hz: float) -> spectrum.Capture:
    """A capture written with both ends of a window of whole periods of f_hz, less its last sample."""
    capture = spectrum.read_capture(path, columns)
    span = capture.time[-1] - capture.time[0]
    if abs(span * f_hz - round(span * f_hz)) > spectrum.PERIOD_TOL * max(1.0, span * f_hz):
        raise PostError(f"{path}: the window ({span:.6g} s) is not whole periods of {f_hz:.6g} Hz with both ends")
    return capture.without_last()


def fit_gap_db(capture: spectrum.Capture, name: str, freqs) -> float:
    """Largest gap (dB) between the FFT's and the least-squares fit's amplitude over freqs
    (the tones whose powers are reported; the fit holds every one of them at once)."""
    fft = spectrum.phasors(capture, name, freqs)
    fit = fourier_fit.fit_amplitudes(capture.time, capture.column(name), freqs)
    gaps = []
    for f, a in zip(freqs, fft):
        b = fit[f]
        if abs(a) == 0 or b == 0:
            raise PostError(f"{capture.source}: no tone at {f:.6g} Hz to compare")
        gaps.append(abs(20 * math.log10(abs(a) / b)))
    return max(gaps)


def p1db_figures(folder: Path) -> tuple[dict, list[dict]]:
    """The p1db bench's figures and its per-drive table."""
    setup = read_setup(folder / "p1db_setup.txt", ("f0_hz", "r_load_ohm"), ("drives_dbm",))
    f0, r_load = setup["f0_hz"], setup["r_load_ohm"]
    drives = setup["drives_dbm"]
    rows, gap = [], 0.0
    for k, drive in enumerate(drives):
        c = whole_window(folder / f"p1db_{k}", P1DB_COLUMNS, f0)
        pav = c.column("pav")
        if np.any(pav != drive):
            raise PostError(f"{c.source}: drive {pav[0]:g} dBm where the setup lists {drive:g} dBm")
        v_in = spectrum.phasors(c, "vrfin", [f0])[0]
        i_in = (spectrum.phasors(c, "vsrc", [f0])[0] - v_in) / r_load
        a_out = spectrum.amplitude(c, "vrfout", f0)
        col = c.columns
        vce = {"q1": col["vc1"] - col["ve1"], "q2": col["vlc"] - col["vc1"], "qr": col["vref"] - col["ver"],
               "qsh": col["vcas"]}
        rows.append({
            "pav_dbm": float(drive),
            "pout_dbm": spectrum.dbm(a_out, r_load),
            "pout_w": a_out ** 2 / (2 * r_load),
            "pin_w": 0.5 * float((v_in * np.conj(i_in)).real),
            "idd_ma": 1e3 * spectrum.mean(c, "isup"),
            "pdc_w": float(np.mean(col["vsup"] * col["isup"])),
            **{f"vce_max_{name}_v": float(vce[name].max()) for name in HBTS},
            "vce_min_q1_v": float(vce["q1"].min()), "vce_min_q2_v": float(vce["q2"].min()),
        })
        gap = max(gap, fit_gap_db(c, "vrfout", [f0]))
    if gap > FIT_GAP_DB:
        raise PostError(f"{folder}: the FFT and the least-squares fit differ by {gap:.4f} dB (over {FIT_GAP_DB} dB)")
    rows.sort(key=lambda r: r["pav_dbm"])
    b = p1db([r["pav_dbm"] for r in rows], [r["pout_dbm"] for r in rows])

    def at(key):
        return b.at([r[key] for r in rows])

    q1, q2 = at("vce_min_q1_v"), at("vce_min_q2_v")
    peak = {name: at(f"vce_max_{name}_v") for name in HBTS}
    figures = {
        "gain_ss_db": b.gain_ss_db,
        "op1db_dbm": b.pout_db,
        "ip1db_dbm": b.pin_db,
        "idd_ma": at("idd_ma"),
        "idd_ss_ma": rows[0]["idd_ma"],
        "vce_peak_v": max(peak.values()),
        **{f"vce_peak_{name}_v": peak[name] for name in HBTS},
        "vce_min_v": min(q1, q2),
        "vce_min_q1_v": q1, "vce_min_q2_v": q2,
        "pae_pct": pae_pct(at("pout_w"), at("pin_w"), at("pdc_w")),
        "fit_gap_db": gap,
    }
    return figures, rows


def twotone_figures(folder: Path) -> dict:
    """The twotone bench's figures."""
    setup = read_setup(folder / "twotone_setup.txt", ("f1_hz", "f2_hz", "r_load_ohm", "ptone_dbm"))
    f1, f2, r_load = setup["f1_hz"], setup["f2_hz"], setup["r_load_ohm"]
    if not 0 < f1 < f2:
        raise PostError(f"{folder}: tones must be 0 < f1 < f2, got {f1:g} and {f2:g}")
    c = whole_window(folder / "twotone_0", TWOTONE_COLUMNS, f2 - f1)
    p_lo, p_hi = (spectrum.tone_dbm(c, "vrfout", f, r_load) for f in (f1, f2))
    im3_lo, im3_hi = spectrum.im3_dbm(c, "vrfout", f1, f2, r_load)
    gap = fit_gap_db(c, "vrfout", [2 * f1 - f2, f1, f2, 2 * f2 - f1])
    if gap > FIT_GAP_DB:
        raise PostError(f"{folder}: the FFT and the least-squares fit differ by {gap:.4f} dB (over {FIT_GAP_DB} dB)")
    figures = {"ptone_in_dbm": setup["ptone_dbm"], "ptone_lo_dbm": p_lo, "ptone_hi_dbm": p_hi,
               "im3_lo_dbm": im3_lo, "im3_hi_dbm": im3_hi,
               "gain_tone_db": min(p_lo, p_hi) - setup["ptone_dbm"],
               "idd_ma": 1e3 * spectrum.mean(c, "isup"), "fit_gap_db": gap}
    figures.update(oip3(p_lo, p_hi, im3_lo, im3_hi))
    return figures


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in ("p1db", "twotone"):
        print("usage: python -m goulan.post p1db|twotone [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1]) if len(argv) == 2 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"error: no run folder (give one, or set SIGNOFF_DIR): {str(folder)!r}", file=sys.stderr)
        return 1
    try:
        if argv[0] == "p1db":
            figures, rows = p1db_figures(folder)
            print("# drive: P_av dBm, P_out dBm, gain dB, Idd mA, VCE max Q2 V, VCE min Q1 V, VCE min Q2 V")
            for r in rows:
                print(f"#   {r['pav_dbm']:6.1f} {r['pout_dbm']:8.3f} {r['pout_dbm'] - r['pav_dbm']:7.3f} "
                      f"{r['idd_ma']:7.3f} {r['vce_max_q2_v']:7.4f} {r['vce_min_q1_v']:7.4f} {r['vce_min_q2_v']:7.4f}")
        else:
            figures = twotone_figures(folder)
    except (PostError, spectrum.SpectrumError, LargeSignalError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
