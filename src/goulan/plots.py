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
