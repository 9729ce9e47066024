# Layout of pa_driver_5g: the kit's PCells (KLayout), then placement and wiring (Magic).
#   make -C design/pa_driver_5g/layout      builds build/gds/pa_driver_5g.gds at the project's root
#   make -C design/pa_driver_5g/layout clean
# Both tools run from the project's root, where every path below (build/...) lies.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT := $(abspath $(HERE)/../../..)
BLOCK := design/pa_driver_5g

export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT ?= klayout
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

DEVICES_GDS := build/layout/pa_driver_5g_devices.gds
PINS := build/layout/pa_driver_5g_pins.tcl
GDS := build/gds/pa_driver_5g.gds

.PHONY: all clean
all: $(ROOT)/$(GDS)

# One flat cell per device of sizes.toml, and their terminals for Magic.  The kit's PCell
# library writes its preprocessed modules under fixed names in the temporary folder and
# deletes them again, so two KLayout runs at once (parallel builds) would race: each run
# gets a temporary folder of its own.
$(ROOT)/$(PINS): $(ROOT)/$(BLOCK)/sizes.toml $(HERE)/devices.py
	cd $(ROOT) && rm -f $(DEVICES_GDS) $(PINS) && tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && \
	  TMPDIR=$$tmp $(KLAYOUT) -zz -r $(BLOCK)/layout/devices.py
	test -s $(ROOT)/$(DEVICES_GDS) && test -s $@

# Placement, wiring, labels; Magic exits non-zero on any Tcl error and then writes no GDS.
$(ROOT)/$(GDS): $(ROOT)/$(PINS) $(HERE)/place_route.tcl
	cd $(ROOT) && rm -f $(GDS) && mkdir -p build/layout && \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(BLOCK)/layout/place_route.tcl \
	    < /dev/null > build/layout/place_route.log 2>&1 \
	  || { tail -n 20 build/layout/place_route.log; exit 1; }
	grep -E '^(PLACED|WROTE)' $(ROOT)/build/layout/place_route.log
	test -s $@

clean:
	rm -rf $(ROOT)/build/layout $(ROOT)/$(GDS)
