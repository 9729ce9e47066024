"""The `goulan` command."""

from __future__ import annotations

import shutil
import sys
import tempfile
from pathlib import Path

PLOTS = Path("build/plots")
CORNERS = ("typ", "bcs", "wcs")

# USAGE LINES
USAGE_CHECK = "usage: goulan check-sizes NETLIST SIZES"
USAGE_PLOT = "usage: goulan plot conduction | goulan plot tables [--tables DIR]"
USAGE_TABLES = "usage: goulan tables [--corner typ|bcs|wcs]... [--out DIR] [--jobs N]"
USAGE = ("usage: goulan check-sizes NETLIST SIZES | goulan plot conduction|tables "
         "[--tables DIR] | goulan tables [--corner typ|bcs|wcs]... [--out DIR] [--jobs N]")

# HELP TEXTS
HELP = """\
usage: goulan VERB [ARGUMENTS]

Goulan sizes SiGe HBT power-amplifier driver stages on IHP SG13G2. Verbs:

  check-sizes NETLIST SIZES   hold a schematic netlist's device sizes to a sizes file
  plot conduction|tables      draw the conduction-angle curves, or fT and the knee from
                              the npn13G2 device tables
  tables                      generate the npn13G2 device tables in batch ngspice

`goulan VERB --help` describes a verb, its arguments and what it writes.

Exit status: 0 when the verb has done its work, 1 when a check finds differences or an
input or a run fails (one line on stderr names the file and the cause), 2 on bad
arguments (one usage line on stderr).
"""

HELP_CHECK = f"""\
{USAGE_CHECK}

Holds a block's schematic netlist to its sizes file. Every device of SIZES must be in
NETLIST as X<name> with that model, those pin nets and that size, and NETLIST may hold
no other instance.

  NETLIST   the block's SPICE netlist as xschem exports it (one .subckt)
  SIZES     the sizes file, a TOML file of [[device]] tables

Writes no file. Prints one line on stdout when the two agree. Otherwise it prints one
line on stderr for each difference and a count, and exits 1.
"""

HELP_PLOT = f"""\
{USAGE_PLOT}

Draws the sizing tool's pictures as PNG files into build/plots under the current folder,
which is made if missing, and prints the path of each file written.

  conduction     I_DC and I_1 over I_max, collector efficiency and Gt/GA against the
                 conduction angle: build/plots/conduction.png
  tables         fT against Jc by VCE and the knee against Jc, from the npn13G2 device
                 tables: build/plots/npn13g2_ft.png and build/plots/npn13g2_knee.png
  --tables DIR   read npn13g2_typ.csv, npn13g2_bcs.csv and npn13g2_wcs.csv from DIR
                 (default: the project's tables folder)
"""

HELP_TABLES = f"""\
{USAGE_TABLES}

Generates the npn13G2 device tables. The sweep and knee decks in the project's
tables/benches are run in batch ngspice, one job a corner and Nx, and one table is
written for each corner as npn13g2_CORNER.csv. Prints the path of each table written,
and a progress line on stderr as each job ends.

  --corner C   typ, bcs or wcs, once for each corner wanted (default: all three)
  --out DIR    the folder the tables go to (default: the project's tables folder)
  --jobs N     ngspice jobs at a time (default: the cores this process may use)

Needs ngspice on PATH and the ihp-sg13g2 kit under PDK_ROOT. The run folders go to
build/runs/tables in the project.
"""


class Usage(Exception):
    """Bad arguments for a verb."""


class InputError(Exception):
    """An input or output the verb can't use; the message names the file."""


def writable_folder(path: Path) -> None:
    """Make `path` if missing and write a scratch file in it, so that a verb fails on its
    output folder before its work."""
    try:
        path.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=path):
            pass
    except (FileExistsError, NotADirectoryError):
        blocker = next((p for p in (path, *path.parents) if p.exists() and not p.is_dir()), path)
        raise InputError(f"{path}: {blocker} is a file, not a folder") from None
    except OSError as exc:
        raise InputError(f"{path}: cannot be written ({exc.strerror or exc})") from None


# VERBS
def check_sizes(args: list[str]) -> int:
    from goulan.netlist_check import CheckError, report

    if len(args) != 2 or any(a.startswith("-") for a in args):
        raise Usage
    try:
        return report(*args)
    except CheckError as exc:
        raise InputError(str(exc)) from None


def plot(args: list[str]) -> int:
    from goulan.devices import TableError
    from goulan.tables import ROOT

    if args == ["conduction"]:
        from goulan.plots import conduction_curves

        writable_folder(PLOTS)
        print(conduction_curves(PLOTS / "conduction.png"))
        return 0
    if args == ["tables"]:
        tables_dir = ROOT / "tables"
    elif len(args) == 3 and args[:2] == ["tables", "--tables"]:
        tables_dir = Path(args[2])
    else:
        raise Usage
    from goulan.plots import table_curves

    writable_folder(PLOTS)
    try:
        paths = table_curves(tables_dir, PLOTS)
    except TableError as exc:
        raise InputError(str(exc)) from None
    for path in paths:
        print(path)
    return 0


def tables(args: list[str]) -> int:
    from goulan import tables as generator
    from goulan.ngspice import RunError, pdk_root

    corners, out, workers = [], generator.ROOT / "tables", None
    it = iter(args)
    try:
        for arg in it:
            if arg == "--corner":
                corner = next(it)
                if corner not in CORNERS:
                    raise Usage
                if corner not in corners:
                    corners.append(corner)
            elif arg == "--out":
                out = Path(next(it))
            elif arg == "--jobs":
                workers = int(next(it))
                if workers < 1:
                    raise Usage
            else:
                raise Usage
    except (StopIteration, ValueError):
        raise Usage from None

    try:
        pdk_root()
    except RunError as exc:
        raise InputError(str(exc)) from None
    if shutil.which("ngspice") is None:
        raise InputError("ngspice: not on PATH")
    writable_folder(out)
    try:
        written = generator.generate(corners or list(CORNERS), out,
                                     generator.ROOT / "build" / "runs" / "tables", workers)
    except RunError as exc:
        raise InputError(str(exc)) from None
    for path in written:
        print(path)
    return 0


VERBS = {
    "check-sizes": (check_sizes, USAGE_CHECK, HELP_CHECK),
    "plot": (plot, USAGE_PLOT, HELP_PLOT),
    "tables": (tables, USAGE_TABLES, HELP_TABLES),
}


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    if args[:1] in (["-h"], ["--help"]):
        print(HELP, end="")
        return 0
    if not args or args[0] not in VERBS:
        print(USAGE, file=sys.stderr)
        return 2
    verb, rest = args[0], args[1:]
    run, usage, help_text = VERBS[verb]
    if "-h" in rest or "--help" in rest:
        print(help_text, end="")
        return 0
    try:
        return run(rest)
    except Usage:
        print(usage, file=sys.stderr)
        return 2
    except InputError as exc:
        print(f"goulan {verb}: {exc}", file=sys.stderr)
        return 1
    except OSError as exc:
        cause = f"{exc.filename}: {exc.strerror}" if exc.filename and exc.strerror else exc
        print(f"goulan {verb}: {cause}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
