# Kimira build

SHELL := /bin/bash
VENV := $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python

# Run a step and print its time, keeping its exit status
timed = start=$$(date +%s); $(1); status=$$?; echo "step $@: $$(( $$(date +%s) - start )) s"; exit $$status
SIGNOFF ?= signoff
CONFIG := signoff/kimira.toml
ADDERS := kimira__mfa_1 kimira__mfa_2
CELLS := $(ADDERS)
KIT_CELLS := sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__nand2_1
JOBS ?= $(shell nproc)

# Results of the p/n study and the sweep of carry strength and fan-out (doc/sizing.rst)
RATIO := 3.34
CARRY := 1
FANOUT := 3

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all venv crosscheck pathcheck sizing layout lef extract char charcheck signoff unit test views models pictures studies clean FORCE

all: signoff

# Python packages of the project, in its own virtual environment
venv: | $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"

# Sizing table and schematics, rebuilt beside the committed ones for comparison
sizing: | $(PYTHON)
	mkdir -p build/cells
	$(PYTHON) -m kimira.sizing --ratio $(RATIO) --carry $(CARRY) --fanout $(FANOUT) --out build/cells/kimira__mfa.sizing.csv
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
	@$(call timed,$(SIGNOFF) extract $(CONFIG) $(CELLS) $(KIT_CELLS))

# Liberty at every corner from the extracted netlists, then the Verilog models from the tt Liberty
char: extract
	@$(call timed,$(PYTHON) -m kimira.char.run --cells $(ADDERS) --jobs $(JOBS) --run-dir build/char --out build/lib)
	$(PYTHON) -m kimira.char.verilog --lib build/lib/kimira__tt_025C_1v80.lib --cells $(ADDERS) --out build/verilog

# Plain deck against one Liberty delay, and the gate areas against one pin capacitance
charcheck: char
	@$(call timed,$(PYTHON) -m kimira.char.check --run-dir build/charcheck)

signoff: sizing layout lef extract char
	@$(call timed,$(SIGNOFF) run $(CONFIG))

unit: | $(PYTHON)
	@$(call timed,$(PYTHON) -m pytest -q tests)

# Second simulation of the sweep's period and energy per stage, on the extracted kit cells
crosscheck: extract
	@$(call timed,$(PYTHON) -m kimira.stagecheck --carry $(CARRY) --fanout $(FANOUT) --run-dir build/stagecheck)

# Worst-case path currents of both stages against their reference inverters
pathcheck: | $(PYTHON)
	@$(call timed,$(PYTHON) -m kimira.pathcheck --ratio $(RATIO) --carry $(CARRY) --run-dir build/pathcheck)

test: unit pathcheck crosscheck charcheck signoff

# Copy rebuilt views over the committed ones
views: sizing lef
	cp build/cells/kimira__mfa.sizing.csv build/cells/kimira__mfa_*.spice cells/
	cp $(LEF) lef/

# Copy the rebuilt Liberty and Verilog models over the committed ones
models: char
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# The p/n study and the sweep, which set RATIO, CARRY and FANOUT
studies: extract
	$(PYTHON) -m kimira.pnratio --run-dir build/pn
	$(PYTHON) -m kimira.ringsweep --jobs $$(nproc) --ratio $(RATIO) --run-dir build/sweep

pictures: layout
	mkdir -p doc/images
	$(foreach cell,$(CELLS),$(PYTHON) -m kimira.picture build/gds/$(cell).gds --cell $(cell) --out doc/images/$(cell).png &&) true

clean:
	rm -rf build
