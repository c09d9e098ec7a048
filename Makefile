# Towlo build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := towlo_core towlo_mirror towlo_bank towlo_buf towlo_conv towlo_cml_latch towlo_tspc towlo_det
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/geometry.tcl,$(wildcard layout/*.tcl)))

export TMPDIR := /tmp

.PHONY: all build netlists coil model rtl bank-check layout layout-images top test pytest signoff pending crossings mismatch datasheet-plots long-windows clean

all: build top

build: bank-check netlists coil model rtl logic-netlist layout

# Leaf cells from their schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist: $<"
	@$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "netlist: xschem wrote no $@"; exit 1; }

# The bank schematic is typed out by its script; the committed copy must match
bank-check:
	@mkdir -p build
	@$(PYTHON) xschem/gen_bank.py build/towlo_bank.sch >/dev/null
	@cmp -s build/towlo_bank.sch xschem/towlo_bank.sch || { echo "bank-check: xschem/towlo_bank.sch differs from xschem/gen_bank.py's output"; exit 1; }
	@echo "bank-check: xschem/towlo_bank.sch matches its generator"

# Coil model from its geometry
coil: build/coil/towlo_coil.spice

build/coil/towlo_coil.spice: coil/towlo_coil.toml coil/coilgen.py coil/substrate.py
	$(PYTHON) coil/coilgen.py coil/towlo_coil.toml -o $@

# Drawn blocks from their Magic scripts, each run in build/layout
# Magic exits 0 after a Tcl error and leaves the old GDS, so the target is
# removed first and these log lines fail the run: a Tcl error ("Error parsing"),
# an unknown command, layer or cell, and a coordinate that did not parse.
MAGIC_ERRORS := ^Error|invalid command name|Unrecognized layer|couldn.t be read|cannot be parsed

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/geometry.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "layout: $<"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 || { tail -20 $*.log; echo "layout: magic failed on $<"; exit 1; }
	@if grep -nE '$(MAGIC_ERRORS)' build/layout/$*.log; then rm -f $@; echo "layout: errors in build/layout/$*.log"; exit 1; fi
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: $< wrote no $@"; exit 1; }

# Layout pictures for the docs, from the current GDS
layout-images: $(LAYOUTS)
	@set -e; for gds in $(LAYOUTS); do $(PYTHON_EXE) layout/render.py $$gds doc/img/$$(basename $$gds .gds).png; done

# Tank and core model for ngspice
model: build/model/towlo_osc.osdi

build/model/towlo_osc.osdi: model/towlo_osc.va
	@mkdir -p build/model
	openvaf $< -o $@

# Self-test logic for co-simulation
rtl: build/rtl/towlo_selftest.vvp

build/rtl/towlo_selftest.vvp: rtl/towlo_selftest.sv rtl/towlo_selftest_probe.sv rtl/build_cosim.sh
	sh rtl/build_cosim.sh

# Routed self-test logic as kit cells, for the power-down bench
.PHONY: logic-netlist
logic-netlist: build/flow/towlo_logic_cells.spice

build/flow/towlo_logic_cells.spice: rtl/towlo_selftest.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)
	$(PYTHON) flow/run_flow.py --work build/flow
	$(PYTHON) flow/cells_to_spice.py build/flow/towlo_selftest_cells.v -o $@

# Whole circuit at the typical corner
top: build
	signoff sim signoff/towlo.toml top --corner tt

# Sweeps outside CI, recorded in doc/sweeps
crossings: build
	$(PYTHON) scripts/sweep.py crossings --jobs 4

mismatch: build
	$(PYTHON) scripts/sweep.py mismatch --jobs 2

# Datasheet curves from their own runs, outside CI (about 32 minutes on 3 cores)
datasheet-plots: build
	$(PYTHON) scripts/plots.py all --out build/plots --jobs 3
	$(MAKE) layout-images

# Long self-test windows through the model, outside CI (about 15 minutes)
long-windows: model rtl
	$(PYTHON) scripts/long_windows.py

# What CI runs
test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff: build
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
