"""The npn13G2 device-table reader (*Goulan: architecture*, section 4.2): refusals with file
and line, interpolation in log10(jc) and vce, the range limits, the peak-fT density and the
knee, on a small synthetic table whose values are worked by hand.

The synthetic table: nx = 1 with vce 0.4, 1.0 and 1.5 V, nx = 2 with vce 0.4 and 1.5 V;
each curve at jc = 0.001, 0.01, 0.1, 1, 10, 100 mA/um2, so u = log10(jc) = -3 ... 2; the
last point (100 mA/um2, over 3 mA per emitter) is out of range. On every curve:
vbe_v = 0.80 + 0.06 u (nx = 1) and 0.78 + 0.06 u (nx = 2); vknee_v = 0.1 + 0.1 (u + 3)
(nx = 1) and 0.15 + 0.1 (u + 3) (nx = 2); vknee_iso_v = vknee_v - 0.05. ft_ghz is a parabola in u:
250 - 10 u^2 (nx 1, vce 0.4), 300 - 10 (u - 0.3)^2 (nx 1, vce 1.0),
310 - 10 (u - 0.4)^2 (nx 1, vce 1.5), 250 - 10 (u - 1.8)^2 (nx 2, vce 0.4) and
260 - 10 (u - 1.8)^2 (nx 2, vce 1.5). Lines 1 to 3 are comments, line 4 the header, the
data rows are lines 5 to 34: nx 1 vce 0.4 on 5-10, vce 1.0 on 11-16, vce 1.5 on 17-22;
nx 2 vce 0.4 on 23-28, vce 1.5 on 29-34.
"""

import math

import numpy as np
import pytest

from goulan import devices
from goulan.devices import TableError, peak_of, read_table

TABLE = """\
# generator: synthetic table of tests/test_devices.py
# command: none (written by hand)
# columns: nx, vce_v, jc_ma_um2 (mask area), ..., in_range (Ic <= 3 mA per emitter)
nx,vce_v,jc_ma_um2,ic_ma,ib_ua,vbe_v,gm_ms,beta,ft_ghz,cbe_ff,cbc_ff,ccs_ff,rb_ohm,vknee_v,vknee_iso_v,in_range
1,0.4,0.001,6.3e-05,0.000126,0.62,0.00242308,500,160,10,2,3,50,0.1,0.05,1
1,0.4,0.01,0.00063,0.00126,0.68,0.0242308,500,210,10,2,3,50,0.2,0.15,1
1,0.4,0.1,0.0063,0.0126,0.74,0.242308,500,240,10,2,3,50,0.3,0.25,1
1,0.4,1,0.063,0.126,0.8,2.42308,500,250,10,2,3,50,0.4,0.35,1
1,0.4,10,0.63,1.26,0.86,24.2308,500,240,10,2,3,50,0.5,0.45,1
1,0.4,100,6.3,12.6,0.92,242.308,500,210,10,2,3,50,0.6,0.55,0
1,1.0,0.001,6.3e-05,0.000126,0.62,0.00242308,500,191.1,10,2,3,50,0.1,0.05,1
1,1.0,0.01,0.00063,0.00126,0.68,0.0242308,500,247.1,10,2,3,50,0.2,0.15,1
1,1.0,0.1,0.0063,0.0126,0.74,0.242308,500,283.1,10,2,3,50,0.3,0.25,1
1,1.0,1,0.063,0.126,0.8,2.42308,500,299.1,10,2,3,50,0.4,0.35,1
1,1.0,10,0.63,1.26,0.86,24.2308,500,295.1,10,2,3,50,0.5,0.45,1
1,1.0,100,6.3,12.6,0.92,242.308,500,271.1,10,2,3,50,0.6,0.55,0
1,1.5,0.001,6.3e-05,0.000126,0.62,0.00242308,500,194.4,10,2,3,50,0.1,0.05,1
1,1.5,0.01,0.00063,0.00126,0.68,0.0242308,500,252.4,10,2,3,50,0.2,0.15,1
1,1.5,0.1,0.0063,0.0126,0.74,0.242308,500,290.4,10,2,3,50,0.3,0.25,1
1,1.5,1,0.063,0.126,0.8,2.42308,500,308.4,10,2,3,50,0.4,0.35,1
1,1.5,10,0.63,1.26,0.86,24.2308,500,306.4,10,2,3,50,0.5,0.45,1
1,1.5,100,6.3,12.6,0.92,242.308,500,284.4,10,2,3,50,0.6,0.55,0
2,0.4,0.001,0.000126,0.000252,0.6,0.00484615,500,19.6,10,2,3,50,0.15,0.1,1
2,0.4,0.01,0.00126,0.00252,0.66,0.0484615,500,105.6,10,2,3,50,0.25,0.2,1
2,0.4,0.1,0.0126,0.0252,0.72,0.484615,500,171.6,10,2,3,50,0.35,0.3,1
2,0.4,1,0.126,0.252,0.78,4.84615,500,217.6,10,2,3,50,0.45,0.4,1
2,0.4,10,1.26,2.52,0.84,48.4615,500,243.6,10,2,3,50,0.55,0.5,1
2,0.4,100,12.6,25.2,0.9,484.615,500,249.6,10,2,3,50,0.65,0.6,0
2,1.5,0.001,0.000126,0.000252,0.6,0.00484615,500,29.6,10,2,3,50,0.15,0.1,1
2,1.5,0.01,0.00126,0.00252,0.66,0.0484615,500,115.6,10,2,3,50,0.25,0.2,1
2,1.5,0.1,0.0126,0.0252,0.72,0.484615,500,181.6,10,2,3,50,0.35,0.3,1
2,1.5,1,0.126,0.252,0.78,4.84615,500,227.6,10,2,3,50,0.45,0.4,1
2,1.5,10,1.26,2.52,0.84,48.4615,500,253.6,10,2,3,50,0.55,0.5,1
2,1.5,100,12.6,25.2,0.9,484.615,500,259.6,10,2,3,50,0.65,0.6,0
"""

HEADER_LINE = 4
NAMES = TABLE.splitlines()[HEADER_LINE - 1].split(",")
REL = 1e-12


def _write(tmp_path, text, name="npn13g2_test.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def _lines():
    return TABLE.splitlines()


def _text(lines):
    return "\n".join(lines) + "\n"


def _set(lines, line, column, value):
    """Set `column` of the 1-based file line `line` to the string `value`."""
    cells = lines[line - 1].split(",")
    cells[NAMES.index(column)] = value
    lines[line - 1] = ",".join(cells)


@pytest.fixture
def table(tmp_path):
    return read_table(_write(tmp_path, TABLE))


def _refused_at(tmp_path, text, line):
    """read_table refuses `text`; the message begins with the file and `line`."""
    path = _write(tmp_path, text)
    with pytest.raises(TableError) as e:
        read_table(path)
    assert str(e.value).startswith(f"{path} line {line}: "), str(e.value)
    return str(e.value)


# -- a good table -----------------------------------------------------------------------

def test_good_table_reads(table, tmp_path):
    """Two nx, their vce curves, six points on each, the path kept."""
    assert table.path == tmp_path / "npn13g2_test.csv"
    assert table.nxs == (1, 2)
    assert table.vces(1) == (0.4, 1.0, 1.5)
    assert table.vces(2) == (0.4, 1.5)
    jc, ft = table.curve(1, 1.0, "ft_ghz")
    assert jc.tolist() == [0.001, 0.01, 0.1, 1.0, 10.0, 100.0]
    assert ft.tolist() == [191.1, 247.1, 283.1, 299.1, 295.1, 271.1]
    assert table.curve(2, 0.4, "in_range")[1].tolist() == [1, 1, 1, 1, 1, 0]


def test_extra_column_is_ignored(tmp_path):
    """A column the reader does not know, even a non-number, is read past."""
    lines = [line if line.startswith("#") else line + ",note" for line in _lines()]
    lines[HEADER_LINE - 1] = lines[HEADER_LINE - 1].replace(",note", ",remark")
    t = read_table(_write(tmp_path, _text(lines)))
    assert t.at("ft_ghz", 1, 1.0, 1.0) == 299.1


def test_at_grid_point_is_the_tabulated_value(table):
    """At (nx 1, vce 1.0, jc 1) the table holds ft 299.1 and vbe 0.8; both come back as
    written (Pchip at a knot, the vce curve itself)."""
    assert table.at("ft_ghz", 1, 1.0, 1.0) == 299.1
    assert table.at("vbe_v", 1, 1.0, 1.0) == 0.8
    assert table.at("vbe_v", 2, 0.4, 0.1) == 0.72


def test_at_halfway_in_log10_jc_is_the_mean(table):
    """vbe_v = 0.80 + 0.06 u is linear in u, which Pchip reproduces: at u = -0.5 (halfway
    between jc 0.1 and 1), (0.74 + 0.80)/2 = 0.77; at u = 0.5, (0.80 + 0.86)/2 = 0.83."""
    assert table.at("vbe_v", 1, 1.0, 10**-0.5) == pytest.approx(0.77, rel=REL)
    assert table.at("vbe_v", 1, 0.4, 10**0.5) == pytest.approx(0.83, rel=REL)


def test_at_halfway_in_vce_is_the_mean(table):
    """At jc 1, ft is 250 (vce 0.4), 299.1 (vce 1.0) and 308.4 (vce 1.5): at vce 0.7 the mean
    (250 + 299.1)/2 = 274.55, at vce 1.25 the mean (299.1 + 308.4)/2 = 303.75."""
    assert table.at("ft_ghz", 1, 0.7, 1.0) == pytest.approx(274.55, rel=REL)
    assert table.at("ft_ghz", 1, 1.25, 1.0) == pytest.approx(303.75, rel=REL)


def test_at_a_quarter_in_vce(table):
    """nx 2, jc 10: ft 243.6 at vce 0.4 and 253.6 at vce 1.5; vce 0.675 is a quarter of the
    way, 243.6 + 0.25 x 10 = 246.1."""
    assert table.at("ft_ghz", 2, 0.675, 10.0) == pytest.approx(246.1, rel=REL)


# -- refusals of the reader -------------------------------------------------------------

def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(TableError, match="absent.csv: no such file"):
        read_table(path)


def test_missing_column_is_refused(tmp_path):
    """rb_ohm taken out of the header and every row: the header's line 4 is named."""
    k = NAMES.index("rb_ohm")
    lines = [line if line.startswith("#")
             else ",".join(c for i, c in enumerate(line.split(",")) if i != k)
             for line in _lines()]
    message = _refused_at(tmp_path, _text(lines), HEADER_LINE)
    assert "missing column(s): rb_ohm" in message


@pytest.mark.parametrize("line, column, cell, words", [
    (12, "ft_ghz", "x247.1", "ft_ghz: not a number: 'x247.1'"),
    (20, "vbe_v", "", "vbe_v: not a number: ''"),
    (25, "cbc_ff", "nan", "cbc_ff: not a finite number: 'nan'"),
    (30, "jc_ma_um2", "inf", "jc_ma_um2: not a finite number: 'inf'"),
    (5, "nx", "1.5", "nx: not a whole number of at least 1: '1.5'"),
    (7, "in_range", "2", "in_range: not 0 or 1: '2'"),
    (9, "jc_ma_um2", "-1", "jc_ma_um2: not above 0"),
], ids=["garbled", "empty_cell", "nan", "inf", "nx_not_whole", "in_range_2", "jc_negative"])
def test_bad_cell_is_refused_with_its_line(tmp_path, line, column, cell, words):
    lines = _lines()
    _set(lines, line, column, cell)
    assert words in _refused_at(tmp_path, _text(lines), line)


@pytest.mark.parametrize("text", ["", "# generator: nothing\n# only comments\n"],
                         ids=["empty", "comments_only"])
def test_empty_file_is_refused(tmp_path, text):
    path = _write(tmp_path, text)
    with pytest.raises(TableError, match="no header line") as e:
        read_table(path)
    assert str(e.value).startswith(f"{path}: ")


def test_header_only_is_refused(tmp_path):
    """Three comments and the header, nothing after: line 4 is named."""
    message = _refused_at(tmp_path, _text(_lines()[:HEADER_LINE]), HEADER_LINE)
    assert "no data rows" in message


def test_row_with_a_cell_too_few_is_refused(tmp_path):
    """Line 9 loses its last cell: 15 cells against the header's 16."""
    lines = _lines()
    lines[8] = lines[8].rsplit(",", 1)[0]
    assert "15 cells, the header has 16" in _refused_at(tmp_path, _text(lines), 9)


def test_empty_line_among_the_rows_is_refused(tmp_path):
    lines = _lines()
    lines.insert(10, "")  # becomes line 11
    assert "empty line" in _refused_at(tmp_path, _text(lines), 11)


@pytest.mark.parametrize("jc", ["0.5", "1"], ids=["falls", "repeats"])
def test_jc_not_strictly_rising_is_refused(tmp_path, jc):
    """Line 15 (nx 1, vce 1.0) follows jc 1 on line 14; 0.5 or 1 there is refused."""
    lines = _lines()
    _set(lines, 15, "jc_ma_um2", jc)
    assert "jc_ma_um2 not strictly rising" in _refused_at(tmp_path, _text(lines), 15)


def test_repeated_vce_curve_is_refused(tmp_path):
    """The nx 1 curve on lines 17-22 relabelled vce 1.0: the vce 1.0 curve of lines 11-16
    comes twice, and line 17 (jc back at 0.001) is named."""
    lines = _lines()
    for line in range(17, 23):
        _set(lines, line, "vce_v", "1.0")
    assert "a vce curve repeated" in _refused_at(tmp_path, _text(lines), 17)


def test_falling_vce_is_refused(tmp_path):
    """Lines 17-22 relabelled vce 0.6 after the vce 1.0 curve: line 17 is named."""
    lines = _lines()
    for line in range(17, 23):
        _set(lines, line, "vce_v", "0.6")
    assert "vce_v falls from 1.0 to 0.6" in _refused_at(tmp_path, _text(lines), 17)


def test_falling_nx_is_refused(tmp_path):
    """Lines 29-34 relabelled nx 1 after the nx 2 rows of lines 23-28: line 29 is named."""
    lines = _lines()
    for line in range(29, 35):
        _set(lines, line, "nx", "1")
    assert "nx falls from 2 to 1" in _refused_at(tmp_path, _text(lines), 29)


def test_in_range_back_to_1_is_refused(tmp_path):
    """in_range 0 on line 8 (jc 1) and 1 again on line 9 (jc 10) is refused at line 9."""
    lines = _lines()
    _set(lines, 8, "in_range", "0")
    assert "in_range 1 after 0" in _refused_at(tmp_path, _text(lines), 9)


# -- range of a query -------------------------------------------------------------------

@pytest.mark.parametrize("nx, vce, jc, words", [
    (1, 1.0, 0.001 * (1 - 1e-9), "below the swept range"),
    (1, 1.0, 10 * (1 + 1e-9), "beyond the model's validity, 3 mA per emitter"),
    (1, 1.0, 100.0, "beyond the model's validity, 3 mA per emitter"),
    (2, 0.9, 10 * (1 + 1e-9), "beyond the model's validity, 3 mA per emitter"),
    (1, 0.4 - 1e-9, 1.0, "outside the tabulated 0.4 to 1.5 V"),
    (1, 1.5 + 1e-9, 1.0, "outside the tabulated 0.4 to 1.5 V"),
    (3, 1.0, 1.0, "nx = 3 is not tabulated"),
    (1, 1.0, math.nan, "jc_ma_um2 must be a finite number"),
], ids=["jc_below", "jc_above_in_range", "jc_out_of_range_point", "jc_above_between_vce",
        "vce_below", "vce_above", "nx_untabulated", "jc_nan"])
def test_query_outside_the_range_is_refused(table, nx, vce, jc, words):
    with pytest.raises(TableError) as e:
        table.at("vbe_v", nx, vce, jc)
    assert words in str(e.value)
    assert str(e.value).startswith(f"{table.path}: ")


def test_query_exactly_at_each_end_is_accepted(table):
    """jc 0.001 (first point) and 10 (last in-range point), vce 0.4 and 1.5 (the tabulated
    ends): the tabulated vbe 0.62 and 0.86 come back."""
    assert table.at("vbe_v", 1, 1.0, 0.001) == 0.62
    assert table.at("vbe_v", 1, 1.0, 10.0) == 0.86
    assert table.at("vbe_v", 1, 0.4, 1.0) == 0.8
    assert table.at("vbe_v", 1, 1.5, 1.0) == 0.8
    assert table.at("vbe_v", 2, 1.5, 10.0) == 0.84


def test_unknown_column_and_untabulated_curve_are_refused(table):
    with pytest.raises(TableError, match="'fmax_ghz'"):
        table.at("fmax_ghz", 1, 1.0, 1.0)
    with pytest.raises(TableError, match="vce_v = 0.7 is not tabulated"):
        table.curve(1, 0.7, "ft_ghz")
    with pytest.raises(TableError, match="nx = 4 is not tabulated"):
        table.vces(4)


# -- peak_of ----------------------------------------------------------------------------

def test_peak_of_left_of_centre_and_its_mirror():
    """y = 2 7 10 8 5 1 at x = 0..5: the largest is 10 at x = 2, left of centre. The parabola
    through (1, 7), (2, 10), (3, 8): slope p = (8 - 7)/2 = 0.5, curvature q = (7 - 20 + 8)/2
    = -2.5, vertex at 2 - p/(2q) = 2.1, height 10 - p^2/(4q) = 10.025. The mirror image (y
    reversed) peaks at 5 - 2.1 = 2.9 with the same height."""
    x = np.arange(6.0)
    y = np.array([2, 7, 10, 8, 5, 1.0])
    assert peak_of(x, y) == pytest.approx((2.1, 10.025), rel=REL)
    assert peak_of(x, y[::-1]) == pytest.approx((2.9, 10.025), rel=REL)


def test_peak_of_two_near_equal_maxima_picks_the_larger():
    """y = 0 2 9.999 10 9 0 at x = 0..5: 10 at x = 3 is the larger. Through (2, 9.999),
    (3, 10), (4, 9): p = (9 - 9.999)/2 = -0.4995, q = (9.999 - 20 + 9)/2 = -0.5005, vertex at
    3 - 0.4995/1.001 = 2.500999..., height 10 + 0.4995^2/2.002 = 10.12462550. (Had 9.999 at
    x = 2 been taken, the parabola through x = 1, 2, 3 would give 10.99925 at 2.50013.) The
    mirror order puts the larger at x = 2: 5 - 2.500999... and the same height."""
    x = np.arange(6.0)
    y = np.array([0, 2, 9.999, 10, 9, 0])
    x_peak = 3 - 0.4995 / 1.001
    y_peak = 10 + 0.4995**2 / 2.002
    assert y_peak == pytest.approx(10.1246255, abs=5e-9)
    assert peak_of(x, y) == pytest.approx((x_peak, y_peak), rel=REL)
    assert peak_of(x, y[::-1]) == pytest.approx((5 - x_peak, y_peak), rel=REL)


def test_peak_of_recovers_the_vertex_of_a_sampled_parabola():
    """y = 7 - 2 (x - 1.2)^2 at the uneven x = 0, 0.5, 1.5, 2, 3: y = 4.12, 6.02, 6.82, 5.72,
    0.52. The largest sample is at 1.5, right of the vertex; the parabola through 0.5, 1.5
    and 2 is y itself, so the peak is (1.2, 7)."""
    x = np.array([0, 0.5, 1.5, 2, 3])
    y = 7 - 2 * (x - 1.2) ** 2
    assert y == pytest.approx([4.12, 6.02, 6.82, 5.72, 0.52], rel=REL)
    assert peak_of(x, y) == pytest.approx((1.2, 7.0), rel=REL)


@pytest.mark.parametrize("y", [[1, 2, 3, 4.0], [4, 3, 2, 1.0]], ids=["rising", "falling"])
def test_peak_of_at_an_end_fails(y):
    with pytest.raises(ValueError, match="peak not inside the grid"):
        peak_of(np.arange(4.0), y)


def test_peak_of_needs_rising_x():
    with pytest.raises(ValueError, match="strictly rising"):
        peak_of([0, 2, 1, 3], [0, 1, 2, 0])


# -- peak_ft ----------------------------------------------------------------------------

def test_peak_ft_on_the_tabulated_curves(table):
    """nx 1: ft = 300 - 10 (u - 0.3)^2 at vce 1.0 peaks at u = 0.3, jc = 10^0.3 = 1.995
    mA/um2, 300 GHz (the parabola through u = -1, 0, 1 is the curve itself); at vce 0.4,
    250 - 10 u^2 peaks on the grid point u = 0, jc 1, 250 GHz; at vce 1.5, 310 - 10 (u - 0.4)^2
    at 10^0.4 = 2.512 mA/um2, 310 GHz."""
    assert table.peak_ft(1, 1.0) == pytest.approx((10**0.3, 300.0), rel=1e-9)
    assert table.peak_ft(1, 0.4) == pytest.approx((1.0, 250.0), rel=1e-9)
    assert table.peak_ft(1, 1.5) == pytest.approx((10**0.4, 310.0), rel=1e-9)


def test_peak_ft_between_vce_curves(table):
    """vce 0.7, halfway between 0.4 and 1.0: the samples are the mean of the two curves,
    275 - 5 u^2 - 5 (u - 0.3)^2 = 274.55 + 3 u - 10 u^2, a parabola with its vertex at
    u = 0.15 and 274.55 + 0.45 - 0.225 = 274.775 GHz; jc = 10^0.15 = 1.413 mA/um2."""
    assert table.peak_ft(1, 0.7) == pytest.approx((10**0.15, 274.775), rel=1e-9)


@pytest.mark.parametrize("vce", [0.4, 1.5, 1.0])
def test_peak_ft_at_the_edge_of_the_grid_fails(table, vce):
    """nx 2: ft = 250 (or 260) - 10 (u - 1.8)^2 still rises at jc 100 (u = 2), the last
    swept point (beyond the model's range): the peak is not inside the swept grid."""
    with pytest.raises(TableError, match="peak fT not inside the swept grid") as e:
        table.peak_ft(2, vce)
    assert str(e.value).startswith(f"{table.path}: nx = 2")


def test_peak_ft_beyond_the_last_in_range_point(tmp_path):
    """nx 2, vce 0.4 with ft at jc 100 (line 28) set to 240: the samples at u = 0, 1, 2 are
    217.6, 243.6, 240; the parabola through them has a = (217.6 - 2 x 243.6 + 240)/2 = -14.8
    and slope (240 - 217.6)/2 = 11.2 at u = 1, so its vertex lies at u = 1 + 11.2/29.6 =
    1.37838 (jc 23.89 mA/um2, past the last in-range point at 10) with
    243.6 + 11.2^2/59.2 = 245.7189 GHz. The peak is returned, beyond the range."""
    lines = _lines()
    _set(lines, 28, "ft_ghz", "240")
    t = read_table(_write(tmp_path, _text(lines)))
    jc, ft = t.peak_ft(2, 0.4)
    assert jc == pytest.approx(10 ** (1 + 11.2 / 29.6), rel=1e-9)
    assert ft == pytest.approx(243.6 + 11.2**2 / 59.2, rel=1e-9)
    assert jc > t.curve(2, 0.4, "ft_ghz")[0][4]


# -- knee -------------------------------------------------------------------------------

def test_knee_isothermal_column(table):
    """nx 1 at jc 10 (u = 1): vknee_iso_v = 0.5 - 0.05 = 0.45 V; at jc 0.1 (u = -1):
    0.25 V, floored to 0.4 V. The self-heated column at the same points: 0.5 V and 0.3 V."""
    assert table.knee(1, 10.0, isothermal=True) == (pytest.approx(0.45), False)
    assert table.knee(1, 0.1, isothermal=True) == (0.4, True)
    assert table.knee(1, 10.0) == (pytest.approx(0.5), False)

def test_knee_above_the_floor(table):
    """nx 1: vknee = 0.1 + 0.1 (u + 3); at jc 10 (u = 1) 0.5 V, at jc 10^0.5, 0.45 V; nx 2
    at jc 1 (u = 0): 0.15 + 0.3 = 0.45 V. None floored."""
    assert table.knee(1, 10.0) == (0.5, False)
    v, floored = table.knee(1, 10**0.5)
    assert (v, floored) == (pytest.approx(0.45, rel=REL), False)
    assert table.knee(2, 1.0) == (0.45, False)


def test_knee_below_the_floor_is_floored(table):
    """nx 1 at jc 0.01 (u = -2): 0.1 + 0.1 = 0.2 V, under 0.4 V: 0.4 V and floored."""
    assert table.knee(1, 0.01) == (devices.KNEE_FLOOR_V, True)
    assert devices.KNEE_FLOOR_V == 0.4


def test_knee_exactly_at_the_floor_is_not_floored(table):
    """nx 1 at jc 1 (u = 0): 0.1 + 0.3 = 0.4 V as tabulated: returned, not floored."""
    assert table.knee(1, 1.0) == (0.4, False)


def test_knee_beyond_validity_is_refused(table):
    with pytest.raises(TableError, match="beyond the model's validity"):
        table.knee(1, 100.0)


# -- constants --------------------------------------------------------------------------

def test_mask_area_and_density_limit():
    """One emitter: 0.07 x 0.90 = 0.063 um2; 3 mA on it is 47.62 mA/um2; Nx = 4: 0.252."""
    assert devices.mask_area_um2(1) == pytest.approx(0.063, rel=REL)
    assert devices.mask_area_um2(4) == pytest.approx(0.252, rel=REL)
    assert devices.JC_LIMIT_MA_UM2 == pytest.approx(3 / 0.063, rel=REL)
    assert devices.JC_LIMIT_MA_UM2 == pytest.approx(47.62, abs=0.005)
