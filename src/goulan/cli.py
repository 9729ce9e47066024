"""The `goulan` command.

    goulan check-sizes NETLIST SIZES   holds a block's schematic netlist to its sizes file
    goulan plot conduction             writes build/plots/conduction.png (I_DC, I_1,
                                       efficiency and Gt/GA against the conduction angle)
    goulan plot tables                 writes build/plots/npn13g2_ft.png and npn13g2_knee.png
                                       from the committed device tables
    goulan tables [--corner C]... [--out DIR] [--jobs N]
                                       npn13G2 device tables from batch ngspice

Bad arguments print one usage line and exit 2. The sizing verbs come with the sizing tool.
"""

from __future__ import annotations

import sys
from pathlib import Path

USAGE = ("usage: goulan check-sizes NETLIST SIZES | goulan plot conduction|tables | "
         "goulan tables [--corner typ|bcs|wcs]... [--out DIR] [--jobs N]")
PLOTS = Path("build/plots")


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) == 3 and args[0] == "check-sizes":
        from goulan.netlist_check import main as check
        return check(args[1:])
    if args == ["plot", "conduction"]:
        from goulan.plots import conduction_curves
        print(conduction_curves(PLOTS / "conduction.png"))
        return 0
    if args == ["plot", "tables"]:
        from goulan.plots import table_curves
        from goulan.tables import ROOT
        for path in table_curves(ROOT / "tables", PLOTS):
            print(path)
        return 0
    if args[:1] == ["tables"]:
        from goulan.tables import main as tables
        return tables(args[1:])
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
