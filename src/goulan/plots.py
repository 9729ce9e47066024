"""Pictures of the sizing tool, written as PNG files (matplotlib, no display needed)."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from goulan import conduction


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def conduction_curves(path: Path, points: int = 721) -> Path:
    """I_DC and I_1 over I_max, collector efficiency and Gt/GA against the conduction angle.

    *Radio-Frequency Integrated Circuit Design*, section "From class A to class C": the
    efficiency is at the full voltage swing, the gain with the load re-optimised at each
    angle. The angle runs from 5 degrees to 360 degrees.
    """
    plt = _pyplot()
    alpha = np.linspace(math.radians(5), 2 * math.pi, points)
    deg = np.degrees(alpha)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 7))
    top.plot(deg, conduction.i_dc(1.0, alpha), label="I_DC / I_max")
    top.plot(deg, conduction.i_1(1.0, alpha), label="I_1 / I_max")
    top.plot(deg, conduction.efficiency(alpha), label="collector efficiency")
    top.set_ylabel("ratio")
    top.grid(True)
    top.legend()
    bottom.plot(deg, 10 * np.log10(conduction.gain_ratio(alpha)), color="C3")
    bottom.set_ylabel("Gt / GA (dB)")
    bottom.set_xlabel("conduction angle (degrees)")
    bottom.set_ylim(-40, 1)
    bottom.grid(True)
    for ax in (top, bottom):
        for a in (180, 360):  # class B, class A
            ax.axvline(a, color="0.6", lw=0.8)
        ax.set_xlim(0, 360)
    top.set_title("Reduced conduction angle: current, efficiency and gain")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def table_curves(tables_dir: Path, out_dir: Path, nx: int = 4) -> list[Path]:
    """fT against Jc per VCE (typ, and the three corners at 1 V), and the knee against Jc
    (self-heated and isothermal, Nx 1, 4 and 10), from the committed npn13G2 tables."""
    from goulan import devices

    plt = _pyplot()
    tabs = {c: devices.read_table(Path(tables_dir) / f"npn13g2_{c}.csv")
            for c in ("typ", "bcs", "wcs")}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    fig, ax = plt.subplots(figsize=(7.5, 5))
    typ = tabs["typ"]
    cmap = plt.get_cmap("viridis")
    vces = typ.vces(nx)
    for i, vce in enumerate(vces):
        jc, ft = typ.curve(nx, vce, "ft_ghz")
        ax.semilogx(jc, ft, color=cmap(i / (len(vces) - 1)), label=f"{vce:.1f} V")
        jp, fp = typ.peak_ft(nx, vce)
        ax.plot(jp, fp, "k.", ms=4)
    for corner, style in (("bcs", "--"), ("wcs", ":")):
        jc, ft = tabs[corner].curve(nx, 1.0, "ft_ghz")
        ax.semilogx(jc, ft, "k" + style, lw=1, label=f"{corner}, 1.0 V")
    ax.axvline(devices.JC_LIMIT_MA_UM2, color="r", lw=0.8)
    ax.set_xlabel("Jc on the mask emitter area (mA/um2)")
    ax.set_ylabel("fT, f |h21| on the 20 dB/decade slope (GHz)")
    ax.set_title(f"npn13G2, Nx = {nx}: fT against Jc by VCE (typ; dots: peak; red: 3 mA an emitter)")
    ax.grid(True, which="both", alpha=0.4)
    ax.legend(fontsize=7, ncol=2)
    ft_png = out_dir / "npn13g2_ft.png"
    fig.tight_layout()
    fig.savefig(ft_png, dpi=110)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(7.5, 5))
    for n, color in ((1, "C0"), (4, "C1"), (10, "C2")):
        jc, vk = typ.curve(n, 1.0, "vknee_v")
        _, vi = typ.curve(n, 1.0, "vknee_iso_v")
        ax.semilogx(jc, vk, color=color, label=f"Nx {n}, self-heated")
        ax.semilogx(jc, vi, color=color, ls="--", label=f"Nx {n}, isothermal")
    ax.axhline(devices.KNEE_FLOOR_V, color="r", lw=0.8)
    ax.axvline(devices.JC_LIMIT_MA_UM2, color="r", lw=0.8)
    ax.set_xlabel("Jc at VCE = 1 V (mA/um2)")
    ax.set_ylabel("knee voltage (V)")
    ax.set_title("npn13G2 knee (Ic at 90 % of its 1 V value), typ; red: 0.4 V floor, 3 mA an emitter")
    ax.grid(True, which="both", alpha=0.4)
    ax.legend(fontsize=7)
    knee_png = out_dir / "npn13g2_knee.png"
    fig.tight_layout()
    fig.savefig(knee_png, dpi=110)
    plt.close(fig)
    return [ft_png, knee_png]
