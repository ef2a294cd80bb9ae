# POWER
# power runs the typical corner at the wire load named by WIRE_SCALE, power-points both wire
# loads, and power-steps repeats one point at twice the steps to check the supply average.
WIRE_SCALE ?= 1
POWER_LOGS := build/power

.PHONY: power power-points power-steps

power: setup
	WENLIX_WIRE_SCALE=$(WIRE_SCALE) $(PYTHON) benches/power.py

power-points: setup
	mkdir -p $(POWER_LOGS)
	@for wire in 1 2; do \
	  log=$(POWER_LOGS)/$(CORNER)_wire$$wire.log; \
	  WENLIX_WIRE_SCALE=$$wire $(PYTHON) benches/power.py > $$log; status=$$?; cat $$log; \
	  test $$status -eq 0 || exit $$status; \
	done

power-steps: setup
	mkdir -p $(POWER_LOGS)
	WENLIX_WIRE_SCALE=$(WIRE_SCALE) WENLIX_POWER_STEPS=50 $(PYTHON) benches/power.py \
	  > $(POWER_LOGS)/$(CORNER)_wire$(WIRE_SCALE)_steps50.log; \
	  status=$$?; cat $(POWER_LOGS)/$(CORNER)_wire$(WIRE_SCALE)_steps50.log; exit $$status
