"""The `goulan` command. For now one verb: check-sizes, which holds a block's
schematic netlist to its sizes file (the sizing verbs come with the sizing tool)."""

from __future__ import annotations

import sys

USAGE = "usage: goulan check-sizes NETLIST SIZES"


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) == 3 and args[0] == "check-sizes":
        from goulan.netlist_check import main as check
        return check(args[1:])
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
