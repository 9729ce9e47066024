# Goulan: the sizing tool and its proving block pa_driver_5g.
#   make demo   builds the layout, runs the sparam and dc benches on the schematic at every
#               corner and over the operating range, draws the conduction and device-table
#               plots, and ends with each bench's table of rows (figure, limit, worst corner)
#   make test   everything CI runs: pytest (with the netlist check), the layout, the signoff run
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BLOCK := design/pa_driver_5g
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
TIME := /usr/bin/time

.PHONY: venv tables netlist check-netlist check-sizes layout extract signoff pytest test demo clean

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -e '.[test]'
	touch $@

# The npn13G2 device tables (tables/npn13g2_{typ,bcs,wcs}.csv, generated and committed):
# batch ngspice, one job a corner and Nx, a process pool over the cores.
tables: venv
	$(VENV)/bin/goulan tables

# Re-export the schematic's netlist (the committed file is this command's output).
netlist:
	$(BLOCK)/xschem/export.sh $(BLOCK)/netlist/pa_driver_5g.spice

# The committed netlist equals a fresh export, and its sizes equal sizes.toml.
check-netlist: venv
	mkdir -p build/netlist
	$(BLOCK)/xschem/export.sh build/netlist/pa_driver_5g.spice
	diff -u $(BLOCK)/netlist/pa_driver_5g.spice build/netlist/pa_driver_5g.spice
	$(MAKE) check-sizes

check-sizes: venv
	$(VENV)/bin/goulan check-sizes $(BLOCK)/netlist/pa_driver_5g.spice $(BLOCK)/sizes.toml

layout:
	$(MAKE) -C $(BLOCK)/layout

# The terminal currents at the P1dB drive at fast, 85 C and 1.575 V, which current_density
# holds the layout to: the sign-off's p1db run at that corner on the schematic, then one
# transient at its ip1db_dbm (design/pa_driver_5g/layout/currents.py prints the time of each).
CURRENTS := build/currents/pa_driver_5g_currents.txt
.PHONY: currents
currents: $(CURRENTS)
$(CURRENTS): $(VENV)/.done $(BLOCK)/layout/currents.py $(BLOCK)/netlist/pa_driver_5g.spice \
             $(BLOCK)/benches/p1db.sp signoff/pa_driver_5g.toml signoff/pa_driver_5g.limits.toml
	$(PY) $(BLOCK)/layout/currents.py --out $@

# The layout checks on the built GDS (design/pa_driver_5g/layout/checks: guard_rings, a
# contacted Activ+pSD ring on VSS round every npn13G2; lu_b, rule LU.b; wide_space, the space
# beside wide lines; current_density, every DC path against the kit's current-density limits
# at the currents above).  Each prints its figures and PASS or FAIL; the target fails if any
# fails or cannot run.  make test runs it on every build, before the sign-off.
.PHONY: layout-checks
layout-checks: layout currents
	@status=0; for check in guard_rings lu_b wide_space; do \
	  $(TIME) -f "$$check: wall %e s, cpu %U s user + %S s system" klayout -b \
	    -r $(BLOCK)/layout/checks/$$check.py -rd gds=build/gds/pa_driver_5g.gds || status=1; \
	done; \
	$(TIME) -f "current_density: wall %e s, cpu %U s user + %S s system" klayout -b \
	  -r $(BLOCK)/layout/checks/current_density.py -rd gds=build/gds/pa_driver_5g.gds \
	  -rd currents=$(CURRENTS) || status=1; \
	exit $$status

# The sign-off; only a last line SIGNOFF PASS is signed off. Wall and CPU time go to
# build/signoff_time.txt (the datasheet records them with the run).
signoff: layout
	mkdir -p build
	set -o pipefail; $(TIME) -f 'signoff run: wall %e s, cpu %U s user + %S s system' \
	  -o build/signoff_time.txt signoff run signoff/pa_driver_5g.toml | tee build/signoff.txt
	cat build/signoff_time.txt

# The netlist that the sign-off simulates, for the large-signal benches' convergence tests
extract: layout
	signoff extract signoff/pa_driver_5g.toml

pytest: venv extract
	$(TIME) -f 'pytest: wall %e s, cpu %U s user + %S s system' $(PY) -m pytest -q

# pytest holds the netlist to a fresh export and to sizes.toml (check-netlist does the same by hand)
test: pytest layout-checks signoff

# signoff sim prints every corner's figures, which go to build/demo/BENCH.txt. The demo ends
# with the table each run leaves in its spec folder instead.
DEMO_BENCHES := sparam dc
demo: venv layout
	@mkdir -p build/demo
	@for bench in $(DEMO_BENCHES); do \
	  echo "signoff sim signoff/pa_driver_5g.toml $$bench --schematic --samples 0"; \
	  signoff sim signoff/pa_driver_5g.toml $$bench --schematic --samples 0 \
	    > build/demo/$$bench.txt 2>&1 || { tail -n 20 build/demo/$$bench.txt; exit 1; }; \
	done
	$(VENV)/bin/goulan plot conduction
	$(VENV)/bin/goulan plot tables
	@echo "layout: build/gds/pa_driver_5g.gds"
	@for bench in $(DEMO_BENCHES); do \
	  spec=build/signoff/pa_driver_5g.sim.$$bench/spec; \
	  echo; echo "$$bench bench on the schematic, every corner and the operating range," \
	    "no mismatch samples (not a sign-off):"; \
	  cat $$spec/table.md || exit 1; \
	  echo "each value by corner: $$spec/values.csv"; \
	done

clean:
	rm -rf build
