# FLOP IN STEADY LOCK
# The phase flop's decision timing and the locked null at CORNER and FLOP_LOCK_WIRE, for each
# planted offset in FLOP_LOCK_OFFSETS (sigmas of the flop's spread), FLOP_LOCK_JOBS of them
# side by side, each running one ngspice at a time. FLOP_LOCK_SETTING (band:code) skips the
# calibration. Each log is kept in build/flop_lock/, also when a run fails, and the summary
# reads them all.
FLOP_LOCK_LOGS := build/flop_lock
FLOP_LOCK_WIRE ?= 1
FLOP_LOCK_OFFSETS ?= 0 -3 -1 1 3
FLOP_LOCK_SETTING ?=
FLOP_LOCK_JOBS ?= 5
FLOP_LOCK_NAME = $(FLOP_LOCK_LOGS)/$(CORNER)_wire$(FLOP_LOCK_WIRE)

.PHONY: flop-lock

flop-lock: setup
	mkdir -p $(FLOP_LOCK_LOGS)
	@for offset in $(FLOP_LOCK_OFFSETS); do echo $$offset; done | \
	  xargs -P $(FLOP_LOCK_JOBS) -L 1 sh -c 'log=$(FLOP_LOCK_NAME)_offset$$0.log; \
	    WENLIX_WIRE_SCALE=$(FLOP_LOCK_WIRE) WENLIX_OFFSET_SIGMA=$$0 \
	    WENLIX_FLOP_LOCK_SETTING=$(FLOP_LOCK_SETTING) $(PYTHON) benches/flop_lock.py \
	    > $$log 2>&1 || echo "offset $$0 failed: $$log"'
	@$(PYTHON) tools/flop_lock.py \
	  $(foreach offset,$(FLOP_LOCK_OFFSETS),$(FLOP_LOCK_NAME)_offset$(offset).log) \
	  > $(FLOP_LOCK_NAME)_summary.log; status=$$?; cat $(FLOP_LOCK_NAME)_summary.log; exit $$status
