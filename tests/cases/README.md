# Cases of the layout checks

The cases are generated, not committed (the project commits no GDS): `tests/cases/make_cases.py`
writes them all into `build/test_cases` (run from the project's root: `klayout -b -r
tests/cases/make_cases.py`), and `tests/test_layout_checks.py` writes them afresh before its
tests, twice, and requires the same bytes both times. Each drawn case is a few shapes
on the kit's layers, named for what it holds (`gr_*` guard_rings, `lub_*` lu_b, `ws_*`
wide_space, `cd_*` current_density); `garbled.gds` (text, no GDS), `truncated.gds` (a GDS cut short) and
`two_tops.gds` are inputs that a check cannot run on without more. `space.lydrc` is written by
hand: the space check in KLayout's DRC engine that the tests set beside `wide_space`.

A current_density case comes with its own pins file (`<case>_pins.tcl`, in the form that
`design/pa_driver_5g/layout/devices.py` writes) and current file (`<case>_currents.txt`, in
the form of `design/pa_driver_5g/layout/currents.py`), both written by the same script. Its
devices are resistors of two Metal1 heads with a grid of contacts, and in `cd_mos*` an nmos
of four strips; the `cd_inputs_*_currents.txt` files are the garbled or wrong current files
that the check must refuse.
