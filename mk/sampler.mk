# SAMPLER
# The sense flop's offset spread, sensitivity, planted read-back and noise estimate at CORNER,
# once for each wire scale in SAMPLER_WIRE. Each log is kept in build/sampler/, also when the
# bench fails.
SAMPLER_LOGS := build/sampler
SAMPLER_WIRE ?= 1

.PHONY: sampler

sampler: setup
	mkdir -p $(SAMPLER_LOGS)
	@for wire in $(SAMPLER_WIRE); do \
	  log=$(SAMPLER_LOGS)/$(CORNER)_wire$$wire.log; \
	  WENLIX_WIRE_SCALE=$$wire $(PYTHON) benches/sampler.py > $$log; status=$$?; cat $$log; \
	  test $$status -eq 0 || exit $$status; \
	done
