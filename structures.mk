# Ring oscillators and their twins, with their LEF abstracts
STRUCTURES := kimira__ring_mfa kimira__ring_fa
STRUCTURE_GDS := $(STRUCTURES:%=build/gds/%.gds)
STRUCTURE_LEF := $(STRUCTURES:%=build/lef/%.lef)

build/gds/kimira__ring_%.gds: $(SWITCHES:%=build/gds/%.gds) $(BUFFERS:%=build/gds/%.gds) build/gds/kimira__mfa_1.gds | $(PYTHON)
	$(PYTHON) -m kimira.structures.ring --structure kimira__ring_$* --out $@

build/lef/kimira__ring_%.lef: build/gds/kimira__ring_%.gds
	$(PYTHON) -m kimira.lef $< --cell kimira__ring_$* --inputs PA PB EN SLEEP1 SLEEP2 ISO --outputs OUT OUT16 --no-row --out $@
