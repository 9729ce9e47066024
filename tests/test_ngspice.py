"""The batch runner's reading of ngspice output: figures, error lines, missing figures."""

import pytest

from goulan.ngspice import RunError, parse_figures, run_deck


def test_reads_print_and_meas_lines():
    out = ("idd_ma = 9.535122e+00\n"
           "s11_worst_db        =  -1.382490e+01 at=  4.750000e+09\n"
           "s21_lo              =  1.416723e+01 from=  4.0e+09 to=  6.0e+09\n")
    figs = parse_figures(out)
    assert figs == {"idd_ma": 9.535122, "s11_worst_db": -13.8249, "s21_lo": 14.16723}


def test_error_line_fails():
    with pytest.raises(RunError):
        parse_figures("idd_ma = 1.0\nError: no such vector foo\n")


def test_failed_measure_fails():
    with pytest.raises(RunError):
        parse_figures("meas ac s21_db failed!\nError: measure  s21_db  (FIND) : out of interval\n")


def test_garbled_value_is_not_a_figure():
    assert "idd_ma" not in parse_figures("idd_ma = 9.5.3e+00x\n")


def test_missing_figure_fails(tmp_path):
    deck = "missing figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(RunError, match="idd_ma"):
        run_deck(deck, tmp_path / "run", ["idd_ma"])


def test_crashing_deck_fails(tmp_path):
    deck = "broken\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RunError):
        run_deck(deck, tmp_path / "run", [])


def test_figure_of_a_real_run(tmp_path):
    # hand calculation: 1 V across 1 kohm and 3 kohm in series: 0.25 mA, 0.75 V at b
    deck = ("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
            "let i_ma = -i(v1)*1000\nlet vb = v(b)\nprint i_ma vb\n.endc\n.end\n")
    figs = run_deck(deck, tmp_path / "run", ["i_ma", "vb"])
    assert figs["i_ma"] == pytest.approx(0.25, rel=1e-6)
    assert figs["vb"] == pytest.approx(0.75, rel=1e-6)
