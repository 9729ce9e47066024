"""npn13G2 device tables from batch ngspice: `goulan tables`.

*Goulan: architecture*, section 4.2 (and design review R4). Two decks a corner and Nx, each
a job of its own: `tables/benches/npn13g2_sweep.sp` forces the collector current on a log
grid of current density Jc, on the MASK emitter area Nx x 0.07 x 0.90 um2, from 0.1 mA/um2
to 3 mA per emitter (the model's validity) and one grid step beyond, flagged out of range,
at each VCE from 0.4 to 1.5 V, and writes the operating point and the Y parameters of the
device; `tables/benches/npn13g2_knee.sp` then sweeps VCE at the VBE and temperature the
first found at VCE = 1 V. This module turns their numbers into the table's columns.

A run that does not give every number it should (a missing file, a short or garbled line,
a current off its grid point, an in-range fT with no 20 dB/decade region, a knee sweep that
does not meet the main sweep's current at 1 V) fails the table.
"""

from __future__ import annotations

import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from goulan.devices import COLUMNS, JC_LIMIT_MA_UM2, mask_area_um2
from goulan.ngspice import KIT, Job, RunError, pdk_root, run_jobs

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tables" / "benches" / "npn13g2_sweep.sp"
KNEE_DECK = ROOT / "tables" / "benches" / "npn13g2_knee.sp"
CORNERS = ("typ", "bcs", "wcs")
NX = (1, 2, 4, 6, 8, 10)
VCE = tuple(round(0.4 + 0.1 * k, 1) for k in range(12))  # 0.4 ... 1.5 V
IC_LIMIT_A = 3e-3  # per emitter, the model's validity
JC_MIN = 0.1  # mA/um2
STEPS_PER_DECADE = 16
STEPS_BEYOND = 1
# AC sweep of the deck: ac dec 5 1e8 1e11
AC_FREQS = 10 ** (8 + np.arange(16) / 5)
I_1GHZ, I_100GHZ = 5, 15
KNEE_VCE = np.round(1 - np.arange(101) * 0.01, 2)  # the deck sweeps 1 V down to 0
KNEE_SHARE = 0.9
FT_SLOPE = 0.1  # the slope of |h21| within 10 % of -1 decade a decade


def jc_grid() -> np.ndarray:
    """Jc in mA/um2: a log grid from 0.1 to 3 mA per emitter (47.62 mA/um2), both ends on
    the grid, at least 16 points a decade, then one step beyond the limit. (Two and three
    steps beyond, 63 and 73 mA/um2, put the device in deep saturation at VCE = 0.4 V, where
    ngspice's operating point meets a singular matrix before gmin stepping recovers it.)"""
    limit = JC_LIMIT_MA_UM2
    steps = math.ceil(math.log10(limit / JC_MIN) * STEPS_PER_DECADE)
    k = np.arange(steps + 1 + STEPS_BEYOND)
    return JC_MIN * (limit / JC_MIN) ** (k / steps)


def ic_grid(nx: int) -> np.ndarray:
    """Collector currents in A of the Jc grid for an instance of `nx` emitters."""
    return jc_grid() * 1e-3 * mask_area_um2(nx)


def in_range(ic_target: float, nx: int) -> bool:
    """A grid point lies in the model's validity when its current is at most 3 mA an emitter."""
    return ic_target / nx <= IC_LIMIT_A * (1 + 1e-9)


def fill(template: str, **fields) -> str:
    """The deck with each {name} replaced; a field not in the deck, or one left, fails."""
    text = template
    for name, value in fields.items():
        key = "{" + name + "}"
        if key not in text:
            raise RunError(f"the sweep deck has no field {key}")
        text = text.replace(key, str(value))
    left = re.findall(r"\{\w+\}", text)
    if left:
        raise RunError(f"the sweep deck has fields not filled in: {', '.join(sorted(set(left)))}")
    return text


def deck(corner: str, nx: int) -> str:
    if corner not in CORNERS:
        raise ValueError(f"corner must be one of {', '.join(CORNERS)}, got {corner!r}")
    if nx not in NX:
        raise ValueError(f"nx must be one of {NX}, got {nx!r}")
    ic = ic_grid(nx)
    return fill(DECK.read_text(), corner=corner, nx=nx,
                vce_list=" ".join(f"{v:.1f}" for v in VCE),
                ic_list=" ".join(f"{i:.9e}" for i in ic),
                points=len(VCE) * len(ic))


def knee_deck(corner: str, nx: int, at_1v: list["Point"]) -> str:
    """The knee deck of one Nx: a block for each current of the grid, at the VBE and the
    temperature rise the main sweep found for it at VCE = 1 V."""
    blocks = [f"alter vb dc = {pt.vbe:.9f}\n"
              f"alter @q.xi.qnpn13g2[dtemp] = {pt.dt:.9g}\n"
              "dc vc 1 0 -0.01\n"
              "wrdata knee.dat i(vak) i(vai)\n"
              "destroy all" for pt in at_1v]
    return fill(KNEE_DECK.read_text(), corner=corner, nx=nx, knee_points="\n".join(blocks),
                points=len(blocks))


def read_columns(path: Path, ncols: int, nrows: int) -> np.ndarray:
    """A file of numbers written by ngspice's wrdata: exactly `nrows` lines of `ncols`."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        cells = line.split()
        try:
            values = [float(c) for c in cells]
        except ValueError:
            raise RunError(f"{path} line {n}: not a number: {line.strip()!r}") from None
        if len(values) != ncols or not all(math.isfinite(v) for v in values):
            raise RunError(f"{path} line {n}: {len(values)} numbers where {ncols} belong: "
                           f"{line.strip()!r}")
        rows.append(values)
    if len(rows) != nrows:
        raise RunError(f"{path}: {len(rows)} lines where {nrows} belong")
    return np.array(rows)


def pick_ft(freqs: np.ndarray, h21: np.ndarray) -> float:
    """fT = f |h21| at a frequency where |h21| falls at 20 dB/decade.

    Candidates are the frequencies with |h21| >= 2 whose slope to the next frequency lies
    within 10 % of -1 decade a decade, so that f |h21| at the next frequency, 0.2 decade
    on, agrees within 10^0.02 - 1 = 4.7 % (quasi-saturation at VCE = 0.4 V and 3 mA an
    emitter bends the curve by 4 % a step at the slow corner). Of these, the one whose slope
    lies nearest -1 is taken (the lower frequency on a tie): below it beta flattens the
    curve, above it the feed-through of C_bc does. No candidate fails.
    """
    mag = np.abs(np.asarray(h21))
    freqs = np.asarray(freqs, dtype=float)
    if mag.shape != freqs.shape or mag.size < 2:
        raise RunError("fT: frequencies and h21 differ in length")
    slope = np.diff(np.log10(mag)) / np.diff(np.log10(freqs))
    ok = [k for k in range(mag.size - 1) if mag[k] >= 2 and abs(slope[k] + 1) <= FT_SLOPE]
    if not ok:
        raise RunError(f"fT: no 20 dB/decade region in |h21| = {np.round(mag, 3).tolist()}")
    k = min(ok, key=lambda i: (abs(slope[i] + 1), i))
    return float(freqs[k] * mag[k])


def knee(vce: np.ndarray, ic: np.ndarray, share: float = KNEE_SHARE) -> float:
    """VCE where Ic, coming down from VCE = vce[-1], first falls to `share` of Ic there.

    Linear between the two samples that bracket the crossing; no crossing fails.
    """
    vce, ic = np.asarray(vce, dtype=float), np.asarray(ic, dtype=float)
    target = share * ic[-1]
    for k in range(len(ic) - 1, 0, -1):
        hi, lo = ic[k], ic[k - 1]
        if hi >= target > lo:
            return float(vce[k - 1] + (target - lo) / (hi - lo) * (vce[k] - vce[k - 1]))
    raise RunError(f"knee: Ic never falls to {share:.0%} of {ic[-1]:.4g} A")


@dataclass(frozen=True)
class Point:
    vce: float
    ic: float  # ft is None for a point beyond the range whose fT can't be read
    ib: float
    vbe: float
    gm: float
    ft: float | None
    cbe: float
    cbc: float
    ccs: float
    rb: float
    dt: float  # temperature rise of the device at the point, K


def points(folder: Path, nx: int) -> list[Point]:
    """The points of one main job's run folder, in deck order."""
    ic_target = ic_grid(nx)
    n = len(VCE) * len(ic_target)
    nf = len(AC_FREQS)
    op = read_columns(folder / "op.dat", 5, n)
    ac1 = read_columns(folder / "ac1.dat", 5, n * nf)
    ac2 = read_columns(folder / "ac2.dat", 5, n)
    ac3 = read_columns(folder / "ac3.dat", 3, n)
    freqs = ac1[:nf, 0]
    if not np.allclose(ac1[:, 0], np.tile(AC_FREQS, n), rtol=1e-6):
        raise RunError(f"{folder / 'ac1.dat'}: frequencies other than the deck's sweep")
    w = 2 * math.pi * 1e9
    out = []
    for p in range(n):
        vce_target, i_target = VCE[p // len(ic_target)], ic_target[p % len(ic_target)]
        vbe, ic, ib = -op[p, 1], -op[p, 2], -op[p, 3]  # VCE is exact: Ec and Vvce set it
        # in range the current lands within 1e-3 of the grid's; beyond it, within 10 %
        # (the row records the current it reached)
        if abs(ic / i_target - 1) > (1e-3 if in_range(i_target, nx) else 0.1):
            raise RunError(f"{folder}: point {p + 1}: Ic {ic:.6g} A where {i_target:.6g} A belongs")
        block = ac1[p * nf:(p + 1) * nf]
        y11 = -(block[:, 1] + 1j * block[:, 2])
        y21 = -(block[:, 3] + 1j * block[:, 4])
        y12 = -(ac2[p, 1] + 1j * ac2[p, 2])
        y_ss = -(ac3[p, 1] + 1j * ac3[p, 2])
        try:
            ft = pick_ft(freqs, y21 / y11)
        except RunError as exc:
            if in_range(i_target, nx):
                raise RunError(f"{folder}: point {p + 1} (VCE {vce_target} V, Ic {i_target:.4g} A): "
                               f"{exc}") from None
            ft = None  # beyond the model's range, saturated: the row is left out, and said so
        out.append(Point(vce=vce_target, ic=ic, ib=ib, vbe=vbe, gm=y21[I_1GHZ].real, ft=ft,
                         cbe=(y11[I_1GHZ] + y12).imag / w, cbc=-y12.imag / w,
                         ccs=y_ss.imag / w, rb=(1 / y11[I_100GHZ]).real, dt=op[p, 4]))
    return out


def knees(folder: Path, at_1v: list[Point]) -> np.ndarray:
    """(self-heated, isothermal) knee of each current of the grid, from a knee job's folder."""
    kn = read_columns(folder / "knee.dat", 3, len(at_1v) * len(KNEE_VCE))
    out = []
    for j in range(len(at_1v)):
        sweep = kn[j * len(KNEE_VCE):(j + 1) * len(KNEE_VCE)]
        if not np.allclose(sweep[:, 0], KNEE_VCE, atol=1e-9):
            raise RunError(f"{folder / 'knee.dat'}: VCE steps other than the deck's")
        vce = sweep[::-1, 0]  # VCE rising
        pair = []
        for col in (1, 2):
            ic_knee = sweep[::-1, col]
            if abs(ic_knee[-1] / at_1v[j].ic - 1) > 1e-3:
                raise RunError(f"{folder / 'knee.dat'}: Ic {ic_knee[-1]:.6g} A at 1 V where the "
                               f"main sweep has {at_1v[j].ic:.6g} A")
            pair.append(knee(vce, ic_knee))
        out.append(pair)
    return np.array(out)


def rows(nx: int, pts: list[Point], kn: np.ndarray) -> list[str]:
    """CSV rows of one Nx: vce ascending, jc ascending inside."""
    n_jc = len(kn)
    targets = ic_grid(nx)
    area = mask_area_um2(nx)
    lines = []
    for p, pt in enumerate(pts):
        if pt.ft is None:
            continue
        jc = pt.ic * 1e3 / area
        values = (pt.vce, jc, pt.ic * 1e3, pt.ib * 1e6, pt.vbe, pt.gm * 1e3, pt.ic / pt.ib,
                  pt.ft / 1e9, pt.cbe * 1e15, pt.cbc * 1e15, pt.ccs * 1e15, pt.rb,
                  kn[p % n_jc][0], kn[p % n_jc][1])
        lines.append(",".join([str(nx), f"{pt.vce:.1f}"] + [f"{v:.6g}" for v in values[1:]]
                              + [str(int(in_range(targets[p % n_jc], nx)))]))
    return lines


def _sha(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def kit_version() -> str:
    """The kit as this machine has it: its changelog's head and the HBT model files' hashes."""
    kit = pdk_root() / KIT
    head = next((l.strip("# ").strip() for l in (kit / "CHANGELOG.md").read_text().splitlines()
                 if l.startswith("## ")), "no changelog head")
    models = kit / "libs.tech" / "ngspice" / "models"
    return (f"{KIT} (changelog head \"{head}\"; sha256 cornerHBT.lib {_sha(models / 'cornerHBT.lib')}, "
            f"sg13g2_hbt_mod.lib {_sha(models / 'sg13g2_hbt_mod.lib')})")


def header(corner: str, left_out: list[str]) -> list[str]:
    limit = JC_LIMIT_MA_UM2
    return [
        f"# npn13G2 device table, kit corner hbt_{corner}, 27 C. Generated file, do not edit.",
        "# generator: goulan tables (src/goulan/tables.py), decks tables/benches/npn13g2_sweep.sp and",
        "#   tables/benches/npn13g2_knee.sp",
        f"# command: goulan tables --corner {corner}",
        f"# kit: {kit_version()}",
        "# nx: emitters of one npn13G2 instance; vce_v: VCE at the terminals (the collector follows the emitter)",
        "# jc_ma_um2: collector current over the MASK emitter area nx x 0.07 x 0.90 um2 (the model's;",
        "#   the subcircuit's default le x we is 1.83 times larger); log grid from 0.1 mA/um2",
        f"# in_range: 1 where the grid's current is at most 3 mA per emitter (jc {limit:.2f} mA/um2,",
        "#   the model's validity), 0 for the grid step beyond; jc is the current reached",
        "# ic_ma, ib_ua, vbe_v: DC operating point, self-heating on as in the kit's model; beta = ic/ib",
        "# gm_ms: Re(y21) at 1 GHz; ft_ghz: f |h21| where |h21| falls nearest 20 dB/decade to the",
        "#   next frequency, 0.2 decade on (within 10 %: f |h21| there within 4.7 %), |h21| >= 2.",
        "#   This is fT extrapolated from the slope, not the |h21| = 1 crossing, which lies 6 to 31 %",
        "#   higher on this model (18 to 30 % at the peak-fT density)",
        "# cbe_ff: Im(y11 + y12)/omega, cbc_ff: -Im(y12)/omega, ccs_ff: Im(y_ss)/omega, at 1 GHz",
        "#   with the other terminals at AC ground (y_ss: admittance at the substrate terminal)",
        "# rb_ohm: Re(1/y11) at 100 GHz, the top of the sweep: the base resistance with the",
        "#   emitter's share and what is left of r_pi's (about 2 ohm, 3 %, at 3 mA an emitter)",
        "# vknee_v: VCE where Ic falls to 90 % of Ic(VCE = 1 V) with VBE held where it gives this",
        "#   jc at VCE = 1 V (own sweep, 1 V down to 0 in 10 mV steps); the same on every vce row.",
        "#   The device heats itself along the slow sweep, so this knee holds the fall of Ic as it",
        "#   cools, and it grows with nx (its temperature rise does)",
        "# vknee_iso_v: the same knee with the temperature held at the bias point's rise at",
        "#   VCE = 1 V (no self-heating in the sweep), as a collector swinging at 5 GHz sees it",
        "# rows left out: points beyond the range where the device saturates so far that |h21|",
        f"#   has no 20 dB/decade region to read fT from: {'; '.join(left_out) or 'none'}",
        ",".join(COLUMNS),
    ]


def generate(corners: list[str], out: Path, runs: Path, workers: int | None = None) -> list[Path]:
    """Run the main jobs of the corners, then their knee jobs, and write
    tables/npn13g2_{corner}.csv for each."""
    runs = Path(runs)
    names = [(c, nx) for c in corners for nx in NX]
    main = run_jobs([Job(f"{c}_nx{nx}", deck(c, nx), ["points"], runs / f"{c}_nx{nx}")
                     for c, nx in names], workers)
    pts = {}
    for c, nx in names:
        job = f"{c}_nx{nx}"
        if main[job]["points"] != len(VCE) * len(ic_grid(nx)):
            raise RunError(f"{job}: the deck ran {main[job]['points']:g} points")
        pts[c, nx] = points(runs / job, nx)
    at_1v = {key: [pt for pt in p if pt.vce == 1.0] for key, p in pts.items()}
    knee_runs = run_jobs([Job(f"{c}_nx{nx}_knee", knee_deck(c, nx, at_1v[c, nx]), ["points"],
                              runs / f"{c}_nx{nx}_knee") for c, nx in names], workers)
    written = []
    for c in corners:
        body, left_out = [], []
        for nx in NX:
            job = f"{c}_nx{nx}_knee"
            if knee_runs[job]["points"] != len(ic_grid(nx)):
                raise RunError(f"{job}: the deck ran {knee_runs[job]['points']:g} points")
            body += rows(nx, pts[c, nx], knees(runs / job, at_1v[c, nx]))
            left_out += [f"nx {nx} vce {pt.vce:.1f} ic {pt.ic * 1e3:.4g} mA"
                         for pt in pts[c, nx] if pt.ft is None]
        path = Path(out) / f"npn13g2_{c}.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(header(c, left_out) + body) + "\n")
        written.append(path)
    return written

