"""The CMOS reference's currents of pa_driver_5g, as a sign-off command bench.

The sign-off's benches cannot name a device of the extracted netlist (its devices are
renumbered), so this bench finds them by their nets. In the netlist of the cell (the
sign-off's $SIGNOFF_NETLIST: the extracted one, or the schematic with --schematic) it takes

- the output mirror: every sg13_lv_pmos whose gate is on pg and whose drain or source is on
  ref (the other on VDD): the feed into the Qr mirror (MP3);
- the core: every sg13_lv_pmos with gate and one of drain or source on pg (the other on
  VDD): the diode of the beta multiplier (MP1).

A net of the extracted netlist may carry a suffix ("ref__label5xt2"); the name before "__"
counts. It writes a deck (the sign-off's header, the netlist, the dc bench's circuit) that
reads each found device's drain current at the operating point, runs it with ngspice in
$SIGNOFF_DIR/ref, and prints

    iref_ua = ...     the sum over the output mirror's devices, in uA
    icore_ua = ...    the sum over the core diode's devices, in uA
    ratio = ...       iref_ua / icore_ua (MP3 is drawn 30 times MP1)

Nothing found, an unreadable netlist, a failed run or a missing figure exits 1 with one line
on stderr; a missing environment variable exits 2.

Usage (signoff runs it): python -m goulan.refcurrent
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

from goulan.netlist_check import CheckError, logical_lines
from goulan.ngspice import RunError, run_deck

CELL = "pa_driver_5g"
PMOS = "sg13_lv_pmos"
ENV = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


class RefError(Exception):
    """An input that cannot serve: no such device, an unreadable netlist."""


def _net(name: str) -> str:
    return name.split("__", 1)[0]


def find_devices(netlist: str) -> tuple[list[str], list[str]]:
    """(output mirror, core diode): instance names of the cell's PMOS, as found by nets."""
    inside = False
    seen_cell = False
    mirror: list[str] = []
    core: list[str] = []
    try:
        lines = logical_lines(netlist)
    except CheckError as exc:
        raise RefError(str(exc)) from exc
    for _number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
            seen_cell = seen_cell or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        positional = [w for w in words if "=" not in w]
        if len(positional) < 6 or positional[5].lower() != PMOS:
            continue
        name, d, g, s, _b = positional[:5]
        d, g, s = _net(d), _net(g), _net(s)
        if g != "pg":
            continue
        ends = {d, s}
        if ends == {"ref", "VDD"}:
            mirror.append(name)
        elif ends == {"pg", "VDD"}:
            core.append(name)
    if not seen_cell:
        raise RefError(f"no .subckt {CELL} in the netlist")
    if not mirror:
        raise RefError(f"no {PMOS} with its gate on pg between ref and VDD (the output mirror)")
    if not core:
        raise RefError(f"no {PMOS} with gate and drain on pg and source on VDD (the core diode)")
    return mirror, core


def _current(names: list[str]) -> str:
    return " + ".join(f"abs(@n.xdut.{n.lower()}.nsg13_lv_pmos[ids])" for n in names)


def deck(header: Path, netlist: Path, vdd: float, mirror: list[str], core: list[str]) -> str:
    """The dc bench's circuit around the cell, reading the found devices' currents."""
    return f"""* pa_driver_5g: the CMOS reference's currents (written by goulan.refcurrent)
.include {header}
.include {netlist}
Xdut rfin rfout lc vdd 0 {CELL}
VDD vdd 0 {vdd!r}
Ltank lc ltk 1.3n
Rtank ltk vdd 4.0841
Rs1 rfin 0 50
Rs2 rfout 0 50
.control
* straight to gmin stepping: the direct Newton start can meet a singular matrix (seen at sf,
* 85 C), which ngspice then mends by the same stepping; the operating point is the same
option noopiter
op
let iref_ua = 1e6*({_current(mirror)})
let icore_ua = 1e6*({_current(core)})
let ratio = iref_ua / icore_ua
print iref_ua icore_ua ratio
.endc
.end
"""


def main() -> int:
    missing = [k for k in ENV if not os.environ.get(k)]
    if missing:
        print(f"refcurrent: {', '.join(missing)} not set (signoff sets them)", file=sys.stderr)
        return 2
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        text = netlist.read_text()
        header.read_text()
        mirror, core = find_devices(text)
        figs = run_deck(deck(header.resolve(), netlist.resolve(), vdd, mirror, core),
                        Path(os.environ["SIGNOFF_DIR"]) / "ref", ["iref_ua", "icore_ua", "ratio"])
    except (OSError, ValueError, RefError, RunError) as exc:
        print(f"refcurrent: {exc}", file=sys.stderr)
        return 1
    for key in ("iref_ua", "icore_ua", "ratio"):
        print(f"{key} = {figs[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
