"""The `goulan` command: the conduction-angle plot, and one usage line for bad arguments."""

import pytest

from goulan.cli import main


def test_plot_conduction_writes_a_png(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["plot", "conduction"]) == 0
    png = tmp_path / "build" / "plots" / "conduction.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size > 10_000
    assert capsys.readouterr().out.strip() == "build/plots/conduction.png"


def test_plot_tables_writes_two_pngs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["plot", "tables"]) == 0
    for name in ("npn13g2_ft.png", "npn13g2_knee.png"):
        png = tmp_path / "build" / "plots" / name
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert capsys.readouterr().out.split() == ["build/plots/npn13g2_ft.png",
                                               "build/plots/npn13g2_knee.png"]


@pytest.mark.parametrize("argv", [[], ["plot"], ["plot", "nothing"], ["plot", "conduction", "x"],
                                  ["check-sizes"], ["size"], ["tables", "--corner", "nokit"],
                                  ["tables", "--corner"], ["tables", "--jobs", "0"],
                                  ["tables", "--jobs", "two"], ["tables", "--out"],
                                  ["tables", "typ"]])
def test_bad_arguments_print_one_usage_line_and_exit_2(argv, capsys):
    assert main(argv) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.count("\n") == 1 and out.err.startswith("usage: goulan ")
