PYTHON ?= python3
CORNER ?= tt_0p70v_25c
export WENLIX_CORNER := $(CORNER)

.PHONY: all setup tools loop test probe ring injection pilot checks plots clean

all: loop

include mk/logic.mk
include mk/swap.mk
include mk/harness.mk
include mk/model.mk
include mk/injection.mk
include mk/ring.mk
include mk/loop.mk
include mk/power.mk
include mk/sampler.mk
include mk/buffer.mk
include mk/dac.mk
include mk/flop_lock.mk

# SET-UP
setup: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f $${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi || \
	  { echo "missing the ASAP7 kit under PDK_ROOT" >&2; exit 1; }

# MAIN JOB
loop: setup logic
	$(PYTHON) benches/loop.py

# TESTS AND SIGN-OFF
# The unit tests need about a minute of one core, so they run beside sign-off and print after it.
test: setup logic harness
	@mkdir -p build
	WENLIX_CORNER=tt_0p70v_25c $(PYTHON) tools/probe.py > build/probe.log 2>&1; probe=$$?; cat build/probe.log; test $$probe -eq 0
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/wenlix.toml; signoff=$$?; \
	wait $$tests; pytest=$$?; echo "pytest -q tests:"; cat build/pytest.log; \
	$(PYTHON) tools/bench_cpu.py build/signoff/wenlix build/probe.log; summary=$$?; \
	test $$pytest -eq 0 && test $$signoff -eq 0 && test $$summary -eq 0

# BENCHES OUTSIDE SIGN-OFF
probe: setup
	WENLIX_CORNER=tt_0p70v_25c $(PYTHON) tools/probe.py

ring: setup
	$(PYTHON) benches/ring.py

pilot: setup logic
	$(PYTHON) benches/pilot.py

checks: setup
	for deck in benches/check_*.sp; do $(PYTHON) -m wenlix.deck $$deck $(CORNER) || exit 1; done
	$(PYTHON) benches/check_sense_flop.py

plots: setup
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
