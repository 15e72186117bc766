# Kimira build

SHELL := /bin/bash
VENV := $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python

# Run a step and print its time, keeping its exit status
timed = start=$$(date +%s); $(1); status=$$?; echo "step $@: $$(( $$(date +%s) - start )) s"; exit $$status
SIGNOFF ?= signoff
CONFIG := signoff/kimira.toml
ADDERS := kimira__mfa_1
CELLS := $(ADDERS)

# Results of the p/n study and the output-inverter sweep (doc/sizing.rst)
RATIO := 3.34
FANOUT := 5

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all venv crosscheck sizing layout lef extract signoff unit test views pictures studies clean FORCE

all: signoff

# Python packages of the project, in its own virtual environment
venv: | $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"

# Sizing table and schematics, rebuilt beside the committed ones for comparison
sizing: | $(PYTHON)
	mkdir -p build/cells
	$(PYTHON) -m kimira.sizing --ratio $(RATIO) --fanout $(FANOUT) --out build/cells/kimira__mfa.sizing.csv
	$(foreach cell,kimira__mfa_1 kimira__mfa_2,$(PYTHON) -m kimira.schematic --table cells/kimira__mfa.sizing.csv --cell $(cell) --out build/cells/$(cell).spice &&) true

# Layout from the stick diagram and the sizing table
layout: $(GDS)

build/gds/kimira__mfa_%.gds: FORCE | $(PYTHON)
	$(PYTHON) -m kimira.cells.mfa --cell kimira__mfa_$* --out $@

# LEF abstracts of the drawn cells
lef: $(LEF)

build/lef/kimira__mfa_%.lef: build/gds/kimira__mfa_%.gds
	$(PYTHON) -m kimira.lef $< --cell kimira__mfa_$* --inputs A B CIN --outputs COUT SUM --out $@

# Netlists that characterisation and benches simulate
extract: layout
	@$(call timed,$(SIGNOFF) extract $(CONFIG) $(CELLS))

signoff: sizing layout lef extract
	@$(call timed,$(SIGNOFF) run $(CONFIG))

unit: | $(PYTHON)
	@$(call timed,$(PYTHON) -m pytest -q tests)

# Second simulation of the sweep's period and energy per stage
crosscheck: | $(PYTHON)
	@$(call timed,$(PYTHON) -m kimira.stagecheck --run-dir build/stagecheck)

test: unit crosscheck signoff

# Copy rebuilt views over the committed ones
views: sizing lef
	cp build/cells/kimira__mfa.sizing.csv build/cells/kimira__mfa_*.spice cells/
	cp $(LEF) lef/

# The p/n study and the output-inverter sweep, which set RATIO and FANOUT
studies: | $(PYTHON)
	$(PYTHON) -m kimira.pnratio --run-dir build/pn
	$(PYTHON) -m kimira.ringsweep --jobs $$(nproc) --run-dir build/sweep

pictures: layout
	mkdir -p doc/images
	$(foreach cell,$(CELLS),$(PYTHON) -m kimira.picture build/gds/$(cell).gds --cell $(cell) --out doc/images/$(cell).png &&) true

clean:
	rm -rf build
