"""Holds a block's schematic netlist to its sizes file.

The netlist is a SPICE subcircuit (`.subckt NAME PORTS ... .ends`) whose devices are X
lines in the IHP SG13G2 kit's simulation format:

    XQ1_0 c1 b1 e1 VSS npn13G2 Nx=2            (pins c b e s)
    XRE_0 e1 VSS VSS rppd w=13e-6 l=0.5e-6 m=1 b=0   (pins p m body)
    XCin RFIN b1 cap_cmim w=58e-6 l=58e-6 m=1        (pins top bottom)
    XMN1 nb nb VSS VSS sg13_lv_nmos w=20u l=1u ng=2 m=1   (pins d g s b; sg13_lv_pmos alike)

The sizes file lists every device as a [[device]] table with name, kind, pins and its
size: nx for npn13G2; w and l in um for rppd, rhigh and cap_cmim; w (the total width),
l in um and ng (the number of gate fingers) for sg13_lv_nmos and sg13_lv_pmos. Every
device of the sizes file must be in the netlist as X<name> with that model, those pin
nets and that size, exactly (after unit parsing: 2e-6, 2u and 2.0u are the same value);
every kind but npn13G2 must have m=1, and rppd and rhigh b=0 (no bends), since the sizes
file has neither. An instance of the netlist
that is not in the sizes file, a parameter that the kind does not take, and a line that
cannot be read are differences too.

Usage: python -m goulan.netlist_check NETLIST SIZES
exits 0 when the netlist equals the sizes file, 1 with one line per difference (or with one
line naming an unreadable input), 2 on a usage error.
"""

from __future__ import annotations

import re
import sys
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

USAGE = "usage: python -m goulan.netlist_check NETLIST SIZES"

UM = Decimal("1e-6")

# SPICE scale factors; "meg" and "mil" before the one-letter ones.
_SCALES = {
    "t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
    "mil": Decimal("25.4e-6"), "m": Decimal("1e-3"), "u": Decimal("1e-6"),
    "n": Decimal("1e-9"), "p": Decimal("1e-12"), "f": Decimal("1e-15"), "a": Decimal("1e-18"),
}
_NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)
_PARAM = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
_NAME = re.compile(r"^[A-Za-z0-9_.:<>\[\]!#-]+$")

# Per kind: pin count and the parameters it takes (lower case).
KINDS = {
    "npn13G2": {"pins": 4, "params": {"nx"}},
    "rppd": {"pins": 3, "params": {"w", "l", "m", "b"}},
    "rhigh": {"pins": 3, "params": {"w", "l", "m", "b"}},
    "cap_cmim": {"pins": 2, "params": {"w", "l", "m"}},
    "sg13_lv_nmos": {"pins": 4, "params": {"w", "l", "ng", "m"}},
    "sg13_lv_pmos": {"pins": 4, "params": {"w", "l", "ng", "m"}},
}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class CheckError(Exception):
    """An input that cannot be read: missing file, garbled line, garbled sizes file."""


@dataclass
class Instance:
    name: str
    nets: list[str]
    model: str
    params: dict[str, str]
    line: int


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: dict[str, Instance] = field(default_factory=dict)


def parse_value(text: str) -> Decimal:
    """A SPICE number, exactly: '2e-6', '2u' and '2.0u' give equal Decimals."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise CheckError(f"not a number: {text!r}")
    try:
        value = Decimal(m.group(1))
    except InvalidOperation as exc:  # pragma: no cover - the pattern admits numbers only
        raise CheckError(f"not a number: {text!r}") from exc
    if m.group(2):
        value *= _SCALES[m.group(2).lower()]
    return value


def logical_lines(text: str) -> list[tuple[int, str]]:
    """Lines with '+' continuations joined, each with its first line number."""
    out: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not out:
                raise CheckError(f"line {number}: continuation without a line before it")
            first, before = out[-1]
            out[-1] = (first, before + " " + line[1:].strip())
        else:
            out.append((number, line))
    return out


def parse_subckt(text: str) -> Subckt:
    """The one .subckt of a netlist, with its X instances."""
    sub: Subckt | None = None
    done = False
    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if sub is not None or done:
                raise CheckError(f"line {number}: a second .subckt; one subcircuit expected")
            if len(words) < 2:
                raise CheckError(f"line {number}: .subckt without a name")
            sub = Subckt(words[1], words[2:])
            continue
        if head == ".ends":
            if sub is None:
                raise CheckError(f"line {number}: .ends without .subckt")
            done = True
            continue
        if head == ".end" and done:
            continue
        if sub is None or done:
            raise CheckError(f"line {number}: outside the subcircuit: {line!r}")
        if head.startswith("."):
            raise CheckError(f"line {number}: control line inside the subcircuit: {line!r}")
        if not head.startswith("x"):
            raise CheckError(f"line {number}: not an X instance line: {line!r}")
        inst = _parse_instance(words, number, line)
        if inst.name in sub.instances:
            raise CheckError(f"line {number}: instance {inst.name} twice")
        sub.instances[inst.name] = inst
    if sub is None:
        raise CheckError("no .subckt in the netlist")
    if not done:
        raise CheckError(f"subcircuit {sub.name} has no .ends")
    return sub


def _parse_instance(words: list[str], number: int, line: str) -> Instance:
    first_param = next((i for i, w in enumerate(words) if "=" in w), len(words))
    positional, rest = words[:first_param], words[first_param:]
    if len(positional) < 3:
        raise CheckError(f"line {number}: X line without nets and model: {line!r}")
    for word in positional:
        if not _NAME.match(word):
            raise CheckError(f"line {number}: garbled name {word!r}: {line!r}")
    params: dict[str, str] = {}
    for word in rest:
        m = _PARAM.match(word)
        if not m:
            raise CheckError(f"line {number}: garbled parameter {word!r}: {line!r}")
        key = m.group(1).lower()
        if key in params:
            raise CheckError(f"line {number}: parameter {key} twice: {line!r}")
        params[key] = m.group(2)
    return Instance(positional[0], positional[1:-1], positional[-1], params, number)


def load_sizes(text: str) -> list[dict]:
    """The [[device]] tables of a sizes file, checked for form."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise CheckError(f"sizes file is not TOML: {exc}") from exc
    devices = data.get("device")
    if not isinstance(devices, list) or not devices:
        raise CheckError("sizes file has no [[device]] table")
    seen: set[str] = set()
    for i, dev in enumerate(devices, start=1):
        where = f"device {i}"
        name = dev.get("name")
        if not isinstance(name, str) or not name:
            raise CheckError(f"sizes file: {where} has no name")
        where = f"device {name}"
        if name in seen:
            raise CheckError(f"sizes file: {where} twice")
        seen.add(name)
        kind = dev.get("kind")
        if kind not in KINDS:
            raise CheckError(f"sizes file: {where}: kind {kind!r} is not one of {sorted(KINDS)}")
        pins = dev.get("pins")
        if (not isinstance(pins, list) or len(pins) != KINDS[kind]["pins"]
                or not all(isinstance(p, str) and p for p in pins)):
            raise CheckError(f"sizes file: {where}: pins must be {KINDS[kind]['pins']} net names")
        keys = ("nx",) if kind == "npn13G2" else ("w", "l", "ng") if kind in MOS else ("w", "l")
        for key in keys:
            value = dev.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise CheckError(f"sizes file: {where}: {key} must be a positive number")
        for key in ("nx", "ng"):
            if key in keys and not isinstance(dev[key], int):
                raise CheckError(f"sizes file: {where}: {key} must be an integer")
    return devices


def _toml_decimal(value: int | float) -> Decimal:
    # str() of a float is its shortest exact spelling: 13.2 -> '13.2', not 13.19999...
    return Decimal(str(value))


def compare(sub: Subckt, devices: list[dict]) -> list[str]:
    """Differences between the netlist's instances and the sizes file, one line each."""
    problems: list[str] = []
    wanted = {"X" + d["name"]: d for d in devices}
    for iname, dev in wanted.items():
        inst = sub.instances.get(iname)
        if inst is None:
            problems.append(f"{iname}: missing from the netlist ({dev['kind']} of the sizes file)")
            continue
        problems.extend(_compare_one(inst, dev))
    for iname, inst in sub.instances.items():
        if iname not in wanted:
            problems.append(f"{iname}: extra instance (line {inst.line}), "
                            f"not in the sizes file")
    return problems


def _compare_one(inst: Instance, dev: dict) -> list[str]:
    kind = dev["kind"]
    where = f"{inst.name} (line {inst.line})"
    if inst.model != kind:
        return [f"{where}: model {inst.model}, sizes file says {kind}"]
    out: list[str] = []
    if inst.nets != dev["pins"]:
        out.append(f"{where}: nets {' '.join(inst.nets)}, "
                   f"sizes file says {' '.join(dev['pins'])}")
    allowed = KINDS[kind]["params"]
    for key in sorted(set(inst.params) - allowed):
        out.append(f"{where}: parameter {key} is not one that {kind} takes here")

    def number(key: str) -> Decimal | None:
        text = inst.params.get(key)
        if text is None:
            out.append(f"{where}: no {key}")
            return None
        try:
            return parse_value(text)
        except CheckError:
            out.append(f"{where}: {key}={text} is not a number")
            return None

    if kind == "npn13G2":
        nx = number("nx")
        if nx is not None and nx != Decimal(dev["nx"]):
            out.append(f"{where}: Nx={inst.params['nx']}, sizes file says nx = {dev['nx']}")
        return out
    if kind in MOS:
        ng = number("ng")
        if ng is not None and ng != Decimal(dev["ng"]):
            out.append(f"{where}: ng={inst.params['ng']}, sizes file says ng = {dev['ng']}")
    for key in ("w", "l"):
        value = number(key)
        want = _toml_decimal(dev[key]) * UM
        if value is not None and value != want:
            out.append(f"{where}: {key}={inst.params[key]} ({value / UM:f} um), "
                       f"sizes file says {key} = {dev[key]} um")
    fixed = {"m": Decimal(1)} | ({"b": Decimal(0)} if kind in ("rppd", "rhigh") else {})
    for key, want in fixed.items():
        value = number(key)
        if value is not None and value != want:
            out.append(f"{where}: {key}={inst.params[key]}, must be {want} "
                       f"(the sizes file has no {'multiplier' if key == 'm' else 'bends'})")
    return out


def check_text(netlist: str, sizes: str) -> list[str]:
    """Differences between a netlist text and a sizes text; CheckError if unreadable."""
    devices = load_sizes(sizes)
    return compare(parse_subckt(netlist), devices)


def read_text(path: str | Path) -> str:
    try:
        return Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise CheckError(f"{path}: not UTF-8 text") from None
    except OSError as exc:
        raise CheckError(f"{path}: cannot be read ({exc.strerror or exc})") from None


def check(netlist_path: str | Path, sizes_path: str | Path) -> list[str]:
    """Differences between a netlist file and a sizes file; CheckError, naming the file,
    if either is unreadable."""
    netlist, sizes = read_text(netlist_path), read_text(sizes_path)
    try:
        devices = load_sizes(sizes)
    except CheckError as exc:
        raise CheckError(f"{sizes_path}: {exc}") from None
    try:
        sub = parse_subckt(netlist)
    except CheckError as exc:
        raise CheckError(f"{netlist_path}: {exc}") from None
    return compare(sub, devices)


def report(netlist, sizes) -> int:
    """Prints each difference (stderr) or the agreement (stdout); 1 where any differs.
    A file that can't be read raises CheckError."""
    problems = check(netlist, sizes)
    for problem in problems:
        print(f"{netlist}: {problem}", file=sys.stderr)
    if problems:
        print(f"{netlist}: {len(problems)} difference(s) from {sizes}", file=sys.stderr)
        return 1
    print(f"{netlist}: every instance equals {sizes}")
    return 0


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        return report(*args)
    except CheckError as exc:
        print(exc, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
