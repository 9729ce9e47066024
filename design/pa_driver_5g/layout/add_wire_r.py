#!/usr/bin/env python3
"""Add the wire resistance of the npn13G2 pins to an extracted pa_driver_5g netlist.

Magic's extraction puts every npn13G2 pin of pa_driver_5g on its net's label node.  This
script reads such a netlist (cells.spice as the sign-off writes it) and writes a copy in
which each HBT's C, B and E pin has a node of its own, joined to the label node by one
resistor: the per-instance value of wire_resistance.py (beside this file).  The substrate
pin stays where it was; nothing else in the netlist changes.

    python design/pa_driver_5g/layout/add_wire_r.py IN OUT [--cell-vias]

--cell-vias also puts the Via1 cuts inside each npn13G2 cell (emitter fingers to the emitter
plate, 9 ohm / 16 at Nx=2) on every emitter: a bound, for where the model card's emitter
resistance would not hold them.

Which line is which instance: sizes.toml gives each npn13G2 its nets (C B E S) and its Nx.
The HBT lines of the netlist are matched to the devices with the same C, B, E nets, in the
order of both files.  The instances of one group (Q1_0..3, Q2_0..3) sit on the same nodes,
so the order changes nothing in the circuit; each line gets one instance's three values.
A line may stand for several instances of its group merged into one (the sign-off writes the
Qr pair, Qr_0 and Qr_1 at Nx=1 each, as one line with nx=2): it takes the next instances of
its group whose Nx add up to its own, all of one Nx, and gets one resistor per pin whose
value is the instances' mean drop over the merged current (the mean of their values over
their number, each drawing alike).
A line whose nets match no device (an unknown pin order), a group with another number of
lines than sizes.toml has, an nx that no run of the group's instances adds up to, a missing
or garbled file: each fails with a message on stderr and exit code 1, and no output is
written.
"""

from __future__ import annotations

import importlib.util
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
SIZES = HERE.parent / "sizes.toml"
SUBCKT = "pa_driver_5g"
MODEL = "npn13g2"
PINS = ("c", "b", "e")


class AddError(RuntimeError):
    """An input that gives no netlist."""


def _wire_resistance():
    spec = importlib.util.spec_from_file_location("wire_resistance", HERE / "wire_resistance.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules.setdefault("wire_resistance", module)  # dataclasses look their module up
    spec.loader.exec_module(module)
    return module


def hbt_groups(sizes: Path = SIZES) -> dict:
    """(C, B, E nets) -> [(device name, Nx)] for every npn13G2 of sizes.toml, in its order."""
    try:
        data = tomllib.loads(sizes.read_text())
    except OSError:
        raise AddError(f"{sizes}: missing") from None
    except tomllib.TOMLDecodeError as err:
        raise AddError(f"{sizes}: {err}") from None
    groups = {}
    for device in data.get("device", []):
        if device.get("kind") != "npn13G2":
            continue
        pins = device.get("pins")
        if not isinstance(pins, list) or len(pins) != 4:
            raise AddError(f"{sizes}: {device.get('name')}: pins are not C B E S")
        groups.setdefault(tuple(pins[:3]), []).append((device["name"], int(device.get("nx", 1))))
    if not groups:
        raise AddError(f"{sizes}: no npn13G2")
    return groups


def add(text: str, source: str, values: dict, groups: dict, cell_vias=None) -> str:
    """The netlist `text` with the pin resistors added.  `values`: (device, pin) -> ohms;
    `cell_vias`: Nx -> ohms added on every emitter, or None."""
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines)
             if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == SUBCKT]
    if len(start) != 1:
        raise AddError(f"{source}: {len(start)} '.subckt {SUBCKT}' lines, not one")
    end = next((i for i in range(start[0] + 1, len(lines))
                if lines[i].split()[:1] and lines[i].split()[0].lower() == ".ends"), None)
    if end is None:
        raise AddError(f"{source}: no .ends after .subckt {SUBCKT}")
    body = lines[start[0] + 1:end]
    names = {line.split()[0].lower() for line in body if line.split()}
    nodes = {word for line in body if line.split() and line.split()[0][0].upper() in "XRC"
             for word in line.split()[1:]}

    seen = {key: 0 for key in groups}
    added, merged = [], []
    out = list(lines)
    for k, line in enumerate(body):
        words = line.split()
        if len(words) < 6 or words[0][0].upper() != "X" or words[5].lower() != MODEL:
            if len(words) >= 2 and words[0][0].upper() == "X" and MODEL in (w.lower() for w in words):
                raise AddError(f"{source}: line {start[0] + 2 + k}: an {MODEL} line not as "
                               f"'Xname c b e s {MODEL} nx=N': {line.strip()[:60]!r}")
            continue
        index = start[0] + 1 + k
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise AddError(f"{source}: line {index + 1}: an {MODEL} line that goes on (+)")
        key = tuple(words[1:4])
        if key not in groups:
            raise AddError(f"{source}: line {index + 1}: {words[0]} on {' '.join(key)}: "
                           f"an unknown HBT pin order (no npn13G2 of sizes.toml has these C B E)")
        if seen[key] >= len(groups[key]):
            raise AddError(f"{source}: more {MODEL} lines on {' '.join(key)} than sizes.toml "
                           f"has ({len(groups[key])})")
        params = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
        try:
            line_nx = int(params.get("nx", ""))
        except ValueError:
            line_nx = 0
        if line_nx < 1:
            raise AddError(f"{source}: line {index + 1}: {words[0]} has nx={params.get('nx')}, "
                           f"not a count")
        # the instances this line stands for: the next ones of its group up to its nx
        take, total = [], 0
        for device, nx in groups[key][seen[key]:]:
            if total >= line_nx:
                break
            take.append((device, nx))
            total += nx
        if total != line_nx:
            have = " + ".join(f"{d} Nx={n}" for d, n in take)
            raise AddError(f"{source}: line {index + 1}: {words[0]} has nx={line_nx}, "
                           f"{have} in sizes.toml")
        if len({nx for _, nx in take}) != 1:
            raise AddError(f"{source}: line {index + 1}: {words[0]} merges instances of unequal "
                           f"Nx ({', '.join(f'{d} Nx={n}' for d, n in take)})")
        seen[key] += len(take)
        device = "_".join(d for d, _ in take)
        if len(take) > 1:
            merged.append(f"* {words[0]} stands for {', '.join(d for d, _ in take)} (nx={line_nx}): "
                          f"one resistor per pin, their mean drop over the merged current")
        new = []
        for net, pin in zip(key, PINS):
            ohms = 0.0
            for d, nx in take:
                if (d, pin) not in values:
                    raise AddError(f"no wire resistance for {d}.{pin}")
                ohms += values[(d, pin)] + (cell_vias[nx] if pin == "e" and cell_vias is not None else 0.0)
            ohms /= len(take) ** 2
            node = f"{net}__pin_{device}_{pin}"
            rname = f"Rpin_{device}_{pin}"
            if node in nodes or rname.lower() in names:
                raise AddError(f"{source}: {node} or {rname} is in the netlist already")
            new.append(node)
            added.append(f"{rname} {node} {net} {ohms:.6g}")
        out[index] = " ".join([words[0]] + new + words[4:])
    short = [f"{' '.join(key)}: {seen[key]} of {len(groups[key])}"
             for key in groups if seen[key] != len(groups[key])]
    if short:
        raise AddError(f"{source}: {MODEL} lines found / in sizes.toml: " + "; ".join(short))
    out[end:end] = [f"* npn13G2 pin wire resistance ({len(added)} resistors)"] + merged + added
    head = [f"* Written by design/pa_driver_5g/layout/add_wire_r.py from {source}"
            + (" (--cell-vias)" if cell_vias is not None else "") + "; do not edit.",
            "* Every npn13G2 pin on its own node, joined to its net by the wire resistance of",
            "* design/pa_driver_5g/layout/wire_resistance.py."]
    return "\n".join(head + out) + "\n"


def main(argv: list[str]) -> int:
    args = [a for a in argv if a != "--cell-vias"]
    if len(args) != 2 or any(a.startswith("-") for a in args):
        sys.stderr.write("usage: add_wire_r.py IN OUT [--cell-vias]\n")
        return 2
    source, target = Path(args[0]), Path(args[1])
    try:
        try:
            text = source.read_text()
        except OSError:
            raise AddError(f"{source}: missing") from None
        except UnicodeDecodeError:
            raise AddError(f"{source}: not a text netlist") from None
        wr = _wire_resistance()
        cell = {nx: wr.cell_emitter_vias(nx) for nx in wr.CUTS_CELL_E} if "--cell-vias" in argv else None
        result = add(text, str(source), wr.values(), hbt_groups(), cell)
    except AddError as err:
        sys.stderr.write(f"add_wire_r.py: {err}\n")
        return 1
    target.write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
