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


@pytest.mark.parametrize("argv", [[], ["plot"], ["plot", "tables"], ["plot", "conduction", "x"],
                                  ["check-sizes"], ["size"]])
def test_bad_arguments_print_one_usage_line_and_exit_2(argv, capsys):
    assert main(argv) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.count("\n") == 1 and out.err.startswith("usage: goulan ")
