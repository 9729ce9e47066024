# Device cells of pa_driver_5g, drawn by the kit's SG13_dev PCells from sizes.toml.
#
# Run from the project's root (the Makefile in this folder does):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r design/pa_driver_5g/layout/devices.py
# Optional: -rd sizes=FILE -rd gds=FILE -rd pins=FILE (the defaults are below).
#
# sizes.toml is the one source of sizes: every [[device]] there becomes one flat cell
# pa_driver_5g_<name> in one GDS file, and the pins file (Tcl, read by place_route.tcl)
# gives each cell's bounding box and terminals in um, in the cell's own frame, on Magic's
# layer names.  npn13G2 takes nx; rppd and rhigh take w and l (um, drawn with b = 0); cap_cmim
# takes w and l (um) and is the PCell cmim; sg13_lv_nmos and sg13_lv_pmos are the PCells nmos
# and pmos, with w the total width (um) over ng gate fingers, as the PCells take it (each
# finger w / ng wide), and l.  Every length, a finger's width included, must lie on the 10 nm
# grid, which the kit's PCells need; one off it is refused, never moved.  So is a MOS under
# the kit's least width or length, which the pmos PCell would silently widen or lengthen.
#
# A MOS's terminals: its Metal1 source/drain strips from left to right, S0 D0 S1 D1 ... (the
# PCell alternates them, a source first), and its gate fingers G0 G1 ... (GatPoly, each
# drawn alone: place_route.tcl joins them); ACT, its Activ; a pmos also NW, its n-well.

import math
import os
import sys
import tomllib

import pya

CELL = "pa_driver_5g"
LIBRARY = "SG13_dev"
DEFAULTS = {
    "sizes": "design/pa_driver_5g/sizes.toml",
    "gds": "build/layout/pa_driver_5g_devices.gds",
    "pins": "build/layout/pa_driver_5g_pins.tcl",
}
# GDS layer -> Magic's layer name on IHP SG13G2
MAGIC = {(1, 0): "active", (5, 0): "poly", (31, 0): "nwell",
         (8, 0): "metal1", (10, 0): "metal2", (30, 0): "metal3", (50, 0): "metal4",
         (67, 0): "metal5", (126, 0): "metal6", (134, 0): "metal7"}
GRID = 0.01  # um: the PCells draw broken devices off this grid
# terminals in sizes.toml: c b e s; p m body; top bottom; d g s b
PINS = {"npn13G2": 4, "rppd": 3, "rhigh": 3, "cap_cmim": 2, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4}
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}  # kind -> the kit's PCell
MOS_MIN = (0.15, 0.13)  # um: the kit's least finger width and gate length (the PCells' Wmin, Lmin)


def setting(name):
    """A -rd NAME=VALUE given on the command line (a global), or the default."""
    value = globals().get(name)
    return value if isinstance(value, str) and value else DEFAULTS[name]


def fail(text):
    sys.stderr.write(f"devices.py: {text}\n")
    sys.exit(1)


def length(device, key):
    """A length in um from sizes.toml, which must lie on the 10 nm grid, as the PCell's string ('13u')."""
    if key not in device:
        fail(f"{device['name']}: no {key}")
    value = float(device[key])
    if not math.isfinite(value) or value <= 0:
        fail(f"{device['name']}: {key} = {device[key]} is no length")
    return on_grid(device["name"], key, value)


def on_grid(name, key, value):
    """A length in um as the PCell's string ('13u'), refused if off the 10 nm grid."""
    snapped = round(value / GRID) * GRID
    if abs(snapped - value) > 1e-9:
        # drawn otherwise than the schematic says; the sizes must be on the grid instead
        fail(f"{name}: {key} = {value:g} um is off the 10 nm grid")
    return f"{snapped:.2f}".rstrip("0").rstrip(".") + "u"


def pcell(device):
    """(PCell name, its parameters) for one device of sizes.toml."""
    kind = device.get("kind")
    if kind == "npn13G2":
        nx = device.get("nx", 1)
        if int(nx) != nx or nx < 1:
            fail(f"{device['name']}: nx = {nx} is no count")
        return "npn13G2", {"Nx": int(nx)}
    if kind in ("rppd", "rhigh"):
        return kind, {"w": length(device, "w"), "l": length(device, "l"), "b": "0"}
    if kind in MOS:
        ng = device.get("ng", 1)
        if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
            fail(f"{device['name']}: ng = {ng} is no count")
        w, l = length(device, "w"), length(device, "l")
        finger = float(device["w"]) / ng
        ws = on_grid(device["name"], "a finger's width w / ng", finger)
        if finger < MOS_MIN[0] - 1e-9 or float(device["l"]) < MOS_MIN[1] - 1e-9:
            fail(f"{device['name']}: a finger {finger:g} um wide and {device['l']} um long is under "
                 f"the kit's least finger width {MOS_MIN[0]} um or gate length {MOS_MIN[1]} um")
        return MOS[kind], {"w": w, "ws": ws, "l": l, "ng": ng}
    if kind == "cap_cmim":
        return "cmim", {"w": length(device, "w"), "l": length(device, "l")}
    fail(f"{device.get('name')}: no PCell for the kind {kind}")


def typed(declaration, params):
    """The PCell's own types: lengths stay strings ('2u'), counts become integers."""
    types = {p.name: p.type for p in declaration.get_parameters()}
    out = {}
    for key, value in params.items():
        if key not in types:
            fail(f"{declaration.name()} has no parameter {key}")
        if types[key] == pya.PCellParameterDeclaration.TypeInt:
            out[key] = int(value)
        elif types[key] == pya.PCellParameterDeclaration.TypeDouble:
            out[key] = float(value)
        else:
            out[key] = str(value)
    return out


def region(cell, layer):
    return pya.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def texts(cell, layer):
    found = []
    for shape in cell.shapes(cell.layout().layer(*layer)).each():
        if shape.is_text():
            found.append((shape.text_string, shape.text.trans.disp))
    return found


def nearest(polygons, point):
    return min(polygons, key=lambda p: 0 if p.inside(point) else min(
        (e.distance_abs(point) for e in p.each_edge()), default=1e18))


def terminals(cell, kind):
    """{terminal: (gds layer, box in dbu)}, in the cell's frame."""
    if kind == "npn13G2":
        # C and B: Metal1 strips (Metal1.pin) named by the TEXT labels; E: the Metal2 plate.
        strips = list(region(cell, (8, 2)).each())
        found = {}
        for name, where in texts(cell, (63, 0)):
            if name in ("C", "B"):
                found[name] = ((8, 0), nearest(strips, where).bbox())
        found["E"] = ((10, 0), region(cell, (10, 0)).bbox())
        if set(found) != {"C", "B", "E"}:
            fail(f"{cell.name}: the npn's C, B and E were not all found")
        return found
    if kind in ("rppd", "rhigh"):
        # Two Metal1 heads: 1 at the PCell's origin (bottom), 2 the far one (top).
        heads = sorted(region(cell, (8, 2)).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
        if len(heads) != 2:
            fail(f"{cell.name}: {len(heads)} resistor heads")
        return {str(n + 1): ((8, 0), head.bbox()) for n, head in enumerate(heads)}
    if kind == "cmim":
        # PLUS: the top plate on TopMetal1; MINUS: the bottom plate on Metal5; MIM: the dielectric.
        return {"PLUS": ((126, 0), region(cell, (126, 0)).bbox()),
                "MINUS": ((67, 0), region(cell, (67, 0)).bbox()),
                "MIM": ((67, 0), region(cell, (36, 0)).bbox())}
    if kind in ("nmos", "pmos"):
        # Metal1 strips (source and drain by turns, a source first) and the gate fingers, left
        # to right; Activ; a pmos's NWell.
        strips = sorted(region(cell, (8, 0)).each(), key=lambda p: p.bbox().left)
        gates = sorted(region(cell, (5, 0)).each(), key=lambda p: p.bbox().left)
        if len(gates) < 1 or len(strips) != len(gates) + 1:
            fail(f"{cell.name}: {len(strips)} Metal1 strips and {len(gates)} gate fingers")
        found = {}
        for n, strip in enumerate(strips):
            found[f"{'SD'[n % 2]}{n // 2}"] = ((8, 0), strip.bbox())
        for n, gate in enumerate(gates):
            found[f"G{n}"] = ((5, 0), gate.bbox())
        found["ACT"] = ((1, 0), region(cell, (1, 0)).bbox())
        if kind == "pmos":
            found["NW"] = ((31, 0), region(cell, (31, 0)).bbox())
        return found
    fail(f"{cell.name}: no terminal rule for {kind}")


def um(value, layout):
    return f"{value * layout.dbu:.3f}"


def box_um(box, layout):
    return " ".join(um(v, layout) for v in (box.left, box.bottom, box.right, box.top))


def main():
    sizes_path, gds_path, pins_path = setting("sizes"), setting("gds"), setting("pins")
    with open(sizes_path, "rb") as file:
        sizes = tomllib.load(file)
    devices = sizes.get("device", [])
    if not devices:
        fail(f"{sizes_path} lists no [[device]]")
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        fail(f"the PCell library {LIBRARY} is not loaded: set KLAYOUT_PATH to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    lines = [
        "# Generated by design/pa_driver_5g/layout/devices.py from design/pa_driver_5g/sizes.toml; do not edit.",
        "# Device cells of pa_driver_5g and their terminals, in um, in each cell's own frame.",
        f"set device_gds {{{gds_path}}}",
        "set device_names {" + " ".join(d["name"] for d in devices) + "}",
    ]
    names = set()
    for device in devices:
        name, kind = device.get("name"), device.get("kind")
        if not name or name in names:
            fail(f"device name {name!r} is missing or repeated")
        names.add(name)
        pins = device.get("pins", [])
        if kind not in PINS or len(pins) != PINS[kind]:
            fail(f"{name}: kind {kind} with pins {pins}")
        pcell_name, params = pcell(device)
        declaration = library.layout().pcell_declaration(pcell_name)
        if declaration is None:
            fail(f"{LIBRARY} has no PCell {pcell_name}")
        variant = layout.create_cell(pcell_name, LIBRARY, typed(declaration, params))
        if variant is None:
            fail(f"{LIBRARY} could not draw {pcell_name} with {params}")
        cell = layout.create_cell(f"{CELL}_{name}")
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)  # self-contained: no PCell variant cells that could clash
        if cell.bbox().empty():
            fail(f"{pcell_name} {params} drew nothing")
        shown = " ".join(f"{k} {v}" for k, v in params.items())
        lines.append(f"set device({name}) {{cell {cell.name} kind {pcell_name} params {{{shown}}} "
                     f"nets {{{' '.join(pins)}}} bbox {{{box_um(cell.bbox(), layout)}}}}}")
        found = terminals(cell, pcell_name)
        if "ng" in params and sum(t.startswith("G") for t in found) != params["ng"]:
            fail(f"{name}: {pcell_name} drew other than {params['ng']} gate fingers")
        for terminal, (layer, box) in found.items():
            lines.append(f"set pin({name},{terminal}) {{{MAGIC[layer]} {box_um(box, layout)}}}")
    layout.cleanup()
    for path in (gds_path, pins_path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(gds_path)
    with open(pins_path, "w") as file:
        file.write("\n".join(lines) + "\n")
    print(f"devices.py: {len(devices)} cells in {gds_path}, terminals in {pins_path}")


main()
