# Kimira build

SHELL := /bin/bash
PYTHON ?= $(firstword $(wildcard $(CURDIR)/.venv/bin/python) python3)

# Run a step and print its time, keeping its exit status
timed = start=$$(date +%s); $(1); status=$$?; echo "step $@: $$(( $$(date +%s) - start )) s"; exit $$status
SIGNOFF ?= signoff
CONFIG := signoff/kimira.toml
ADDERS := kimira__mfa_1
CELLS := $(ADDERS)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all layout lef extract signoff unit test views pictures clean FORCE

all: signoff

# Layout from the stick diagram and the sizing table
layout: $(GDS)

build/gds/kimira__mfa_%.gds: FORCE
	$(PYTHON) -m kimira.cells.mfa --cell kimira__mfa_$* --out $@

# LEF abstracts of the drawn cells
lef: $(LEF)

build/lef/kimira__mfa_%.lef: build/gds/kimira__mfa_%.gds
	$(PYTHON) -m kimira.lef $< --cell kimira__mfa_$* --inputs A B CIN --outputs COUT SUM --out $@

# Netlists that characterisation and benches simulate
extract: layout
	@$(call timed,$(SIGNOFF) extract $(CONFIG) $(CELLS))

signoff: layout lef extract
	@$(call timed,$(SIGNOFF) run $(CONFIG))

unit:
	@$(call timed,$(PYTHON) -m pytest -q tests)

test: unit signoff

# Copy rebuilt views over the committed ones
views: lef
	cp $(LEF) lef/

pictures: layout
	mkdir -p doc/images
	$(foreach cell,$(CELLS),$(PYTHON) -m kimira.picture build/gds/$(cell).gds --cell $(cell) --out doc/images/$(cell).png &&) true

clean:
	rm -rf build
