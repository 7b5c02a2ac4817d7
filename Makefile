# napreg: make tables | make sim | make test
# `make test` is what .ci/run calls: build what is generated from source
# (the sizing tables, the drawn core's GDS, the PG filter's flow and netlist),
# the project's own tests, then
# signoff on every configuration in signoff/, then the pending list.
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
# every configuration in signoff/ (the locked *.limits.toml are included by them)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables layout layout-png pytest sim model crossings pgf pgf-cells cosim datasheet-plots signoff pending test clean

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

# the whole regulator at the typical corner, every bench of the main function,
# on all cores (SIMJOBS=N sets them); it builds what the benches include (the
# drawn core's GDS, the PG filter's co-simulation library). The quiescent
# current is iq_core's (the analog macro); iq itself, which runs the filter's
# cell transistors clocked at 156.25 MHz for ~19 min, is left to make test.
SIMJOBS ?= $(shell nproc)
SIM_BENCHES := dc psr stab tran iq_core wake func stress line
sim: layout cosim
	$(SIGNOFF) sim signoff/napreg.toml $(SIM_BENCHES) --corner tt --samples 0 -j $(SIMJOBS)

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
XCORNERS := x_ss_cold_1v45,x_ss_cold_1v9,x_ff_cold_1v5,x_ff_cold_1v9,x_ff_hot_1v5,x_tt_wcs,x_tt_bcs
XBENCHES := bias pgc vdet vref0 ffc dc stab psr wake short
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

# napreg_pgf, the PG filter (rtl/napreg_pgf.sv): the stock OpenROAD flow in
# build/pgf with its timing at the slow and fast corners (flow/pgf/run.sh), and
# the routed netlist as the kit's cell transistors, build/pgf/napreg_pgf.sp
# (.subckt napreg_pgf vddd vss clk en pg_raw pg; it .includes the kit's
# sg13g2_stdcell.spice itself)
PGF_DIR := build/pgf/results/ihp-sg13g2/pgf/base
PGF_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
pgf: build/pgf/napreg_pgf.sp
build/pgf/napreg_pgf.sp: rtl/napreg_pgf.sv $(wildcard flow/pgf/*.*)
	bash flow/pgf/run.sh
	$(PYTHON) flow/pgf/netlist_sp.py $(PGF_DIR)/6_final.v $(PGF_CELLS) $@ $(PGF_DIR)/6_final.spef

# the filter's transistors once in ngspice (tt, 27 C, 1.2 V; benches/pgf_cells.sp):
# PG's window and fall, VDDD current with EN low and idle; about 12 minutes
pgf-cells: pgf
	printf '* the kit'"'"'s MOS models, typical (make pgf-cells)\n.lib "%s" mos_tt\n' \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib > build/pgf/pgf_models.inc
	cd benches && ngspice -b pgf_cells.sp > ../build/pgf/pgf_cells.log 2>&1 \
	  || { tail -20 ../build/pgf/pgf_cells.log; exit 1; }
	@grep -E '^(i_|t_)' build/pgf/pgf_cells.log

# the filter's RTL for the benches that co-simulate it (wake, func): one
# Verilator library a wrapper (benches/pgf_wake.v, pgf_one.v), through
# ngspice's vlnggen, which names its library after the first .v file; the
# kit cells that the RTL instantiates come from the kit's Verilog models, a
# copy made in the build folder (their specify blocks are not simulated)
KITV := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM := build/pgf/vl/pgf_wake.so build/pgf/vl/pgf_one.so
cosim: $(COSIM)
build/pgf/vl/%.so: benches/%.v rtl/napreg_pgf.sv
	rm -rf build/pgf/vl/$* && mkdir -p build/pgf/vl/$*
	cp benches/$*.v build/pgf/vl/$*/$*.v && cp rtl/napreg_pgf.sv build/pgf/vl/$*/napreg_pgf.v
	{ echo '/* verilator lint_off SPECIFYIGN */'; \
	  for c in $$(grep -o 'sg13g2_[a-z0-9_]*' rtl/napreg_pgf.sv | sort -u); do \
	    awk "/^module $$c /,/^endmodule/" $(KITV)/sg13g2_stdcell.v; done; \
	  awk '/^primitive/,/^endprimitive/' $(KITV)/sg13g2_udp.v; } > build/pgf/vl/$*/kitcells.v
	cd build/pgf/vl/$* && ngspice vlnggen $*.v napreg_pgf.v kitcells.v > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f build/pgf/vl/$*/$*.so || { tail -20 build/pgf/vl/$*/vlnggen.log; echo "ERROR: vlnggen made no $*.so"; exit 1; }
	cp build/pgf/vl/$*/$*.so $@

# the datasheet's plots (docs/ds_*.png) from a finished run of
# signoff/napreg.toml: make datasheet-plots SPEC=build/signoff/napreg/spec
# RUN="..." (matplotlib needed)
SPEC ?= build/signoff/napreg/spec
RUN ?= signoff run signoff/napreg.toml
datasheet-plots:
	$(PYTHON) docs/plots.py $(SPEC) "$(RUN)" "$(shell git rev-parse --short HEAD)"

signoff: layout pgf cosim
	@test -n "$(CONFIGS)" || { echo "ERROR: no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: tables pytest layout pgf cosim signoff pending

clean:
	rm -rf build sizing/work sizing/tables
