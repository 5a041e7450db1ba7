SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/primitives.toml

.PHONY: all layouts test unit geometry sizing signoff clean

all: layouts geometry sizing

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

layouts: build/.installed
	$(PYTHON) -m dinramp.build
	$(PYTHON) -m dinramp.build --cells tests/cases/regression_cells.toml

test: unit geometry signoff

unit: build/.installed
	$(PYTHON) -m pytest -q

sizing: build/.installed
	$(PYTHON) -m dinramp.sizing

geometry: layouts
	mkdir -p build/reports
	$(PYTHON) -m dinramp.geometry --schematics build/spice build/gds/*.gds | tee build/reports/geometry.txt; exit $${PIPESTATUS[0]}

signoff: layouts
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
