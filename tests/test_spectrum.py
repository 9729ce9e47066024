"""goulan.spectrum (FFT of a capture of whole periods) and its second method, goulan.fourier_fit.

Hand values: a sinusoid of peak V into R carries V^2 / (2 R); 0.1 V peak into 50 ohm is
0.1 mW, -10 dBm. An exponential device driven by two tones, i = I0 exp(v / V_T) with
v = A (cos w1 t + cos w2 t), has a third-order product at 2 w1 - w2 of (3/4) k3 A^3 with
k3 = I0 / (6 V_T^3) (the cubic term of the series; the fifth-order term adds (25/8) k5 A^5),
and a tone of k1 A + (9/4) k3 A^3 + ...: the synthetic below uses a pure cubic, so the
product is exactly (3/4) a3 A^3 and the tone a1 A + (9/4) a3 A^3.
"""

import math

import numpy as np
import pytest

from goulan import fourier_fit, spectrum
from goulan.spectrum import SpectrumError


def write_capture(path, time, columns, header=None):
    names = header or ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows) + "\n")
    return path


def grid(n, dt):
    return np.arange(n) * dt


def test_tone_of_known_power(tmp_path):
    """0.1 V peak at 5 GHz into 50 ohm is -10 dBm, over 10 periods at 4 ps (500 samples)."""
    t = grid(500, 4e-12)
    x = 0.3 + 0.1 * np.cos(2 * np.pi * 5e9 * t + 0.4) + 0.02 * np.sin(2 * np.pi * 10e9 * t)
    c = spectrum.read_capture(write_capture(tmp_path / "c", t, {"v": x}), ["v"])
    assert spectrum.tone_dbm(c, "v", 5e9, 50) == pytest.approx(-10.0, abs=0.01)
    assert spectrum.amplitude(c, "v", 10e9) == pytest.approx(0.02, rel=1e-6)
    assert spectrum.mean(c, "v") == pytest.approx(0.3, rel=1e-9)
    # the 2nd harmonic's power: 0.02 V peak, 4 uW, -23.98 dBm
    assert spectrum.harmonics_dbm(c, "v", 5e9, 2, 50)[1] == pytest.approx(-23.979, abs=0.01)


def test_two_tone_with_a_known_im3(tmp_path):
    """A pure cubic y = a1 v + a3 v^3 of two tones of amplitude A: IM3 = (3/4) a3 A^3 at
    2 f1 - f2 and 2 f2 - f1, each tone a1 A + (9/4) a3 A^3."""
    f1, f2, a, a1, a3 = 4.995e9, 5.0e9, 0.1, 2.0, -0.5
    t = grid(100000, 2e-12)
    v = a * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    y = a1 * v + a3 * v ** 3
    c = spectrum.read_capture(write_capture(tmp_path / "c", t, {"y": y}))
    lo, hi = spectrum.im3_dbm(c, "y", f1, f2, 50)
    assert lo == pytest.approx(spectrum.dbm(0.75 * abs(a3) * a ** 3, 50), abs=0.01)
    assert hi == pytest.approx(lo, abs=0.01)
    assert spectrum.amplitude(c, "y", f1) == pytest.approx(a1 * a + 2.25 * a3 * a ** 3, rel=1e-6)


def test_one_sample_short_of_whole_periods_is_refused(tmp_path):
    t = grid(499, 4e-12)
    c = spectrum.read_capture(write_capture(tmp_path / "c", t, {"v": np.cos(2 * np.pi * 5e9 * t)}))
    with pytest.raises(SpectrumError, match="not a whole number"):
        spectrum.tone_dbm(c, "v", 5e9, 50)
    with pytest.raises(SpectrumError, match=str(tmp_path / "c")):
        spectrum.amplitude(c, "v", 5e9)


def test_non_uniform_grid_is_refused(tmp_path):
    t = grid(500, 4e-12)
    t[200] += 1e-13
    with pytest.raises(SpectrumError, match="not uniform"):
        spectrum.read_capture(write_capture(tmp_path / "c", t, {"v": np.sin(t)}))


@pytest.mark.parametrize("text, message", [
    ("", "no capture"),
    ("time v\n0 1\n", "no capture"),
    ("v time\n0 1\n1 2\n2 3\n", "header"),
    ("time v\n0 1\n1e-12 2\n2e-12 x3\n", "does not parse"),
    ("time v\n0 1\n1e-12 2\n2e-12\n", "has 1 values"),
    ("time v\n0 1\n1e-12 nan\n2e-12 3\n", "not a number"),
    ("time v v\n0 1 1\n1e-12 2 2\n2e-12 3 3\n", "repeats"),
])
def test_garbled_capture_is_refused(tmp_path, text, message):
    path = tmp_path / "garbled"
    path.write_text(text)
    with pytest.raises(SpectrumError, match=message):
        spectrum.read_capture(path)


def test_missing_file_and_column_are_refused(tmp_path):
    with pytest.raises(SpectrumError, match="cannot be read"):
        spectrum.read_capture(tmp_path / "nothing")
    t = grid(10, 1e-12)
    with pytest.raises(SpectrumError, match="no column 'w'"):
        spectrum.read_capture(write_capture(tmp_path / "c", t, {"v": t}), ["v", "w"])


def test_nyquist_and_negative_frequency_are_refused(tmp_path):
    t = grid(100, 1e-12)
    c = spectrum.read_capture(write_capture(tmp_path / "c", t, {"v": np.cos(t)}))
    with pytest.raises(SpectrumError, match="half the sampling rate"):
        spectrum.amplitude(c, "v", 500e9)
    with pytest.raises(SpectrumError, match="not a number at or above 0"):
        spectrum.amplitude(c, "v", -10e9)


def test_least_squares_fit_agrees_with_the_fft_and_sees_a_wrong_frequency(tmp_path):
    """The second method on a synthetic of three tones and a harmonic not in its basis; a fit
    at a frequency off by one bin (a swapped or shifted bin) finds no tone there."""
    t = grid(1000, 2e-12)
    x = (0.2 * np.cos(2 * np.pi * 5e9 * t + 1.0) + 0.01 * np.cos(2 * np.pi * 15e9 * t)
         + 0.05 * np.sin(2 * np.pi * 10e9 * t) + 0.1)
    c = spectrum.read_capture(write_capture(tmp_path / "c", t, {"x": x}))
    fit = fourier_fit.fit_amplitudes(c.time, x, [5e9, 10e9])
    assert fit[5e9] == pytest.approx(spectrum.amplitude(c, "x", 5e9), rel=1e-9)
    assert fit[10e9] == pytest.approx(0.05, rel=1e-9)
    off = fourier_fit.fit_amplitudes(c.time, x, [5.5e9])
    assert off[5.5e9] < 1e-9


def test_fit_refuses_bad_input():
    with pytest.raises(ValueError):
        fourier_fit.fit_amplitudes([0, 1, 2], [1, 2], [1.0])
    with pytest.raises(ValueError):
        fourier_fit.fit_amplitudes(np.arange(10.0), np.arange(10.0), [1.0, 1.0])
    with pytest.raises(ValueError):
        fourier_fit.fit_amplitudes(np.arange(4.0), np.arange(4.0), [0.1, 0.2])


def test_dbm_by_hand():
    assert spectrum.dbm(math.sqrt(2 * 50 * 1e-3), 50) == pytest.approx(0.0, abs=1e-12)
    assert spectrum.dbm(0.0, 50) == -math.inf
    with pytest.raises(SpectrumError):
        spectrum.dbm(1.0, 0)
