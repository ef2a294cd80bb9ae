# BUFFER
# The duty bench at every corner and both wire loads, a log each in build/buffer/, also when
# a point fails.
BUFFER_LOGS := build/buffer
BUFFER_CORNERS := tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c

.PHONY: buffer buffer-points

buffer: setup
	$(PYTHON) benches/buffer.py

buffer-points: setup
	mkdir -p $(BUFFER_LOGS)
	@for corner in $(BUFFER_CORNERS); do for wire in 1 2; do \
	  log=$(BUFFER_LOGS)/$${corner}_wire$$wire.log; \
	  WENLIX_CORNER=$$corner WENLIX_WIRE_SCALE=$$wire $(PYTHON) benches/buffer.py > $$log; \
	  status=$$?; cat $$log; test $$status -eq 0 || exit $$status; \
	done; done
