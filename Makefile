SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/primitives.toml signoff/adc_column.toml
JOBS ?= $(shell nproc)

# Each stage prints its time, so that CI can be held to its budget.
STAGE = started=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - started )) s"; exit $$status

.PHONY: all layouts test unit geometry sizing schematics rtl signoff clean

all: layouts geometry sizing schematics rtl

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

LAYOUT_SOURCES := $(shell find dinramp cells -type f -not -path '*__pycache__*') tests/cases/regression_cells.toml

layouts: build/.layouts

# A stamp, so that make test does not draw every cell again after make.
build/.layouts: build/.installed $(LAYOUT_SOURCES)
	$(PYTHON) -m dinramp.build
	$(PYTHON) -m dinramp.build --cells tests/cases/regression_cells.toml
	touch $@

test: unit geometry signoff

# Whole files go to one worker each, so that a module's bench fixture runs once.
unit: build/.installed layouts schematics rtl
	@$(call STAGE,unit tests,$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile)

XSCHEM ?= xschem
SCHEMATICS := $(wildcard xschem/*.sch)

schematics: $(SCHEMATICS:xschem/%.sch=build/spice/%.spice)

# xschem writes its netlist even when a symbol is missing or a net is undriven, and then
# exits 10, so the netlist is removed on any failure to keep make from taking it as built.
# A sheet with a symbol of its own beside it (xschem/NAME.sym) is a block: it is netlisted as
# .subckt NAME with the symbol's pin order. A sheet without one is a testbench and stays flat.
build/spice/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym xschem/*.sym)
	mkdir -p build/spice "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM) -n -s -q -x --tcl 'set undo_type memory$(if $(wildcard xschem/$*.sym),; set top_is_subckt 1)' --rcfile xschem/xschemrc -o build/spice $< || { rm -f $@; exit 1; }
	test -s $@ || { rm -f $@; echo "xschem wrote no netlist for $<" >&2; exit 1; }

# The conversion bench and the sequencer run load the RTL into ngspice through d_cosim.
RTL := rtl/conversion_counter.v rtl/column_latch.v rtl/reference_count.v

rtl: build/rtl/conversion_digital.vvp build/rtl/sequencer_digital.vvp

build/rtl/conversion_digital.vvp: benches/conversion_digital.v $(RTL)
	mkdir -p build/rtl
	iverilog -g2005 -Wall -o $@ $^

build/rtl/sequencer_digital.vvp: benches/sequencer_digital.v rtl/calibration_sequencer.v $(RTL)
	mkdir -p build/rtl
	iverilog -g2005 -Wall -o $@ $^

sizing: build/.installed
	$(PYTHON) -m dinramp.sizing

geometry: layouts
	mkdir -p build/reports
	@$(call STAGE,geometry,$(PYTHON) -m dinramp.geometry --schematics build/spice build/gds/*.gds | tee build/reports/geometry.txt; test $${PIPESTATUS[0]} -eq 0)

signoff: layouts
	@status=0; for config in $(CONFIGS); do \
	    started=$$(date +%s); $(SIGNOFF) run $$config || status=1; \
	    echo "stage $$config: $$(( $$(date +%s) - started )) s"; \
	done; exit $$status

clean:
	rm -rf build
