# INJECTION
INJECTION_WORKERS ?= 3

.PHONY: injection

injection: setup
	WENLIX_WORKERS=$(INJECTION_WORKERS) $(PYTHON) benches/injection.py
