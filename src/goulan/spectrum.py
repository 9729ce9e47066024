"""Tone powers from a transient capture (numpy FFT).

A capture is a uniform sampling x(t0 + i dt), i = 0 ... N-1, that spans whole periods of
every tone it is asked about: the record's length N dt times each frequency is an integer,
so that each tone falls on one FFT bin and no window is needed (Radio-Frequency Integrated
Circuit Design, the section on the two-tone test and the intercept point, takes IM3 at
2 f1 - f2 and 2 f2 - f1). A capture that is not whole periods, a non-uniform grid, a missing
column or a NaN is refused with a SpectrumError that names the file.

The captures are ngspice `wrdata` files written with `set wr_singlescale` and
`set wr_vecnames`: one header line of vector names, the first of them the time, and then
one row of numbers a sample.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Relative tolerance on the grid's uniformity and on the whole number of periods. wrdata
# prints 10 significant digits, so a uniform grid of 1e5 points is uniform to ~1e-9 of dt.
GRID_TOL = 1e-6
PERIOD_TOL = 1e-6


class SpectrumError(ValueError):
    """A capture that cannot give a tone's power; the message names the file."""


@dataclass(frozen=True)
class Capture:
    """A uniform capture: time (s) and named columns, read from `source`."""

    source: str
    time: np.ndarray
    columns: dict

    @property
    def dt(self) -> float:
        return float(self.time[1] - self.time[0])

    @property
    def length(self) -> float:
        """The record's length N dt (s): the period the FFT assumes."""
        return self.dt * len(self.time)

    def column(self, name: str) -> np.ndarray:
        if name not in self.columns:
            raise SpectrumError(f"{self.source}: no column {name!r} (has {', '.join(self.columns)})")
        return self.columns[name]

    def without_last(self) -> "Capture":
        """The capture less its last sample (for a window written with both of its ends)."""
        return Capture(self.source, self.time[:-1], {k: v[:-1] for k, v in self.columns.items()})


def read_capture(path, columns=()) -> Capture:
    """Read a wrdata file; every name in `columns` must be there. Refuses a garbled or short file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpectrumError(f"{path}: cannot be read: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise SpectrumError(f"{path}: holds no capture (a header and at least two samples)")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise SpectrumError(f"{path}: the first line is not a header starting with 'time'")
    if len(set(names)) != len(names):
        raise SpectrumError(f"{path}: a column name repeats in the header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise SpectrumError(f"{path}: line {number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SpectrumError(f"{path}: line {number} does not parse: {line.strip()[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row, col = np.argwhere(~np.isfinite(data))[0]
        raise SpectrumError(f"{path}: {names[col]} is not a number at line {row + 2}")
    found = {name: data[:, i] for i, name in enumerate(names)}
    capture = Capture(str(path), found.pop("time"), found)
    for name in columns:
        capture.column(name)
    check_grid(capture)
    return capture


def check_grid(capture: Capture) -> float:
    """The step of a uniform, increasing grid; refuses any other."""
    steps = np.diff(capture.time)
    dt = float(steps[0])
    if dt <= 0 or np.any(np.abs(steps - dt) > GRID_TOL * dt):
        worst = int(np.argmax(np.abs(steps - dt)))
        raise SpectrumError(f"{capture.source}: the time grid is not uniform (step {steps[worst]:.6g} s "
                            f"at sample {worst + 1} against {dt:.6g} s)")
    return dt


def bin_of(capture: Capture, f_hz: float) -> int:
    """The FFT bin of a frequency; refuses one that does not fit whole periods in the record."""
    if not (math.isfinite(f_hz) and f_hz >= 0):
        raise SpectrumError(f"{capture.source}: frequency {f_hz!r} is not a number at or above 0")
    cycles = f_hz * capture.length
    k = round(cycles)
    if abs(cycles - k) > PERIOD_TOL * max(1.0, cycles):
        raise SpectrumError(f"{capture.source}: the capture ({len(capture.time)} samples of {capture.dt:.6g} s) "
                            f"holds {cycles:.6f} periods of {f_hz:.6g} Hz, not a whole number")
    if k != 0 and 2 * k >= len(capture.time):
        raise SpectrumError(f"{capture.source}: {f_hz:.6g} Hz is at or above half the sampling rate")
    return k


def phasors(capture: Capture, name: str, freqs) -> np.ndarray:
    """Complex peak amplitudes of column `name` at each frequency (the mean at 0 Hz)."""
    x = capture.column(name)
    bins = [bin_of(capture, f) for f in freqs]
    spectrum = np.fft.rfft(x) / len(x)
    return np.array([spectrum[k] if k == 0 else 2 * spectrum[k] for k in bins])


def amplitude(capture: Capture, name: str, f_hz: float) -> float:
    """Peak amplitude of column `name` at f_hz (the mean at 0 Hz, with its sign)."""
    value = phasors(capture, name, [f_hz])[0]
    return float(value.real) if f_hz == 0 else float(abs(value))


def mean(capture: Capture, name: str) -> float:
    """The DC mean of a column over the capture."""
    return float(np.mean(capture.column(name)))


def dbm(peak_v: float, r_ohm: float) -> float:
    """Power in dBm of a sinusoid of peak voltage peak_v into r_ohm."""
    if not r_ohm > 0:
        raise SpectrumError(f"resistance {r_ohm!r} is not above 0")
    if peak_v <= 0:
        return -math.inf
    return 10 * math.log10(peak_v ** 2 / (2 * r_ohm) / 1e-3)


def tone_dbm(capture: Capture, name: str, f_hz: float, r_ohm: float) -> float:
    """Power in dBm into r_ohm of the tone at f_hz of a voltage column."""
    return dbm(amplitude(capture, name, f_hz), r_ohm)


def harmonics_dbm(capture: Capture, name: str, f0_hz: float, n: int, r_ohm: float) -> list[float]:
    """Powers in dBm of harmonics 1 ... n of f0."""
    return [tone_dbm(capture, name, k * f0_hz, r_ohm) for k in range(1, n + 1)]


def im3_dbm(capture: Capture, name: str, f1_hz: float, f2_hz: float, r_ohm: float) -> tuple[float, float]:
    """Powers in dBm of the third-order products at 2 f1 - f2 and 2 f2 - f1."""
    return (tone_dbm(capture, name, 2 * f1_hz - f2_hz, r_ohm),
            tone_dbm(capture, name, 2 * f2_hz - f1_hz, r_ohm))
