"""The `goulan` command: the plots, the help texts, one usage line for bad arguments, and
one stderr line naming the file for an input it can't use."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from goulan.cli import main

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "design" / "pa_driver_5g" / "netlist" / "pa_driver_5g.spice"
SIZES = ROOT / "design" / "pa_driver_5g" / "sizes.toml"
TABLES = ROOT / "tables"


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


def test_plot_tables_from_another_folder(tmp_path, monkeypatch, capsys):
    for corner in ("typ", "bcs", "wcs"):
        shutil.copy(TABLES / f"npn13g2_{corner}.csv", tmp_path)
    monkeypatch.chdir(tmp_path)
    assert main(["plot", "tables", "--tables", str(tmp_path)]) == 0
    assert (tmp_path / "build" / "plots" / "npn13g2_ft.png").is_file()


# -- help -------------------------------------------------------------------------------

@pytest.mark.parametrize("flag", ["--help", "-h"])
@pytest.mark.parametrize("verb, names", [
    (None, ["check-sizes", "plot", "tables", "NETLIST", "SIZES", "conduction"]),
    ("check-sizes", ["NETLIST", "SIZES"]),
    ("plot", ["conduction", "tables", "--tables DIR", "build/plots/conduction.png",
              "build/plots/npn13g2_ft.png", "build/plots/npn13g2_knee.png"]),
    ("tables", ["--corner", "typ", "bcs", "wcs", "--out DIR", "--jobs N", "npn13g2_CORNER.csv"]),
])
def test_help_names_the_arguments_and_exits_0(verb, names, flag, capsys):
    argv = [flag] if verb is None else [verb, flag]
    assert main(argv) == 0
    out = capsys.readouterr()
    assert out.err == ""
    assert out.out.startswith("usage: goulan " + (verb or "VERB"))
    for name in names:
        assert name in out.out, name


def test_help_among_a_verbs_arguments(capsys):
    assert main(["plot", "tables", "--help"]) == 0
    assert main(["check-sizes", "a.spice", "-h"]) == 0
    assert capsys.readouterr().out.count("usage: goulan ") == 2


# -- bad arguments ----------------------------------------------------------------------

@pytest.mark.parametrize("argv", [[], ["plot"], ["plot", "nothing"], ["plot", "conduction", "x"],
                                  ["check-sizes"], ["size"], ["tables", "--corner", "nokit"],
                                  ["tables", "--corner"], ["tables", "--jobs", "0"],
                                  ["tables", "--jobs", "two"], ["tables", "--out"],
                                  ["tables", "typ"], ["--verbose"], ["check-sizes", "a.spice"],
                                  ["check-sizes", "a.spice", "b.toml", "c"],
                                  ["check-sizes", "--x", "a.spice"], ["plot", "tables", "--tables"],
                                  ["plot", "conduction", "--tables", "x"],
                                  ["plot", "tables", "--out", "x"]])
def test_bad_arguments_print_one_usage_line_and_exit_2(argv, capsys):
    assert main(argv) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.count("\n") == 1 and out.err.startswith("usage: goulan ")
    if argv and argv[0] in ("check-sizes", "plot", "tables"):
        assert out.err.startswith(f"usage: goulan {argv[0]}")


# -- inputs it can't use ----------------------------------------------------------------

def one_error_line(capsys, *names):
    """stderr holds exactly one line, naming each of `names`, and no traceback."""
    out = capsys.readouterr()
    assert out.err.count("\n") == 1, out.err
    assert "Traceback" not in out.err
    for name in names:
        assert str(name) in out.err, out.err
    return out.err


def test_check_sizes_missing_netlist(tmp_path, capsys):
    assert main(["check-sizes", str(tmp_path / "none.spice"), str(SIZES)]) == 1
    assert "No such file" in one_error_line(capsys, tmp_path / "none.spice")


def test_check_sizes_missing_sizes_file(tmp_path, capsys):
    assert main(["check-sizes", str(NETLIST), str(tmp_path / "none.toml")]) == 1
    err = one_error_line(capsys, tmp_path / "none.toml")
    assert "No such file" in err and str(NETLIST) not in err


def test_check_sizes_garbled_sizes_file(tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace('kind = "rppd"', "kind = rppd", 1))
    assert main(["check-sizes", str(NETLIST), str(sizes)]) == 1
    assert "not TOML" in one_error_line(capsys, sizes)


def test_check_sizes_garbled_netlist(tmp_path, capsys):
    netlist = tmp_path / "pa.spice"
    netlist.write_text(NETLIST.read_text().replace(".ends", ".ends\nXQ9 a b c d npn13G2 Nx=2"))
    assert main(["check-sizes", str(netlist), str(SIZES)]) == 1
    assert "outside the subcircuit" in one_error_line(capsys, netlist)


def test_check_sizes_netlist_not_text(tmp_path, capsys):
    netlist = tmp_path / "pa.spice"
    netlist.write_bytes(b"\xff\xfe\x00")
    assert main(["check-sizes", str(netlist), str(SIZES)]) == 1
    assert "not UTF-8" in one_error_line(capsys, netlist)


def test_check_sizes_netlist_is_a_folder(tmp_path, capsys):
    assert main(["check-sizes", str(tmp_path), str(SIZES)]) == 1
    assert "Is a directory" in one_error_line(capsys, tmp_path)


def tables_in(folder, corners=("typ", "bcs", "wcs")):
    for corner in corners:
        shutil.copy(TABLES / f"npn13g2_{corner}.csv", folder)


def test_plot_tables_text_cell(tmp_path, monkeypatch, capsys):
    tables_in(tmp_path)
    path = tmp_path / "npn13g2_bcs.csv"
    lines = path.read_text().splitlines()
    n = next(k for k, line in enumerate(lines) if line.startswith("nx,")) + 5
    cells = lines[n].split(",")
    cells[8] = "fast"  # ft_ghz
    lines[n] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.chdir(tmp_path)
    assert main(["plot", "tables", "--tables", str(tmp_path)]) == 1
    err = one_error_line(capsys, path, f"line {n + 1}")
    assert "ft_ghz: not a number: 'fast'" in err


def test_plot_tables_missing_table(tmp_path, monkeypatch, capsys):
    tables_in(tmp_path, ("typ", "bcs"))
    monkeypatch.chdir(tmp_path)
    assert main(["plot", "tables", "--tables", str(tmp_path)]) == 1
    assert "no such file" in one_error_line(capsys, tmp_path / "npn13g2_wcs.csv")


def test_plot_tables_missing_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["plot", "tables", "--tables", str(tmp_path / "none")]) == 1
    one_error_line(capsys, tmp_path / "none" / "npn13g2_typ.csv")


@pytest.mark.parametrize("verb", ["conduction", "tables"])
def test_plot_where_build_plots_is_a_file(verb, tmp_path, monkeypatch, capsys):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "plots").write_text("")
    monkeypatch.chdir(tmp_path)
    assert main(["plot", verb]) == 1
    assert "is a file, not a folder" in one_error_line(capsys, "build/plots")


def test_plot_where_build_is_a_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "build").write_text("")
    monkeypatch.chdir(tmp_path)
    assert main(["plot", "conduction"]) == 1
    assert "build is a file" in one_error_line(capsys, "build/plots")


def test_plot_where_the_png_is_a_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "build" / "plots" / "conduction.png").mkdir(parents=True)
    monkeypatch.chdir(tmp_path)
    assert main(["plot", "conduction"]) == 1
    one_error_line(capsys, "build/plots/conduction.png")


@pytest.mark.parametrize("out, blocker", [("afile", "afile"), ("afile/sub", "afile")])
def test_tables_unwritable_out_fails_before_any_run(out, blocker, tmp_path, monkeypatch, capsys):
    """--out on a file, or under one, fails at once; a run would first take minutes."""
    (tmp_path / "afile").write_text("")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr("goulan.tables.generate", lambda *a, **k: pytest.fail("ran"))
    assert main(["tables", "--corner", "typ", "--out", out]) == 1
    assert f"{blocker} is a file, not a folder" in one_error_line(capsys, out)


def test_tables_without_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr("goulan.tables.generate", lambda *a, **k: pytest.fail("ran"))
    assert main(["tables", "--out", str(tmp_path / "out")]) == 1
    assert "no ihp-sg13g2 kit" in one_error_line(capsys, tmp_path)


def test_the_command_exits_with_the_codes(tmp_path):
    """The same through a process of its own: help 0, a missing table 1, bad arguments 2,
    and never a traceback."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src") + os.pathsep
               + os.environ.get("PYTHONPATH", ""))
    for argv, code in ((["--help"], 0), (["plot", "tables", "--tables", str(tmp_path)], 1),
                       (["plot", "tables", "x"], 2)):
        run = subprocess.run([sys.executable, "-m", "goulan.cli", *argv], cwd=tmp_path, env=env,
                             capture_output=True, text=True, timeout=120)
        assert run.returncode == code, (argv, run.stderr)
        assert "Traceback" not in run.stderr
        assert run.stderr.count("\n") == (0 if code == 0 else 1), run.stderr
