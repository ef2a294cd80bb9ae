# LOOP POINTS
# The typical point and the twelve offset points (each corner, wire scale and flop offset),
# LOOP_JOBS of them side by side, each running one ngspice at a time as under signoff. Each
# log is kept in build/loop/, also when the point fails.
LOOP_LOGS := build/loop
LOOP_CORNERS ?= tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c
LOOP_WIRE ?= 1 2
LOOP_OFFSETS ?= -3 3
LOOP_JOBS ?= 8

.PHONY: loop-points

loop-points: setup logic harness
	mkdir -p $(LOOP_LOGS)
	@{ echo "tt_0p70v_25c 1 0"; for corner in $(LOOP_CORNERS); do for wire in $(LOOP_WIRE); do \
	  for offset in $(LOOP_OFFSETS); do echo "$$corner $$wire $$offset"; done; done; done; } | \
	  xargs -P $(LOOP_JOBS) -L 1 sh -c 'log=$(LOOP_LOGS)/$$0_wire$$1_offset$$2.log; \
	    WENLIX_CORNER=$$0 WENLIX_WIRE_SCALE=$$1 WENLIX_OFFSET_SIGMA=$$2 $(PYTHON) benches/loop.py \
	    > $$log 2>&1 || echo "loop point $$0, wire $$1, offset $$2 failed: $$log"'
	@tail -n 3 $(LOOP_LOGS)/*.log

# Offset point figures for tools/margins.py
.PHONY: loop-values

loop-values:
	$(PYTHON) tools/loop_points.py $(wildcard $(LOOP_LOGS)/*.log) > $(LOOP_LOGS)/values.csv
