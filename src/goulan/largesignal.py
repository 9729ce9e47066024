"""Large-signal figures of a drive sweep and of a two-tone run (the p1db and twotone benches).

P1dB (Radio-Frequency Integrated Circuit Design, the section on gain compression): the
output power at which the gain has fallen 1 dB below the small-signal gain. Here the
small-signal gain is that of the sweep's first drive; the compression of each later drive
is that gain less the drive's gain; P1dB lies where the compression crosses 1 dB,
interpolated linearly in input power between the two drives that bracket it. Every other
figure at the P1dB drive (supply current, VCE extremes, PAE) is interpolated between the
same two drives with the same weight.

A sweep that never reaches 1 dB of compression, or reaches it already at its second drive
(so that the crossing is not bracketed by two driven points), gives no P1dB: it raises
LargeSignalError, never a figure.

OIP3 (the same notes, the section on the intercept point): for each third-order product,
P_tone + (P_tone - P_IM3) / 2 with the tone next to it; the bench's figure is the lesser
of the two (the worse product).
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

COMPRESSION_DB = 1.0


class LargeSignalError(ValueError):
    """A sweep or a two-tone run that gives no figure."""


@dataclass(frozen=True)
class Bracket:
    """Where the compression crosses 1 dB: between drives k-1 and k, at weight t from k-1."""

    k: int
    t: float
    gain_ss_db: float
    pin_db: float     # input (available) power at P1dB, dBm
    pout_db: float    # output power at P1dB, dBm

    def at(self, values) -> float:
        """A per-drive figure interpolated to the P1dB drive."""
        v = np.asarray(values, dtype=float)
        return float(v[self.k - 1] + self.t * (v[self.k] - v[self.k - 1]))


def p1db(pav_dbm, pout_dbm) -> Bracket:
    """The 1 dB compression point of a drive sweep (drives strictly increasing)."""
    pav = np.asarray(pav_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pav.ndim != 1 or pav.shape != pout.shape:
        raise LargeSignalError("input and output powers must be lists of equal length")
    if len(pav) < 3:
        raise LargeSignalError(f"a sweep needs at least 3 drives, got {len(pav)}")
    if not (np.all(np.isfinite(pav)) and np.all(np.isfinite(pout))):
        raise LargeSignalError("a power of the sweep is not a number")
    if np.any(np.diff(pav) <= 0):
        raise LargeSignalError(f"drives must rise: {pav.tolist()}")
    gain = pout - pav
    compression = gain[0] - gain
    over = np.nonzero(compression >= COMPRESSION_DB)[0]
    if len(over) == 0:
        raise LargeSignalError(f"the sweep never compresses by 1 dB (most {compression.max():.3f} dB "
                               f"at {pav[np.argmax(compression)]:g} dBm)")
    k = int(over[0])
    if k == 1:
        raise LargeSignalError(f"the sweep compresses by {compression[1]:.3f} dB already at its second drive "
                               f"({pav[1]:g} dBm): the crossing is not bracketed")
    c0, c1 = compression[k - 1], compression[k]
    t = (COMPRESSION_DB - c0) / (c1 - c0)
    pin = float(pav[k - 1] + t * (pav[k] - pav[k - 1]))
    return Bracket(k=k, t=float(t), gain_ss_db=float(gain[0]), pin_db=pin,
                   pout_db=pin + float(gain[0]) - COMPRESSION_DB)


def pae_pct(pout_w: float, pin_w: float, pdc_w: float) -> float:
    """Power-added efficiency, (P_out - P_in) / P_dc, in percent."""
    if not (pdc_w > 0):
        raise LargeSignalError(f"DC power {pdc_w!r} is not above 0")
    return 100.0 * (pout_w - pin_w) / pdc_w


def oip3(p_tone_lo_dbm: float, p_tone_hi_dbm: float, p_im3_lo_dbm: float, p_im3_hi_dbm: float) -> dict:
    """OIP3 from two tones (lower, upper) and the products below and above them.

    The product at 2 f1 - f2 lies next to the lower tone, the one at 2 f2 - f1 next to the
    upper. Returns both intercepts and the lesser as 'oip3_dbm'.
    """
    values = [p_tone_lo_dbm, p_tone_hi_dbm, p_im3_lo_dbm, p_im3_hi_dbm]
    if not all(math.isfinite(v) for v in values):
        raise LargeSignalError(f"a tone or product power is not a finite number: {values}")
    if p_im3_lo_dbm >= p_tone_lo_dbm or p_im3_hi_dbm >= p_tone_hi_dbm:
        raise LargeSignalError("a third-order product is not below its tone: the run is too near compression")
    lo = p_tone_lo_dbm + (p_tone_lo_dbm - p_im3_lo_dbm) / 2
    hi = p_tone_hi_dbm + (p_tone_hi_dbm - p_im3_hi_dbm) / 2
    return {"oip3_lo_dbm": lo, "oip3_hi_dbm": hi, "oip3_dbm": min(lo, hi)}
