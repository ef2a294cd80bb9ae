# INJECTION
INJECTION_WORKERS ?= 3

.PHONY: injection inject-trim

injection: setup
	WENLIX_WORKERS=$(INJECTION_WORKERS) $(PYTHON) benches/injection.py

# INJECT TRIM
# The flop's null less the injection's zero in steady lock at each N of INJECT_RATIOS for each
# Ncap_match value in INJECT_TRIMS (fins), and the whole number of fins that brings the worst of
# them nearest zero. With one value it reads that trim alone. The log is kept in
# build/inject_trim/.
INJECT_TRIMS ?= 187 227
INJECT_RATIOS ?= 16 24 32
INJECT_TRIM_WORKERS ?= 2

inject-trim: setup
	mkdir -p build/inject_trim
	WENLIX_TRIMS="$(INJECT_TRIMS)" WENLIX_RATIOS="$(INJECT_RATIOS)" WENLIX_WORKERS=$(INJECT_TRIM_WORKERS) \
	  $(PYTHON) benches/inject_trim.py > build/inject_trim/$(CORNER).log 2>&1; status=$$?; \
	  cat build/inject_trim/$(CORNER).log; exit $$status
