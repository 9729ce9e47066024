#!/usr/bin/env python3
"""The mean DC current of every device terminal of pa_driver_5g at the P1dB drive, at fast,
85 C and 1.575 V: the current file that the layout check current_density reads.

    .venv/bin/python design/pa_driver_5g/layout/currents.py [--out FILE] [--run DIR]

The sign-off runs the p1db bench at that corner on the schematic (signoff sim ... p1db
--schematic --corner fast --at temp=85 --at vdd=1.575 --samples 0), which gives the figure
ip1db_dbm and leaves its deck.  The deck's circuit lines before .control (the corner's .lib
lines, the bench's sources and loads) then run one transient at that drive, with the bench's
settle (15 ns) and window (10 periods of 5 GHz on a 4 ps grid), around the schematic
netlist with a zero-volt source in series with every device pin.  The means are taken over
the window less its last sample (whole periods).

The sources give each pin's whole current, so that every net adds up.  The models' own
variables (the VBIC's ic and ib, the PSP's ids, the r3_cmc's ibody) summed over a net left up
to 1.4 uA over on LC in a run at this drive, and savecurrents does not cover OSDI devices.

A MOS's drain and source current is split over its Metal1 strips (S0 D0 S1 D1 ... from the
left, as the kit's PCell draws them and devices.py names them) by the fingers each strip
serves: an end strip one, every other strip two.  The file leaves out the pins that carry no
DC on metal (an HBT's substrate, a resistor's bulk, a MOS's gate and bulk, the capacitors),
but every net must add up twice: with every pin to within rounding, and with the file's
terminals alone within KCL_ABS_A plus KCL_REL of the net's largest current.  A failed
sign-off run, a missing or garbled netlist or capture, or a net that does not add up exits 1
with one line on stderr, and no file is written.
"""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from goulan import spectrum
from goulan.netlist_check import CheckError, parse_subckt, parse_value
from goulan.ngspice import RunError, run_deck

GENERATOR = "design/pa_driver_5g/layout/currents.py"
CONFIG = "signoff/pa_driver_5g.toml"
NETLIST = "design/pa_driver_5g/netlist/pa_driver_5g.spice"
OUT = "build/currents/pa_driver_5g_currents.txt"
RUN = "build/currents/run"

CORNER, TEMP_C, VDD_V = "fast", 85.0, 1.575
SIM = ["signoff", "sim", CONFIG, "p1db", "--schematic", "--corner", CORNER,
       "--at", f"temp={TEMP_C:g}", "--at", f"vdd={VDD_V:g}", "--samples", "0"]
SIM_FOLDER = "build/signoff/pa_driver_5g.sim.p1db/spec/p1db"

F0_HZ = 5e9
SETTLE_S = 15e-9
PERIODS = 10
STEP_S = 5e-12
PORTS = ("VDD", "VSS", "LC", "RFIN", "RFOUT")

# The DC terminals of a net add up to what its capacitors still charge at the end of the
# settle (66 nA on b1 at this corner) and the picoampere pins left out.
KCL_ABS_A = 1e-6
KCL_REL = 1e-3

CAPTURE = "currents_capture"


class CurrentsError(RuntimeError):
    """A run or an input that gives no current file."""


@dataclass(frozen=True)
class Terminal:
    device: str
    terminal: str
    net: str
    column: str      # the capture's column whose mean gives it
    share: float     # the strip's share of its pin's current (1 but for a MOS)


@dataclass(frozen=True)
class Pin:
    device: str
    net: str
    source: str      # the zero-volt source in series with it
    column: str


# The pins of each model that carry DC on metal: (pin index, terminal); a MOS's drain (0) and
# source (2) are split over their strips.  Every other pin is probed for KCL alone.
DC_PINS = {"npn13G2": [(0, "C"), (1, "B"), (2, "E")], "rppd": [(0, "1"), (1, "2")],
           "rhigh": [(0, "1"), (1, "2")], "sg13_lv_nmos": [(0, "D"), (2, "S")],
           "sg13_lv_pmos": [(0, "D"), (2, "S")], "cap_cmim": []}


# ------------------------------------------------------------------ the devices
def strips(ng: int) -> list[tuple[str, int]]:
    """[(strip name, fingers served)] of a MOS of ng fingers, left to right."""
    found = []
    for n in range(ng + 1):
        served = 1 if n in (0, ng) else 2
        found.append((f"{'SD'[n % 2]}{n // 2}", served))
    return found


def probed(netlist_text: str) -> tuple[str, list[Pin], list[Terminal]]:
    """(the block's subcircuit with a zero-volt source in series with every device pin, the
    pins, the DC terminals).  A source's current i(v.xdut.vp_<device>_<k>) runs from the net
    into the pin: the pin's whole current, charge currents too, so that every net adds up at
    every time point."""
    try:
        cell = parse_subckt(netlist_text)
    except CheckError as error:
        raise CurrentsError(f"{NETLIST}: {error}") from None
    if sorted(cell.ports) != sorted(PORTS):
        raise CurrentsError(f"{NETLIST}: ports {' '.join(cell.ports)}, not {' '.join(PORTS)}")
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    pins: list[Pin] = []
    found: list[Terminal] = []
    for inst in cell.instances.values():
        if inst.model not in DC_PINS:
            raise CurrentsError(f"{NETLIST}: {inst.name}: no current rule for the model {inst.model}")
        name = inst.name[1:] if inst.name[:1] in "xX" else inst.name
        nodes = []
        for k, net in enumerate(inst.nets):
            node = f"p_{name}_{k}".lower()
            source = f"vp_{name}_{k}".lower()
            pins.append(Pin(name, net, source, f"i{len(pins)}"))
            lines.append(f"{source} {net} {node} 0")
            nodes.append(node)
        params = " ".join(f"{key}={value}" for key, value in inst.params.items())
        lines.append(f"{inst.name} {' '.join(nodes)} {inst.model} {params}".rstrip())
        first = len(pins) - len(inst.nets)
        for k, terminal in DC_PINS[inst.model]:
            pin = pins[first + k]
            if inst.model.startswith("sg13_lv_"):
                try:
                    ng = int(parse_value(inst.params.get("ng", "1")))
                except CheckError as error:
                    raise CurrentsError(f"{NETLIST}: {inst.name}: ng {error}") from None
                if ng < 1:
                    raise CurrentsError(f"{NETLIST}: {inst.name}: ng = {ng}")
                for strip, served in strips(ng):
                    if strip[0] == terminal:
                        found.append(Terminal(name, strip, pin.net, pin.column, served / ng))
            else:
                found.append(Terminal(name, terminal, pin.net, pin.column, 1.0))
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n", pins, found


PORT_PROBES = {"isupply": "i(vdd)", "itank": "i(ltank)", "isource": "i(vs)", "iload": "@rs2[i]"}


def port_currents(means: dict[str, float]) -> dict[str, float]:
    """Each port's current into the block.  The supply feeds the block's VDD and the tank;
    the tank inductor's current runs from lc to ltk, the load's from rfout to ground."""
    ports = {
        "LC": -means["itank"],
        "VDD": -means["isupply"] + means["itank"],
        "RFIN": -means["isource"],
        "RFOUT": -means["iload"],
    }
    ports["VSS"] = -sum(ports.values())
    return ports


# ------------------------------------------------------------------ the run
def sim_drive(root: Path) -> tuple[float, Path]:
    """(ip1db_dbm, run folder) of the sign-off's p1db run at the corner."""
    done = subprocess.run(SIM, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    # The sign-off exits 1 where a row is missed; only the figure line counts here.
    head = f"p1db {CORNER} temp={TEMP_C:.1f} vdd={VDD_V:g}:"
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1 or "SIGNOFF ERROR" in text:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise CurrentsError(f"{' '.join(SIM)} printed no figure line '{head} ...' ({tail})")
    match = re.search(r"\bip1db_dbm=([^,\s]+)", lines[0])
    if not match:
        raise CurrentsError(f"no ip1db_dbm in: {lines[0]}")
    try:
        drive = float(match.group(1))
    except ValueError:
        drive = math.nan
    if not math.isfinite(drive):
        raise CurrentsError(f"ip1db_dbm = {match.group(1)} is no number")
    folder = root / SIM_FOLDER / f"{CORNER}_temp_{TEMP_C:.1f}_vdd_{VDD_V:g}"
    if not (folder / "run.sp").is_file():
        raise CurrentsError(f"no {folder / 'run.sp'} after the sign-off's run")
    return drive, folder


def circuit(run_sp: Path, cell: Path) -> tuple[str, str]:
    """(title, the circuit lines before .control) of the sign-off's deck, with the block
    from `cell` in place of its cells.spice."""
    lines = run_sp.read_text().splitlines()
    if not lines:
        raise CurrentsError(f"{run_sp} is empty")
    body = []
    swapped = 0
    for line in lines[1:]:
        if line.strip().lower().startswith(".control"):
            break
        if re.match(r"^\.options?\s+klu$", line.strip(), re.I):
            # KLU's first solve calls a gate's zero-volt probe singular, which reads as an
            # error here; the default solver pivots past it, to the same currents
            continue
        if re.match(r"^\.include\s+cells\.spice$", line.strip(), re.I):
            line = f".include {cell.resolve()}"
            swapped += 1
        body.append(line)
    else:
        raise CurrentsError(f"{run_sp}: no .control line")
    text = "\n".join(body)
    if swapped != 1:
        raise CurrentsError(f"{run_sp}: {swapped} lines '.include cells.spice', one expected")
    for param in ("pav_dbm", "f0"):
        if not re.search(rf"^\.param\b.*\b{param}\s*=", text, re.M | re.I):
            raise CurrentsError(f"{run_sp}: the circuit has no .param {param}")
    return lines[0], text


def deck(title: str, body: str, drive_dbm: float, probes: dict[str, str]) -> str:
    stop = SETTLE_S + PERIODS / F0_HZ
    saves = "\n".join(f"save {expression}" for expression in probes.values())
    lets = "\n".join(f"let {column} = {expression}" for column, expression in probes.items())
    return f"""{title}
{body}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
alterparam f0 = {F0_HZ!r}
alterparam pav_dbm = {drive_dbm!r}
reset
* saved after reset, which drops a save list given before it
{saves}
tran {STEP_S!r} {stop!r} {SETTLE_S!r}
linearize
{lets}
wrdata {CAPTURE} {' '.join(probes)}
quit
.endc
.end
"""


def means(path: Path, columns) -> dict[str, float]:
    """The mean of each column over the window less its last sample (whole periods)."""
    try:
        capture = spectrum.read_capture(path, list(columns)).without_last()
        spectrum.bin_of(capture, F0_HZ)
    except spectrum.SpectrumError as error:
        raise CurrentsError(str(error)) from None
    if len(capture.time) != round(PERIODS / F0_HZ / STEP_S):
        raise CurrentsError(f"{path}: {len(capture.time) + 1} samples, not the window "
                            f"of {PERIODS} periods on a {STEP_S:g} s grid")
    return {column: spectrum.mean(capture, column) for column in columns}


# ------------------------------------------------------------------ KCL and the file
def kcl(currents: list[tuple[str, float]], ports: dict[str, float], absolute: float,
        relative: float) -> list[tuple[str, float, float]]:
    """[(net, residual A, allowed A)] of every net of (net, current) pairs and the ports;
    raises where a net is over."""
    nets: dict[str, list[float]] = {}
    for net, amps in currents:
        nets.setdefault(net, []).append(amps)
    rows = []
    for net in sorted(set(nets) | set(ports)):
        found = nets.get(net, [])
        residual = sum(found) - ports.get(net, 0.0)
        largest = max([abs(c) for c in found] + [abs(ports.get(net, 0.0))])
        rows.append((net, residual, absolute + relative * largest))
    over = [r for r in rows if not abs(r[1]) <= r[2]]
    if over:
        net, residual, allowed = max(over, key=lambda r: abs(r[1]) / r[2])
        raise CurrentsError(f"net {net} does not add up: {residual:.4g} A left over, "
                            f"{allowed:.3g} A allowed ({len(over)} net(s) over)")
    return rows


def worst(rows) -> tuple[str, float]:
    net, residual, _ = max(rows, key=lambda r: (abs(r[1]) / r[2], r[0]))
    return net, residual


def text(found, ports, rows, drive_dbm, run_sp: Path, run_dir: Path) -> str:
    net, residual = worst(rows)
    lines = [
        f"# Terminal currents of pa_driver_5g at the P1dB drive: written by {GENERATOR}, do not edit.",
        f"# run: {' '.join(SIM)} ({run_sp}), then one transient in {run_dir}",
        f"# corner: {CORNER}, {TEMP_C:g} C, {VDD_V:g} V",
        f"# drive: {drive_dbm:.4f} dBm available at {F0_HZ / 1e9:g} GHz (ip1db_dbm), "
        f"means over {PERIODS} periods after {SETTLE_S * 1e9:g} ns",
        f"# kcl: largest residual {abs(residual):.3g} A on net {net} (allowed {KCL_ABS_A:g} A "
        f"+ {KCL_REL:g} of the net's largest current)",
        "# device terminal net amperes (into the terminal); port name amperes (into the block)",
    ]
    for terminal, amps in found:
        lines.append(f"{terminal.device} {terminal.terminal} {terminal.net} {amps:.6e}")
    for port in PORTS:
        lines.append(f"port {port} {ports[port]:.6e}")
    return "\n".join(lines) + "\n"


def currents(pins: list[Pin], terminals: list[Terminal], mean: dict[str, float]):
    """(the DC terminals' currents, the ports' currents, KCL rows of the DC terminals).  Every
    net must add up twice: with every pin, to within a rounding (this proves the reading of
    each source and port), and with the DC terminals alone, within KCL_ABS_A and KCL_REL."""
    ports = port_currents(mean)
    kcl([(p.net, mean[p.column]) for p in pins], ports, 1e-9, 1e-6)
    found = [(t, t.share * mean[t.column]) for t in terminals]
    rows = kcl([(t.net, amps) for t, amps in found], ports, KCL_ABS_A, KCL_REL)
    return found, ports, rows


def generate(root: Path, out: Path, run_dir: Path) -> str:
    started = time.monotonic()
    try:
        netlist_text = (root / NETLIST).read_text()
    except OSError as error:
        raise CurrentsError(f"{NETLIST}: {error.strerror}") from None
    cell, pins, terminals = probed(netlist_text)
    drive, folder = sim_drive(root)
    simmed = time.monotonic()
    run_dir.mkdir(parents=True, exist_ok=True)
    cell_path = run_dir.parent / "pa_driver_5g_probed.spice"
    cell_path.write_text(f"* pa_driver_5g with a zero-volt source at every pin: written by {GENERATOR}\n"
                         + cell)
    title, body = circuit(folder / "run.sp", cell_path)
    probes = {p.column: f"i(v.xdut.{p.source})" for p in pins}
    probes.update(PORT_PROBES)
    try:
        run_deck(deck(title, body, drive, probes), run_dir, [])
    except RunError as error:
        raise CurrentsError(str(error)) from None
    mean = means(run_dir / CAPTURE, probes)
    found, ports, rows = currents(pins, terminals, mean)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(found, ports, rows, drive, (folder / "run.sp").relative_to(root), run_dir))
    ended = time.monotonic()
    return (f"currents.py: {len(found)} terminals at {drive:.4f} dBm in {out}; sign-off run "
            f"{simmed - started:.1f} s, transient {ended - simmed:.1f} s")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--run", default=RUN)
    args = parser.parse_args(argv)
    try:
        print(generate(Path.cwd(), Path(args.out), Path(args.run)))
    except (CurrentsError, OSError) as error:
        print(f"currents.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
