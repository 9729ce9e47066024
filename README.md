# Goulan

Goulan sizes SiGe HBT power-amplifier driver stages on IHP SG13G2 from the load-line and
conduction-angle equations of *Radio-Frequency Integrated Circuit Design* and from device
tables of the kit's npn13G2, warns before a collector nears breakdown, and sets every
predicted figure beside the simulated one. It is proved on `pa_driver_5g`, a 5 GHz cascode
npn13G2 driver stage with its own bias, drawn in xschem, laid out (kit PCells placed and
wired in Magic), extracted and signed off over corners and mismatch.

What is built so far: the block `pa_driver_5g` (schematic, layout, the `sparam` and `dc`
benches) and its sign-off run. The sizing tool, its device tables, the large-signal benches
and the CMOS bias reference are not built yet; `signoff/pending` lists each of them and
every row of the specification that is not signed off.

## Commands

    make demo    # builds the layout, runs the schematic-level benches, prints S21, S11 and I_dd
    make test    # everything CI runs: pytest (with the netlist check), the layout, the sign-off run

`make test` is the test command; `.ci/run` installs what it needs and calls it.

## Tools the project needs

- `signoff`, the machine's sign-off command: `signoff run signoff/pa_driver_5g.toml` runs
  DRC, LVS and extraction on the layout and every row of the specification on the extracted
  netlist, at all corners and over 40 mismatch samples. Its last line is the verdict, and
  only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is listed in `signoff/pending`.
- The IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, KLayout (with the kit's SG13_dev
  PCells), Magic and netgen, and Python 3.11 with pytest (installed into `.venv`
  by `make`).

## Layout of the project

    design/pa_driver_5g/   sizes.toml (the hand sizing's device sizes), README.md (the
                           hand sizing, step by step), xschem/, netlist/ (exported by
                           xschem), layout/ (devices.py, place_route.tcl), benches/
    signoff/               the locked specification, the sign-off configuration, pending
    src/goulan/            the Python package
    tests/                 pytest
    docs/review.md         the design-review findings and what closes each

Built files go under `build/` and are never committed.
