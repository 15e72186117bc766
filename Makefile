# Kimira build

SHELL := /bin/bash
VENV := $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python

# Run a step and print its time, keeping its exit status
timed = start=$$(date +%s); $(1); status=$$?; echo "step $@: $$(( $$(date +%s) - start )) s"; exit $$status
SIGNOFF ?= signoff
CONFIG := signoff/kimira.toml
ADDERS := kimira__mfa_1 kimira__mfa_2
FLOPS := kimira__rdfxtp_1
SWITCHES := kimira__hdr_1 kimira__hdr_2
BUFFERS := kimira__aobuf_1
CELLS := $(ADDERS) $(FLOPS) $(SWITCHES) $(BUFFERS)
KIT_CELLS := sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_1 \
	sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2
JOBS ?= $(shell nproc)

# Results of the p/n study and the sweep of carry strength and fan-out (doc/sizing.rst)
RATIO := 3.34
CARRY := 1
SUM := 0.4
FANOUT := 3

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

# Ring oscillators and their twins, drawn from the cells and the kit's instances
include structures.mk

# Routed block of the adders and the retention flops, from OpenROAD-flow-scripts on the sky130hd platform
BLOCK := capreg_mfa
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/$(BLOCK)/base
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
STA_LIBS_tt := $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib build/lib/kimira__tt_025C_1v80.lib
STA_LIBS_ss := $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib build/lib/kimira__ss_100C_1v60.lib
FLOW = KIMIRA_ROOT=$(CURDIR) $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(JOBS)

.PHONY: all venv crosscheck pathcheck wiring sizing layout lef extract char charcheck clkcheck switchcheck ringcheck pinaccess block blocktiming signoff unit test views models pictures studies clean FORCE

all: signoff

# Python packages of the project, in its own virtual environment
venv: | $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"

# Sizing table and schematics, rebuilt beside the committed ones for comparison
sizing: | $(PYTHON)
	mkdir -p build/cells
	$(PYTHON) -m kimira.sizing --ratio $(RATIO) --carry $(CARRY) --sum $(SUM) --fanout $(FANOUT) --out build/cells/kimira__mfa.sizing.csv
	$(foreach cell,kimira__mfa_1 kimira__mfa_2,$(PYTHON) -m kimira.schematic --table cells/kimira__mfa.sizing.csv --cell $(cell) --out build/cells/$(cell).spice &&) true
	$(PYTHON) -m kimira.schematic --table cells/kimira__rdfxtp_1.devices.csv --cell kimira__rdfxtp_1 --out build/cells/kimira__rdfxtp_1.spice
	$(foreach cell,$(SWITCHES),$(PYTHON) -m kimira.schematic --table cells/kimira__hdr.devices.csv --cell $(cell) --out build/cells/$(cell).spice &&) true
	$(PYTHON) -m kimira.schematic --table cells/kimira__aobuf_1.devices.csv --cell kimira__aobuf_1 --out build/cells/kimira__aobuf_1.spice
	$(foreach structure,$(STRUCTURES),$(PYTHON) -m kimira.structures.ring --structure $(structure) --schematic build/cells/$(structure).spice &&) true

# Layout from the stick diagram and the sizing table
layout: $(GDS) $(STRUCTURE_GDS)

build/gds/kimira__mfa_%.gds: FORCE | $(PYTHON)
	$(PYTHON) -m kimira.cells.mfa --cell kimira__mfa_$* --out $@

build/gds/kimira__rdfxtp_%.gds: FORCE | $(PYTHON)
	$(PYTHON) -m kimira.cells.rdfxtp --cell kimira__rdfxtp_$* --out $@

build/gds/kimira__aobuf_%.gds: FORCE | $(PYTHON)
	$(PYTHON) -m kimira.cells.aobuf --cell kimira__aobuf_$* --out $@

build/gds/kimira__hdr_%.gds: FORCE | $(PYTHON)
	$(PYTHON) -m kimira.cells.hdr --cell kimira__hdr_$* --out $@

# LEF abstracts of the drawn cells
lef: $(LEF) $(STRUCTURE_LEF)

build/lef/kimira__mfa_%.lef: build/gds/kimira__mfa_%.gds
	$(PYTHON) -m kimira.lef $< --cell kimira__mfa_$* --inputs A B CIN --outputs COUT SUM --out $@

build/lef/kimira__rdfxtp_%.lef: build/gds/kimira__rdfxtp_%.gds
	$(PYTHON) -m kimira.lef $< --cell kimira__rdfxtp_$* --inputs CLK D SAVE --outputs Q --out $@

build/lef/kimira__aobuf_%.lef: build/gds/kimira__aobuf_%.gds
	$(PYTHON) -m kimira.lef $< --cell kimira__aobuf_$* --inputs A --outputs X --out $@

build/lef/kimira__hdr_%.lef: build/gds/kimira__hdr_%.gds
	$(PYTHON) -m kimira.lef $< --cell kimira__hdr_$* --inputs SLEEP --out $@

# The detailed router's pin access on every cell, orientation and track offset
pinaccess: lef
	@$(call timed,$(PYTHON) -m kimira.pinaccess $(LEF) --run-dir build/pinaccess --threads $(JOBS))

# Netlists that characterisation and benches simulate
extract: layout
	@$(call timed,$(SIGNOFF) extract $(CONFIG) $(CELLS) $(STRUCTURES) $(KIT_CELLS))

# Liberty at every corner from the extracted netlists, then the Verilog models from the tt Liberty
char: extract
	@$(call timed,$(PYTHON) -m kimira.char.run --cells $(CELLS) --jobs $(JOBS) --run-dir build/char --out build/lib)
	$(PYTHON) -m kimira.char.verilog --lib build/lib/kimira__tt_025C_1v80.lib --cells $(CELLS) --out build/verilog

# Plain deck against one Liberty delay, and the gate areas against one pin capacitance
charcheck: char
	@$(call timed,$(PYTHON) -m kimira.char.check --run-dir build/charcheck)

# Plain decks that step D's and SAVE's edge in 1 ps steps around two of the flop's constraints, and one
# that re-simulates the ss CLK-to-Q rise transition on a settled flop; either failing fails the step
flopcheck: char
	@$(call timed,$(PYTHON) -m kimira.char.flopcheck --lib build/lib/kimira__tt_025C_1v80.lib --run-dir build/flopcheck; \
	  constraints=$$?; $(PYTHON) -m kimira.char.flopslew --lib-dir build/lib --run-dir build/flopslew; \
	  transition=$$?; [ $$constraints -eq 0 ] && [ $$transition -eq 0 ])

# The clkpin bench at tt against a hand sum of the CLK gates and wiring, and against the tt Liberty
clkcheck: char
	@$(call timed,$(PYTHON) -m kimira.benches.clkcheck)

# Place and route the block from scratch; the flow's log stays in build/block/flow.log
block: layout lef pinaccess char
	rm -rf $(BLOCK_WORK) && mkdir -p $(BLOCK_WORK)
	@$(call timed,$(FLOW) > $(BLOCK_WORK)/flow.log 2>&1 || { tail -n 40 $(BLOCK_WORK)/flow.log; false; })
	grep "utilization" $(BLOCK_WORK)/logs/sky130hd/$(BLOCK)/base/6_report.log
	$(MAKE) --no-print-directory blocktiming

# Time the routed block with the project's Liberty and the extracted parasitics, at tt and ss
blocktiming:
	$(foreach corner,tt ss,{ STA_CORNER=$(corner) STA_RESULTS=$(BLOCK_RESULTS) STA_LIBS="$(STA_LIBS_$(corner))" \
		sta -no_init -exit block/sta.tcl > $(BLOCK_WORK)/sta_$(corner).rpt 2>&1 || { cat $(BLOCK_WORK)/sta_$(corner).rpt; false; }; } \
		&& grep -H "worst slack" $(BLOCK_WORK)/sta_$(corner).rpt &&) true

signoff: sizing layout lef extract char block
	@$(call timed,$(SIGNOFF) run $(CONFIG))

# The committed cell's pin access takes half of the unit tests' time, so it runs beside the rest
PIN_ACCESS_TEST := tests/test_pinaccess.py::test_committed_cell_passes
unit: | $(PYTHON)
	@mkdir -p build && $(call timed,$(PYTHON) -m pytest -q -p no:cacheprovider $(PIN_ACCESS_TEST) > build/unit_pinaccess.txt 2>&1 & \
	  $(PYTHON) -m pytest -q --deselect $(PIN_ACCESS_TEST) tests; rest=$$?; \
	  wait $$!; access=$$?; cat build/unit_pinaccess.txt; [ $$rest -eq 0 ] && [ $$access -eq 0 ])

# Second simulation of the sweep's period and energy per stage, on the extracted kit cells
crosscheck: extract
	@$(call timed,$(PYTHON) -m kimira.study.stagecheck --carry $(CARRY) --fanout $(FANOUT) --run-dir build/stagecheck)

# Worst-case path currents of both stages against their reference inverters
pathcheck: | $(PYTHON)
	@$(call timed,$(PYTHON) -m kimira.study.pathcheck --ratio $(RATIO) --carry $(CARRY) --sum $(SUM) --run-dir build/pathcheck)

# Wiring of con and son in both adders against the plan's 3 fF, beside fa_1's total
wiring: extract
	@$(call timed,$(PYTHON) -m kimira.study.wiring)

test: unit pathcheck wiring crosscheck charcheck flopcheck clkcheck pinaccess block signoff switchcheck ringcheck

# The switch bench's droop and wake-up at tt, from signoff's run, against hand figures from the on-resistance and the extracted island
switchcheck: signoff
	@$(call timed,$(PYTHON) -m kimira.benches.switchcheck)

# The ring benches' tt figures, from signoff's run, against the Liberty, the extracted netlists and the adder ring
ringcheck: signoff
	@$(call timed,$(PYTHON) -m kimira.benches.ringcheck)

# Copy rebuilt views over the committed ones
views: sizing lef
	cp build/cells/kimira__mfa.sizing.csv build/cells/kimira__mfa_*.spice build/cells/kimira__rdfxtp_1.spice cells/
	cp $(SWITCHES:%=build/cells/%.spice) $(BUFFERS:%=build/cells/%.spice) $(STRUCTURES:%=build/cells/%.spice) cells/
	cp $(LEF) $(STRUCTURE_LEF) lef/

# Copy the rebuilt Liberty and Verilog models over the committed ones
models: char
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# The p/n study, the stack widths and the sweep, which set RATIO, CARRY, SUM and FANOUT, and the switch widths
studies: extract
	$(PYTHON) -m kimira.study.pnratio --run-dir build/pn
	$(PYTHON) -m kimira.study.widths --run-dir build/widths
	$(PYTHON) -m kimira.study.ringsweep --jobs $$(nproc) --ratio $(RATIO) --run-dir build/sweep
	$(PYTHON) -m kimira.study.switchsize --jobs $$(nproc) --run-dir build/switchsize

pictures: layout
	mkdir -p doc/images
	$(foreach cell,$(CELLS),$(PYTHON) -m kimira.picture build/gds/$(cell).gds --cell $(cell) --out doc/images/$(cell).png &&) true
	$(PYTHON) -m kimira.picture $(BLOCK_RESULTS)/6_final.gds --cell $(BLOCK) --out doc/images/$(BLOCK).png

clean:
	rm -rf build
