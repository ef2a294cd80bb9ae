# LOOP OFFSET POINTS
# The two-run loop at CORNER with the flop's offset at -3 and +3 sigma, for each wire scale in
# LOOP_WIRE. Each log is kept in build/loop/, also when the point fails.
LOOP_LOGS := build/loop
LOOP_WIRE ?= 1 2
LOOP_OFFSETS ?= -3 3

.PHONY: loop-points

loop-points: setup logic harness
	mkdir -p $(LOOP_LOGS)
	@status=0; for wire in $(LOOP_WIRE); do for offset in $(LOOP_OFFSETS); do \
	  log=$(LOOP_LOGS)/$(CORNER)_wire$${wire}_offset$${offset}.log; \
	  WENLIX_WIRE_SCALE=$$wire WENLIX_OFFSET_SIGMA=$$offset $(PYTHON) benches/loop.py > $$log 2>&1 \
	    || status=1; tail -20 $$log; \
	done; done; exit $$status

# Offset point figures for tools/margins.py
.PHONY: loop-values

loop-values:
	$(PYTHON) tools/loop_points.py $(wildcard $(LOOP_LOGS)/*.log) > $(LOOP_LOGS)/values.csv
