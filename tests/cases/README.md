# Cases of the layout checks

Every `.gds` file here is generated: `tests/cases/make_cases.py` writes them all (run from the
project's root: `klayout -b -r tests/cases/make_cases.py`), and they are committed with it. Do
not edit them by hand; change `make_cases.py` and run it again — `tests/test_layout_checks.py`
requires the committed files to be its output byte for byte. Each drawn case is a few shapes
on the kit's layers, named for what it holds (`gr_*` guard_rings, `lub_*` lu_b, `ws_*`
wide_space); `garbled.gds` (text, no GDS), `truncated.gds` (a GDS cut short) and
`two_tops.gds` are inputs that a check cannot run on without more. `space.lydrc` is written by
hand: the space check in KLayout's DRC engine that the tests set beside `wide_space`.
