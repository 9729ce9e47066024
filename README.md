# Goulan

Goulan sizes SiGe HBT power-amplifier driver stages on IHP SG13G2 from the load-line and
conduction-angle equations of *Radio-Frequency Integrated Circuit Design* and from device
tables of the kit's npn13G2, warns before a collector nears breakdown, and sets every
predicted figure beside the simulated one. It is proved on `pa_driver_5g`, a 5 GHz cascode
npn13G2 driver stage with its own bias, drawn in xschem, laid out (kit PCells placed and
wired in Magic), extracted and signed off over corners and mismatch.

What is built so far: the block `pa_driver_5g` (schematic, layout, the `sparam` and `dc`
benches) and its sign-off run, and the lecture notes' equations as the package's base:
`loadline` (class A and B optimum load, bias point, power and efficiency, efficiency against
back-off), `conduction` (reduced-conduction-angle current, efficiency, Gt/GA, PAE),
`clipping` (the hard-limiter model: Pout(Pin), P1dB, Psat), `tank` (output C absorbed into the
tank, inductor loss, L-match) and `cascade` (Friis, IP3 cascades, two-tone OIP3). The device
tables, the sizing steps, the large-signal benches and the CMOS bias reference are not built
yet; `signoff/pending` lists each of them and every row of the specification that is not
signed off.

## Commands

    make demo    # builds the layout, runs the schematic-level benches, prints S21, S11 and I_dd,
                 # and writes build/plots/conduction.png
    make test    # everything CI runs: pytest (with the netlist check), the layout, the sign-off run

`make test` is the test command; `.ci/run` installs what it needs and calls it.

The package's command, once `make venv` has installed it into `.venv`:

    .venv/bin/goulan plot conduction              # I_DC, I_1, efficiency, Gt/GA against the angle
    .venv/bin/goulan check-sizes NETLIST SIZES    # a netlist's device sizes against sizes.toml

The equations are plain functions in SI units (volts, amperes, watts, ohms, farads, henries,
hertz; angles in radians; efficiencies as fractions), and a value outside an equation's
domain raises a ValueError that names the argument:

    >>> from goulan import loadline
    >>> d = loadline.class_a(v_max=10.0, v_knee=2.0, i_max=0.1)   # the notes' worked example
    >>> d.r_opt, d.p_rf, d.v_q, d.i_dc
    (80.0, 0.1, 6.0, 0.05)

## Tools the project needs

- `signoff`, the machine's sign-off command: `signoff run signoff/pa_driver_5g.toml` runs
  DRC, LVS and extraction on the layout and every row of the specification on the extracted
  netlist, at all corners and over 40 mismatch samples. Its last line is the verdict, and
  only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is listed in `signoff/pending`.
- The IHP SG13G2 kit under `PDK_ROOT`, ngspice, xschem, KLayout (with the kit's SG13_dev
  PCells), Magic and netgen, and Python 3.11 with numpy, scipy, matplotlib and pytest
  (installed into `.venv` by `make`).

## Layout of the project

    design/pa_driver_5g/   sizes.toml (the hand sizing's device sizes), README.md (the
                           hand sizing, step by step), xschem/, netlist/ (exported by
                           xschem), layout/ (devices.py, place_route.tcl), benches/
    signoff/               the locked specification, the sign-off configuration, pending
    src/goulan/            the Python package: domain (argument checks), loadline, conduction,
                           clipping, tank, cascade (the notes' equations), plots, cli,
                           netlist_check, ngspice (the batch runner)
    tests/                 pytest
    docs/review.md         the design-review findings and what closes each

Built files go under `build/` and are never committed.
