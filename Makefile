# napreg: make tables | make sim | make test
# `make test` is what .ci/run calls: build what is generated from source
# (the sizing tables, the drawn core's GDS), the project's own tests, then
# signoff on every configuration in signoff/, then the pending list.
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
# every configuration in signoff/ (the locked *.limits.toml are included by them)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables layout layout-png pytest sim model crossings signoff pending test clean

all: test

# gm/ID and delay tables, swept in ngspice on the kit (sizing/README.md)
tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# the drawn core (layout/cells.py): build/gds/CELL.gds, kit PCells through KLayout
layout:
	$(PYTHON) layout/cells.py

# the committed layout pictures, one a drawn cell (docs/layout_X.png for
# napreg_X), from the built GDS
LAYOUT_PNGS := div ffc ea1 ea2
layout-png: layout
	@for c in $(LAYOUT_PNGS); do \
	  echo "layout/png.py: docs/layout_$$c.png"; \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
	    -rd gds=build/gds/napreg_$$c.gds -rd png=docs/layout_$$c.png -r layout/png.py \
	    || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

# the whole regulator at the typical corner, every bench of the main function
sim: layout
	$(SIGNOFF) sim signoff/napreg.toml dc psr stab tran iq wake func stress --corner tt --samples 0

# The model against the transistors (model/, model/README.md) at the four
# corners, one corner at a time (each run keeps two ngspice busy): figures in
# build/model_CORNER/spec/model/CORNER/command.log, the PSR and noise curves
# (psr_curves.csv, noise_curves.csv) and the parameters (model_params.json)
# beside it.
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
model: layout
	@for c in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim signoff/napreg.toml model --corner $$c --samples 0 --out build/model_$$c \
	    || exit 1; \
	done

# Once before the corners count as closed, outside CI: each block's shortest
# bench at the crossings of crossings/napreg_crossings.toml; docs/crossings.md
# is written from its output (failures too) by crossings/table.py.
XCORNERS := x_ss_cold_1v45,x_ss_cold_1v9,x_ff_cold_1v5,x_ff_hot_1v5,x_tt_wcs,x_tt_bcs
XBENCHES := bias pgc vdet vref0 ffc dc stab psr wake
# XFLAGS=--schematic runs the drawn cells as schematics
XFLAGS ?=
# cores for the crossing runs
XJOBS ?= 4
# the commit the run is made at, taken when make starts
XCOMMIT := $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- spice benches signoff layout || echo ' (with uncommitted changes)')
crossings: layout
	-$(SIGNOFF) sim crossings/napreg_crossings.toml $(XBENCHES) --corner $(XCORNERS) \
	  --samples 0 -j $(XJOBS) $(XFLAGS) --out build/crossings > build/crossings.log 2>&1
	$(PYTHON) crossings/table.py build/crossings.log \
	  "make crossings (signoff sim crossings/napreg_crossings.toml $(XBENCHES) --corner $(XCORNERS) --samples 0 $(XFLAGS))" \
	  "$(XCOMMIT)" > docs/crossings.md

signoff: layout
	@test -n "$(CONFIGS)" || { echo "ERROR: no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: tables pytest layout signoff pending

clean:
	rm -rf build sizing/work sizing/tables
