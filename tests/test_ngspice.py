"""The batch runner's reading of ngspice output: figures, error lines, missing figures."""

import pytest

from goulan.ngspice import Job, RunError, parse_figures, run_deck, run_jobs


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


def test_a_run_has_one_ngspice_thread(tmp_path):
    """ngspice reads num_threads from the run folder's .spiceinit; without it, it runs two
    threads that wait on each other, and two runs on two cores took minutes a drive where one
    thread takes seconds. The run must see num_threads = 1."""
    deck = "threads\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho threads = $num_threads\n.endc\n.end\n"
    figs = run_deck(deck, tmp_path / "run", ["threads"])
    assert figs["threads"] == 1
    assert (tmp_path / "run" / ".spiceinit").read_text().endswith("set num_threads=1\n")


def test_expected_figure_that_does_not_parse_fails():
    """A line that starts with an expected figure's name but holds no number fails; the same
    line for a figure nobody expects is left alone."""
    with pytest.raises(RunError, match="unparsed line"):
        parse_figures("idd_ma = 9.5.3e+00x\n", ["idd_ma"])
    assert parse_figures("idd_ma = 9.5.3e+00x\n", ["other"]) == {}


DIVIDER = ("divider {r2}\nV1 a 0 1\nR1 a b 1k\nR2 b 0 {r2}\n.control\nop\nlet vb = v(b)\n"
           "print vb\n.endc\n.end\n")


def test_jobs_in_a_pool(tmp_path, capsys):
    """Two dividers, 1k/1k and 1k/3k: 0.5 V and 0.75 V at b, a progress line each."""
    jobs = [Job("half", DIVIDER.format(r2="1k"), ["vb"], tmp_path / "half"),
            Job("three", DIVIDER.format(r2="3k"), ["vb"], tmp_path / "three")]
    out = run_jobs(jobs, workers=2)
    assert out["half"]["vb"] == pytest.approx(0.5, rel=1e-6)
    assert out["three"]["vb"] == pytest.approx(0.75, rel=1e-6)
    err = capsys.readouterr().err
    assert "[1/2]" in err and "[2/2]" in err and err.count(" done ") == 2


def test_a_failed_job_fails_the_pool_and_names_its_folder(tmp_path, capsys):
    """One good divider and one deck without its figure: the pool fails after both have
    ended, naming the failed job and its run folder."""
    jobs = [Job("good", DIVIDER.format(r2="1k"), ["vb"], tmp_path / "good"),
            Job("bad", DIVIDER.format(r2="1k"), ["nosuchfigure"], tmp_path / "bad")]
    with pytest.raises(RunError, match=r"1 of 2 jobs failed: bad: .*bad"):
        run_jobs(jobs, workers=2)
    assert (tmp_path / "good" / "run.log").is_file()
    assert "bad FAILED" in capsys.readouterr().err


def test_jobs_share_no_name_or_folder(tmp_path):
    deck = DIVIDER.format(r2="1k")
    with pytest.raises(RunError, match="of their own"):
        run_jobs([Job("a", deck, [], tmp_path / "x"), Job("a", deck, [], tmp_path / "y")])
    with pytest.raises(RunError, match="of their own"):
        run_jobs([Job("a", deck, [], tmp_path / "x"), Job("b", deck, [], tmp_path / "x")])
